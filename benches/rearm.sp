* BEARD bias after electrode contact, sensor lifted and put back or attached late

* supply ramp through the source resistance
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50
VGROUND vss 0 0

* electrode contact
* The contact is a test fixture outside the converter, so an ngspice switch models it:
* about 1 ohm closed, 1e13 ohm open, and a smooth change over the 1 us edge of its control.
.model contact sw vt=0.6 vh=-0.5 ron=1 roff=1e13

* sensor 50k, lifted at 1 ms for 50 ms
XOPEN50K vdda vss pad_open50k iramp_open50k vbp_open50k vbpc_open50k betamult
VCONTACT_OPEN50K contact_open50k vss PWL(0 1.2 1m 1.2 1.001m 0 51m 0 51.001m 1.2)
SOPEN50K pad_open50k electrode_open50k contact_open50k vss contact
RSENSE_OPEN50K electrode_open50k vss 50k
CSENSE_OPEN50K electrode_open50k vss 20p
XSTEER_OPEN50K vdda vss iramp_open50k ramp_open50k vss steer
XRAMP_OPEN50K ramp_open50k vss cap_cmim w=57u l=57u
XLOAD_OPEN50K vdda vss vbp_open50k vbpc_open50k biasload

* sensor 1M, lifted at 1 ms for 50 ms
XOPEN1M vdda vss pad_open1m iramp_open1m vbp_open1m vbpc_open1m betamult
VCONTACT_OPEN1M contact_open1m vss PWL(0 1.2 1m 1.2 1.001m 0 51m 0 51.001m 1.2)
SOPEN1M pad_open1m electrode_open1m contact_open1m vss contact
RSENSE_OPEN1M electrode_open1m vss 1meg
CSENSE_OPEN1M electrode_open1m vss 20p
XSTEER_OPEN1M vdda vss iramp_open1m ramp_open1m vss steer
XRAMP_OPEN1M ramp_open1m vss cap_cmim w=57u l=57u
XLOAD_OPEN1M vdda vss vbp_open1m vbpc_open1m biasload

* sensor 50k, attached 5 ms after the supply ramp
XLATE50K vdda vss pad_late50k iramp_late50k vbp_late50k vbpc_late50k betamult
VCONTACT_LATE50K contact_late50k vss PWL(0 0 5.01m 0 5.011m 1.2)
SLATE50K pad_late50k electrode_late50k contact_late50k vss contact
RSENSE_LATE50K electrode_late50k vss 50k
CSENSE_LATE50K electrode_late50k vss 20p
XSTEER_LATE50K vdda vss iramp_late50k ramp_late50k vss steer
XRAMP_LATE50K ramp_late50k vss cap_cmim w=57u l=57u
XLOAD_LATE50K vdda vss vbp_late50k vbpc_late50k biasload

* sensor 1M, attached 5 ms after the supply ramp
XLATE1M vdda vss pad_late1m iramp_late1m vbp_late1m vbpc_late1m betamult
VCONTACT_LATE1M contact_late1m vss PWL(0 0 5.01m 0 5.011m 1.2)
SLATE1M pad_late1m electrode_late1m contact_late1m vss contact
RSENSE_LATE1M electrode_late1m vss 1meg
CSENSE_LATE1M electrode_late1m vss 20p
XSTEER_LATE1M vdda vss iramp_late1m ramp_late1m vss steer
XRAMP_LATE1M ramp_late1m vss cap_cmim w=57u l=57u
XLOAD_LATE1M vdda vss vbp_late1m vbpc_late1m biasload

* bias load of the converter
* The copies outside the beta multiplier, string by string: gain_ota 1, 4 and 4 units,
* trim_dac 16, comparator 1 and 2, buffer 2, 2, 2 and 4, and the shorted-electrode detector
* itself with 16, so 54 unit gates on VBP and 10 cascode gates on VBPC.
.subckt biasload VDDA VSS VBP VBPC
XOTATAIL VDDA VSS VBP VBPC string1
XOTASOURCEA VDDA VSS VBP VBPC string4
XOTASOURCEB VDDA VSS VBP VBPC string4
XTRIM VDDA VSS VBP VBPC string16
XCOMPTAIL VDDA VSS VBP VBPC string1
XCOMPSECOND VDDA VSS VBP VBPC string2
XBUFTAIL VDDA VSS VBP VBPC string2
XBUFOUTA VDDA VSS VBP VBPC string2
XBUFOUTB VDDA VSS VBP VBPC string2
XBUFREPLICA VDDA VSS VBP VBPC string4
XSHORT VDDA VSS VBP short short_detect
CVBP VBP VSS 20f
CVBPC VBPC VSS 20f
.ends biasload

