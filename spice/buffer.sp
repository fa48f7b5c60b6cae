* BEARD buffer
.subckt buffer VDDA VSS INP INN OUT DRIVE VBP VBPC

* tail, I/2
XT0 tail_a VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ two units in series give I/2
XT1 tail_b VBP tail_a VDDA sg13_lv_pmos w=2u l=4u $ second unit of the series pair
XTC tail VBPC tail_b VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* input pair
* Bulk on the tail lowers |VGS|, so the tail stays saturated with V_th near 0.45 V at 1.08 V.
XM1 d1 INN tail tail sg13_lv_pmos w=2u l=0.25u $ 0.5 um2 of gate, since INP sits on the hold capacitor
XM2 d2 INP tail tail sg13_lv_pmos w=2u l=0.25u $ matches XM1

* mirror load
XM3 d1 d1 VSS VSS sg13_lv_nmos w=0.5u l=2u $ weak inversion at I/4
XM4 d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=2u $ matches XM3

* second stage, I
XS0 out_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ frozen bias unit, I
XSC OUT VBPC out_s VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode
XM6A OUT d2 VSS VSS sg13_lv_nmos w=0.5u l=2u $ copy of XM4, four in parallel carry I near the mirror VGS
XM6B OUT d2 VSS VSS sg13_lv_nmos w=0.5u l=2u $ parallel copy of XM4
XM6C OUT d2 VSS VSS sg13_lv_nmos w=0.5u l=2u $ parallel copy of XM4
XM6D OUT d2 VSS VSS sg13_lv_nmos w=0.5u l=2u $ parallel copy of XM4

* Miller capacitor, idle mode only
XI1P DRIVE_B DRIVE VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ static inverter, small
XI1N DRIVE_B DRIVE VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ static inverter, small
XSM d2 DRIVE_B miller VSS sg13_lv_nmos w=0.3u l=0.5u $ tens of kilohms on, far below 1/gm of the second stage
XCC miller OUT cap_cmim w=8u l=8u $ about 100 fF, several times the d2 and OUT load

* switched load, drive mode only
* The load diode is biased at the level of d2, so closing XSL moves little DC current.
XL0 load_0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ twenty units in series give I/20, a fifth of XM2's current
XL1 load_1 VBP load_0 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL2 load_2 VBP load_1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL3 load_3 VBP load_2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL4 load_4 VBP load_3 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL5 load_5 VBP load_4 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL6 load_6 VBP load_5 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL7 load_7 VBP load_6 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL8 load_8 VBP load_7 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL9 load_9 VBP load_8 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL10 load_10 VBP load_9 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL11 load_11 VBP load_10 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL12 load_12 VBP load_11 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL13 load_13 VBP load_12 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL14 load_14 VBP load_13 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL15 load_15 VBP load_14 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL16 load_16 VBP load_15 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL17 load_17 VBP load_16 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL18 load_18 VBP load_17 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XL19 load_19 VBP load_18 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XLC diode VBPC load_19 VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode
* Copies of XM3 in series, rather than one long device, keep the halo doping of XM3.
* Four of them at a fifth of its current sit about 7 mV below d1, where d2 settles.
XML0 diode diode diode_1 VSS sg13_lv_nmos w=0.5u l=2u $ copy of XM3, four in series give a quarter of its W/L
XML1 diode_1 diode diode_2 VSS sg13_lv_nmos w=0.5u l=2u $ series copy of XM3
XML2 diode_2 diode diode_3 VSS sg13_lv_nmos w=0.5u l=2u $ series copy of XM3
XML3 diode_3 diode VSS VSS sg13_lv_nmos w=0.5u l=2u $ series copy of XM3
XSL d2 DRIVE diode VSS sg13_lv_nmos w=0.3u l=0.5u $ on resistance far below 1/gm of the load diode

* wire load
Cd1 d1 VSS 2f
Cd2 d2 VSS 2f
Ctail tail VSS 2f
Cmiller miller VSS 1f
Cdiode diode VSS 1f
CDRIVE_B DRIVE_B VSS 1f
COUT OUT VSS 3f
.ends buffer
