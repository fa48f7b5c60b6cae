* BEARD beta multiplier
.subckt betamult VDDA VSS SENSE IRAMP VBP VBPC

* NMOS pair 1:4
XN1 NG NG VSS VSS sg13_lv_nmos w=40u l=1u
XN2A VBP NG SENSE VSS sg13_lv_nmos w=40u l=1u
XN2B VBP NG SENSE VSS sg13_lv_nmos w=40u l=1u
XN2C VBP NG SENSE VSS sg13_lv_nmos w=40u l=1u
XN2D VBP NG SENSE VSS sg13_lv_nmos w=40u l=1u

* PMOS mirror
XP1 M1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XC1 NG VBPC M1 VDDA sg13_lv_pmos w=2u l=1u
XP2 M2 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XC2 VBP VBPC M2 VDDA sg13_lv_pmos w=2u l=1u

* cascode bias
XNB VBPC NG VSS VSS sg13_lv_nmos w=5u l=1u
XPB VBPC VBPC VDDA VDDA sg13_lv_pmos w=0.15u l=40u

* start-up
XSA X VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XSB X VSS VSS VSS sg13_lv_nmos w=1u l=0.5u
XSC X VSS cap_cmim w=7u l=7u
XSI NG X VDDA VDDA sg13_lv_pmos w=0.5u l=2u

* output I/5
XO1 O1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XO2 O2 VBP O1 VDDA sg13_lv_pmos w=2u l=4u
XO3 O3 VBP O2 VDDA sg13_lv_pmos w=2u l=4u
XO4 O4 VBP O3 VDDA sg13_lv_pmos w=2u l=4u
XO5 O5 VBP O4 VDDA sg13_lv_pmos w=2u l=4u
XOC IRAMP VBPC O5 VDDA sg13_lv_pmos w=2u l=1u
.ends
