* BEARD gain OTA
.subckt gain_ota VDDA VSS INP INN OUT FOLDP FOLDN VBP VBPC

* tail, one unit
XT1 tail_m VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XT2 tail VBPC tail_m VDDA sg13_lv_pmos w=2u l=1u

* input pair
* Bulk on the common source lowers |Vth| so the pair stays saturated with inputs near 0 V.
XP1 FOLDP INP tail tail sg13_lv_pmos w=10u l=2u $ weak inversion, wide for matching
XP2 FOLDN INN tail tail sg13_lv_pmos w=10u l=2u

* quarter-unit source to mirror
* Four units in series carry I/4 in weak inversion.
XSa0 src_a0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XSa1 src_a1 VBP src_a0 VDDA sg13_lv_pmos w=2u l=4u
XSa2 src_a2 VBP src_a1 VDDA sg13_lv_pmos w=2u l=4u
XSa3 src_a3 VBP src_a2 VDDA sg13_lv_pmos w=2u l=4u
XSac mirror VBPC src_a3 VDDA sg13_lv_pmos w=2u l=1u

* quarter-unit source to OUT
* Four units in series carry I/4 in weak inversion.
XSb0 src_b0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XSb1 src_b1 VBP src_b0 VDDA sg13_lv_pmos w=2u l=4u
XSb2 src_b2 VBP src_b1 VDDA sg13_lv_pmos w=2u l=4u
XSb3 src_b3 VBP src_b2 VDDA sg13_lv_pmos w=2u l=4u
XSbc OUT VBPC src_b3 VDDA sg13_lv_pmos w=2u l=1u

* cascode gate bias, I/8
XB0 bias_0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XB1 bias_1 VBP bias_0 VDDA sg13_lv_pmos w=2u l=4u
XB2 bias_2 VBP bias_1 VDDA sg13_lv_pmos w=2u l=4u
XB3 bias_3 VBP bias_2 VDDA sg13_lv_pmos w=2u l=4u
XB4 bias_4 VBP bias_3 VDDA sg13_lv_pmos w=2u l=4u
XB5 bias_5 VBP bias_4 VDDA sg13_lv_pmos w=2u l=4u
XB6 bias_6 VBP bias_5 VDDA sg13_lv_pmos w=2u l=4u
XB7 bias_7 VBP bias_6 VDDA sg13_lv_pmos w=2u l=4u
XBc casc VBPC bias_7 VDDA sg13_lv_pmos w=2u l=1u
XBn casc casc VSS VSS sg13_lv_nmos w=0.5u l=16u $ low W/L sets FOLD near 0.15 V

* folding cascodes
XN3 mirror casc FOLDP VSS sg13_lv_nmos w=4u l=1u
XN4 OUT casc FOLDN VSS sg13_lv_nmos w=4u l=1u

* folding sinks, mirror from the FOLDP side
XN1 FOLDP mirror VSS VSS sg13_lv_nmos w=2u l=4u $ long L for output resistance
XN2 FOLDN mirror VSS VSS sg13_lv_nmos w=2u l=4u

* wire load
Ctail tail VSS 3f
CFOLDP FOLDP VSS 3f
CFOLDN FOLDN VSS 3f
Cmirror mirror VSS 3f
Ccasc casc VSS 3f
COUT OUT VSS 3f
.ends gain_ota
