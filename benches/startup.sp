* BEARD start-up from a supply ramp at both sensor extremes

* supply ramp through the source resistance
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50
VGROUND vss 0 0

* sensor 50k
X50K vdda vss sense50k iramp50k vbp50k vbpc50k betamult
RSENSE50K sense50k vss 50k
CSENSE50K sense50k vss 20p

* ramp path 50k, current steered to the dump
XSTEER50K vdda vss iramp50k ramp50k vss steer
XRAMP50K ramp50k vss cap_cmim w=57u l=57u
XLOAD50K vdda vss vbp50k vbpc50k biasload

* sensor 1M
X1M vdda vss sense1m iramp1m vbp1m vbpc1m betamult
RSENSE1M sense1m vss 1meg
CSENSE1M sense1m vss 20p

* ramp path 1M
XSTEER1M vdda vss iramp1m ramp1m vss steer
XRAMP1M ramp1m vss cap_cmim w=57u l=57u
XLOAD1M vdda vss vbp1m vbpc1m biasload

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
save v(sense50k) v(sense1m)
tran 100n 400u 0 200n

* write the sensor currents
let current50k = v(sense50k)/50k
let current1m = v(sense1m)/1meg
wrdata startup_50k.txt current50k v(sense50k)
wrdata startup_1m.txt current1m v(sense1m)

rusage time
.endc
.end
