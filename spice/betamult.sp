* BEARD betamult
.subckt betamult VDDA VSS SENSE IRAMP VBP VBPC
XCORE VDDA VSS SENSE IRAMP VBP VBPC NG NG betamult_core
.ends betamult

* BEARD betamult_core
* The 1x diode's drain (NGD) and gate (NG) are separate ports, so that the stability bench can break the loop there.
.subckt betamult_core VDDA VSS SENSE IRAMP VBP VBPC NGD NG

* NMOS pair 1:4
* Thick-oxide devices keep NG near 0.45 V at 1M, so the 1x diode stays saturated and
* its drain sits close to the 4x drain (VBP). The thin-oxide pair at L = 1 um had NG at
* 30 to 100 mV and lost about 15 mV of V_R to DIBL.
XN1 NGD NG VSS VSS sg13_hv_nmos w=40u l=1u $ weak inversion up to 0.75 uA, NG above 0.33 V at 1M and 70 C
XN2A VBP NG SENSE VSS sg13_hv_nmos w=40u l=1u $ copy of XN1, four make the 4x device
XN2B VBP NG SENSE VSS sg13_hv_nmos w=40u l=1u $ copy of XN1
XN2C VBP NG SENSE VSS sg13_hv_nmos w=40u l=1u $ copy of XN1
XN2D VBP NG SENSE VSS sg13_hv_nmos w=40u l=1u $ copy of XN1

* PMOS mirror
* The 4x branch's diode is the five reference strings after the output stack.
XP1 mirror1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XC1 NGD VBPC mirror1 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XC2 VBP VBPC mirror2 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode of the reference strings

* cascode bias, 3I/20
XNB VBPC NG VSS VSS sg13_hv_nmos w=6u l=1u $ 3/20 of XN1, enough current for XPB at 0.3 um width
XPB VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.3u l=33u $ VBPC 0.10 V (1M) to 0.37 V (50k) below VBP, length set for the IRAMP/I ratio

* start-up
* The startup node is held low by XSC at power-up, so XSI pulls NG up. Once I flows,
* XSA lifts the node to VDDA against the gate tunnelling of XSG. When the current stops,
* as with an electrode lifted, XSG pulls the node low again within milliseconds and XSI
* restarts the loop as soon as the sensor is back.
XSA startup VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XSB startup VSS VSS VSS sg13_hv_nmos w=0.3u l=1u $ discharges the node when the supply is off, under 0.2 pA once started
XSG VSS startup VSS VSS sg13_lv_nmos w=1.5u l=1.5u $ thin-oxide gate leak of 0.13 nA at slow_cold to 9.2 nA at fast_hot, under a quarter of XSA's current at 1M
XSC startup VSS cap_cmim w=7u l=7u $ about 75 fF, holds XSI on for microseconds at power-up
XSI NGD startup VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u $ minimum thick-oxide injector, off once started

* output I/5, five unit pairs in series
* The output cascodes are in series too, so that they run at the density of XC2 and
* the output stack sees the same V_DS as the reference strings (ratio within 0.3 % from 50k to 1M).
XO1 out1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XO2 out2 VBP out1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XO3 out3 VBP out2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XO4 out4 VBP out3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XO5 out5 VBP out4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XOC1 casc1 VBPC out5 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XOC2 casc2 VBPC casc1 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XOC3 casc3 VBPC casc2 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XOC4 casc4 VBPC casc3 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XOC5 IRAMP VBPC casc4 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode

* reference diode, five strings of five series units
* Each string is a copy of the output string, so IRAMP/I is 1/5 by construction and
* has no temperature term of its own. A single-unit diode gave 0.2016 at tt and moved
* by +46 ppm/C from 0 to 70 C.
XR11 ref1_1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR12 ref1_2 VBP ref1_1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR13 ref1_3 VBP ref1_2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR14 ref1_4 VBP ref1_3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR15 mirror2 VBP ref1_4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR21 ref2_1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR22 ref2_2 VBP ref2_1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR23 ref2_3 VBP ref2_2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR24 ref2_4 VBP ref2_3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR25 mirror2 VBP ref2_4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR31 ref3_1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR32 ref3_2 VBP ref3_1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR33 ref3_3 VBP ref3_2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR34 ref3_4 VBP ref3_3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR35 mirror2 VBP ref3_4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR41 ref4_1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR42 ref4_2 VBP ref4_1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR43 ref4_3 VBP ref4_2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR44 ref4_4 VBP ref4_3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR45 mirror2 VBP ref4_4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR51 ref5_1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR52 ref5_2 VBP ref5_1 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR53 ref5_3 VBP ref5_2 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR54 ref5_4 VBP ref5_3 VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XR55 mirror2 VBP ref5_4 VDDA sg13_lv_pmos w=2u l=4u $ bias unit

* wire load
CNG NG VSS 5f
Cmirror1 mirror1 VSS 2f
Cmirror2 mirror2 VSS 2f
Cstartup startup VSS 2f
Cout1 out1 VSS 1f
Cout2 out2 VSS 1f
Cout3 out3 VSS 1f
Cout4 out4 VSS 1f
Cout5 out5 VSS 1f
Ccasc1 casc1 VSS 1f
Ccasc2 casc2 VSS 1f
Ccasc3 casc3 VSS 1f
Ccasc4 casc4 VSS 1f
Cref1_1 ref1_1 VSS 1f
Cref1_2 ref1_2 VSS 1f
Cref1_3 ref1_3 VSS 1f
Cref1_4 ref1_4 VSS 1f
Cref2_1 ref2_1 VSS 1f
Cref2_2 ref2_2 VSS 1f
Cref2_3 ref2_3 VSS 1f
Cref2_4 ref2_4 VSS 1f
Cref3_1 ref3_1 VSS 1f
Cref3_2 ref3_2 VSS 1f
Cref3_3 ref3_3 VSS 1f
Cref3_4 ref3_4 VSS 1f
Cref4_1 ref4_1 VSS 1f
Cref4_2 ref4_2 VSS 1f
Cref4_3 ref4_3 VSS 1f
Cref4_4 ref4_4 VSS 1f
Cref5_1 ref5_1 VSS 1f
Cref5_2 ref5_2 VSS 1f
Cref5_3 ref5_3 VSS 1f
Cref5_4 ref5_4 VSS 1f
.ends betamult_core
