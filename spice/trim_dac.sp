* BEARD trim DAC
.subckt trim_dac VDDA VSS T0 T1 T2 T3 T4 T5 FOLDP FOLDN VBP VBPC

* reference, I/16
* Sixteen units in series carry I/16 in weak inversion.
XR0 ref_0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XR1 ref_1 VBP ref_0 VDDA sg13_lv_pmos w=2u l=4u
XR2 ref_2 VBP ref_1 VDDA sg13_lv_pmos w=2u l=4u
XR3 ref_3 VBP ref_2 VDDA sg13_lv_pmos w=2u l=4u
XR4 ref_4 VBP ref_3 VDDA sg13_lv_pmos w=2u l=4u
XR5 ref_5 VBP ref_4 VDDA sg13_lv_pmos w=2u l=4u
XR6 ref_6 VBP ref_5 VDDA sg13_lv_pmos w=2u l=4u
XR7 ref_7 VBP ref_6 VDDA sg13_lv_pmos w=2u l=4u
XR8 ref_8 VBP ref_7 VDDA sg13_lv_pmos w=2u l=4u
XR9 ref_9 VBP ref_8 VDDA sg13_lv_pmos w=2u l=4u
XR10 ref_10 VBP ref_9 VDDA sg13_lv_pmos w=2u l=4u
XR11 ref_11 VBP ref_10 VDDA sg13_lv_pmos w=2u l=4u
XR12 ref_12 VBP ref_11 VDDA sg13_lv_pmos w=2u l=4u
XR13 ref_13 VBP ref_12 VDDA sg13_lv_pmos w=2u l=4u
XR14 ref_14 VBP ref_13 VDDA sg13_lv_pmos w=2u l=4u
XR15 ref_15 VBP ref_14 VDDA sg13_lv_pmos w=2u l=4u
XRc gate VBPC ref_15 VDDA sg13_lv_pmos w=2u l=1u

* reference diode, 16 sink units
XD0 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD1 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD2 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD3 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD4 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD5 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD6 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD7 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD8 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD9 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD10 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD11 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD12 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD13 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD14 gate gate VSS VSS sg13_lv_nmos w=1u l=4u
XD15 gate gate VSS VSS sg13_lv_nmos w=1u l=4u

* fixed unit on FOLDN
* One unit always on FOLDN puts zero trim exactly at code 32.
XU0 FOLDN gate VSS VSS sg13_lv_nmos w=1u l=4u

* bit 0, 1 units
XU0_0 sink0 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI0p T0_n T0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI0n T0_n T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW0p FOLDP T0 sink0 VSS sg13_lv_nmos w=0.3u l=0.5u
XW0n FOLDN T0_n sink0 VSS sg13_lv_nmos w=0.3u l=0.5u

* bit 1, 2 units
XU1_0 sink1 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU1_1 sink1 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI1p T1_n T1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI1n T1_n T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW1p FOLDP T1 sink1 VSS sg13_lv_nmos w=0.3u l=0.5u
XW1n FOLDN T1_n sink1 VSS sg13_lv_nmos w=0.3u l=0.5u

* bit 2, 4 units
XU2_0 sink2 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU2_1 sink2 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU2_2 sink2 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU2_3 sink2 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI2p T2_n T2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI2n T2_n T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW2p FOLDP T2 sink2 VSS sg13_lv_nmos w=0.3u l=0.5u
XW2n FOLDN T2_n sink2 VSS sg13_lv_nmos w=0.3u l=0.5u

* bit 3, 8 units
XU3_0 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_1 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_2 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_3 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_4 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_5 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_6 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU3_7 sink3 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI3p T3_n T3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI3n T3_n T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW3p FOLDP T3 sink3 VSS sg13_lv_nmos w=0.3u l=0.5u
XW3n FOLDN T3_n sink3 VSS sg13_lv_nmos w=0.3u l=0.5u

* bit 4, 16 units
XU4_0 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_1 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_2 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_3 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_4 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_5 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_6 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_7 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_8 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_9 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_10 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_11 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_12 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_13 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_14 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU4_15 sink4 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI4p T4_n T4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI4n T4_n T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW4p FOLDP T4 sink4 VSS sg13_lv_nmos w=0.3u l=0.5u
XW4n FOLDN T4_n sink4 VSS sg13_lv_nmos w=0.3u l=0.5u

* bit 5, 32 units
XU5_0 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_1 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_2 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_3 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_4 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_5 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_6 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_7 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_8 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_9 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_10 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_11 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_12 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_13 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_14 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_15 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_16 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_17 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_18 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_19 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_20 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_21 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_22 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_23 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_24 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_25 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_26 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_27 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_28 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_29 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_30 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XU5_31 sink5 gate VSS VSS sg13_lv_nmos w=1u l=4u
XI5p T5_n T5 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XI5n T5_n T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW5p FOLDP T5 sink5 VSS sg13_lv_nmos w=0.3u l=0.5u
XW5n FOLDN T5_n sink5 VSS sg13_lv_nmos w=0.3u l=0.5u

* wire load
Cgate gate VSS 5f
Csink0 sink0 VSS 2f
Csink1 sink1 VSS 2f
Csink2 sink2 VSS 2f
Csink3 sink3 VSS 2f
Csink4 sink4 VSS 2f
Csink5 sink5 VSS 2f
.ends trim_dac