* bias load strings, series units and a cascode into an NMOS diode
.subckt string1 VDDA VSS VBP VBPC
XP1 unit1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XC drain VBPC unit1 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XN drain drain VSS VSS sg13_lv_nmos w=2u l=2u $ stands in for the next block's input
Cunit1 unit1 VSS 1f
Cdrain drain VSS 2f
.ends string1

.subckt string2 VDDA VSS VBP VBPC
XP1 unit1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XP2 unit2 VBP unit1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC drain VBPC unit2 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XN drain drain VSS VSS sg13_lv_nmos w=2u l=2u $ stands in for the next block's input
Cunit1 unit1 VSS 1f
Cunit2 unit2 VSS 1f
Cdrain drain VSS 2f
.ends string2

.subckt string4 VDDA VSS VBP VBPC
XP1 unit1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XP2 unit2 VBP unit1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP3 unit3 VBP unit2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP4 unit4 VBP unit3 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC drain VBPC unit4 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XN drain drain VSS VSS sg13_lv_nmos w=2u l=2u $ stands in for the next block's input
Cunit1 unit1 VSS 1f
Cunit2 unit2 VSS 1f
Cunit3 unit3 VSS 1f
Cunit4 unit4 VSS 1f
Cdrain drain VSS 2f
.ends string4

.subckt string16 VDDA VSS VBP VBPC
XP1 unit1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XP2 unit2 VBP unit1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP3 unit3 VBP unit2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP4 unit4 VBP unit3 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP5 unit5 VBP unit4 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP6 unit6 VBP unit5 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP7 unit7 VBP unit6 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP8 unit8 VBP unit7 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP9 unit9 VBP unit8 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP10 unit10 VBP unit9 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP11 unit11 VBP unit10 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP12 unit12 VBP unit11 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP13 unit13 VBP unit12 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP14 unit14 VBP unit13 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP15 unit15 VBP unit14 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XP16 unit16 VBP unit15 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC drain VBPC unit16 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XN drain drain VSS VSS sg13_lv_nmos w=2u l=2u $ stands in for the next block's input
Cunit1 unit1 VSS 1f
Cunit2 unit2 VSS 1f
Cunit3 unit3 VSS 1f
Cunit4 unit4 VSS 1f
Cunit5 unit5 VSS 1f
Cunit6 unit6 VSS 1f
Cunit7 unit7 VSS 1f
Cunit8 unit8 VSS 1f
Cunit9 unit9 VSS 1f
Cunit10 unit10 VSS 1f
Cunit11 unit11 VSS 1f
Cunit12 unit12 VSS 1f
Cunit13 unit13 VSS 1f
Cunit14 unit14 VSS 1f
Cunit15 unit15 VSS 1f
Cunit16 unit16 VSS 1f
Cdrain drain VSS 2f
.ends string16


.control
set num_threads=1
set numdgt=15
save v(electrode_open50k) v(contact_open50k) v(xopen50k.xcore.startup) v(electrode_open1m) v(contact_open1m) v(xopen1m.xcore.startup) v(electrode_late50k) v(contact_late50k) v(xlate50k.xcore.startup) v(electrode_late1m) v(contact_late1m) v(xlate1m.xcore.startup)
tran 1u 51.4m 0 20u

* write the sensor currents, the contact control and the start-up node
let current_open50k = v(electrode_open50k)/50k
wrdata rearm_open50k.txt current_open50k v(electrode_open50k) v(contact_open50k) v(xopen50k.xcore.startup)
let current_open1m = v(electrode_open1m)/1meg
wrdata rearm_open1m.txt current_open1m v(electrode_open1m) v(contact_open1m) v(xopen1m.xcore.startup)
let current_late50k = v(electrode_late50k)/50k
wrdata rearm_late50k.txt current_late50k v(electrode_late50k) v(contact_late50k) v(xlate50k.xcore.startup)
let current_late1m = v(electrode_late1m)/1meg
wrdata rearm_late1m.txt current_late1m v(electrode_late1m) v(contact_late1m) v(xlate1m.xcore.startup)

rusage time
.endc
.end
