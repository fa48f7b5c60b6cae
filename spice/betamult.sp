* BEARD betamult
.subckt betamult VDDA VSS SENSE IRAMP VBP VBPC
XCORE VDDA VSS SENSE IRAMP VBP VBPC NG NG betamult_core
.ends betamult

* The 1x diode's drain (NGD) and gate (NG) are separate ports of the core, so that the
* stability bench can break the positive loop there with a probe.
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

* PMOS mirror, one unit a branch
XP1 mirror1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XC1 NGD VBPC mirror1 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XP2 mirror2 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit, diode through XC2
XC2 VBP VBPC mirror2 VDDA sg13_lv_pmos w=2u l=1u $ unit cascode

* cascode bias, 3I/20
XNB VBPC NG VSS VSS sg13_hv_nmos w=6u l=1u $ 3/20 of XN1, enough current for XPB at 0.3 um width
XPB VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.3u l=33u $ VBPC 0.10 V (1M) to 0.37 V (50k) below VBP, length set for the IRAMP/I ratio

* start-up
* The startup node is held low by XSC at power-up, so XSI pulls NG up. Once I flows,
* XSA lifts the node to VDDA and only the thick-oxide leakage of XSB and XSI is left.
XSA startup VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XSB startup VSS VSS VSS sg13_hv_nmos w=0.3u l=1u $ discharges the node when the supply is off, under 0.2 pA once started
XSC startup VSS cap_cmim w=7u l=7u $ about 75 fF, holds XSI on for microseconds at power-up
XSI NGD startup VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u $ minimum thick-oxide injector, off once started

* output I/5, five unit pairs in series
* The output cascodes are in series too, so that they run at the density of XC2 and
* the output stack sees the same V_DS as XP2 (ratio within 0.3 % from 50k to 1M).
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
.ends betamult_core
