* BEARD trim DAC
.subckt trim_dac VDDA VSS T0 T1 T2 T3 T4 T5 FOLDP FOLDN VBP VBPC

* reference, I/16
XR0 ref_0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ sixteen units in series give I/16
XR1 ref_1 VBP ref_0 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR2 ref_2 VBP ref_1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR3 ref_3 VBP ref_2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR4 ref_4 VBP ref_3 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR5 ref_5 VBP ref_4 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR6 ref_6 VBP ref_5 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR7 ref_7 VBP ref_6 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR8 ref_8 VBP ref_7 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR9 ref_9 VBP ref_8 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR10 ref_10 VBP ref_9 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR11 ref_11 VBP ref_10 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR12 ref_12 VBP ref_11 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR13 ref_13 VBP ref_12 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR14 ref_14 VBP ref_13 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR15 ref_15 VBP ref_14 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XRc gate VBPC ref_15 VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* reference diodes, 20 units
* Twenty diodes set the unit to I/320, which gives a 0.5 mV step at 1M and 27 C.
* Thick-oxide units keep I/320 (137 pA at 1M and fast_hot) 327 times above the 0.42 pA of a
* V_GS = 0 copy at the same V_DS there (make trim-unit, operating point, gain core extracted).
XD0 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ weak inversion at I/320, 20 um2 so that the MSB carry matches
XD1 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD2 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD3 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD4 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD5 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD6 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD7 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD8 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD9 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD10 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD11 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD12 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD13 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD14 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD15 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD16 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD17 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD18 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XD19 gate gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0

* fixed unit on FOLDN
* One unit always on FOLDN puts zero trim exactly at code 32.
XF FOLDN gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0

* bit 0, 1 unit
XU0_0 sink0 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI0p T0_n T0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI0n T0_n T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW0p FOLDP T0 sink0 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW0n FOLDN T0_n sink0 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN

* bit 1, 2 units
XU1_0 sink1 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU1_1 sink1 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI1p T1_n T1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI1n T1_n T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW1p FOLDP T1 sink1 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW1n FOLDN T1_n sink1 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN

* bit 2, 4 units
XU2_0 sink2 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU2_1 sink2 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU2_2 sink2 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU2_3 sink2 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI2p T2_n T2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI2n T2_n T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW2p FOLDP T2 sink2 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW2n FOLDN T2_n sink2 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN

* bit 3, 8 units
XU3_0 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_1 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_2 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_3 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_4 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_5 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_6 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU3_7 sink3 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI3p T3_n T3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI3n T3_n T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW3p FOLDP T3 sink3 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW3n FOLDN T3_n sink3 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN

* bit 4, 16 units
XU4_0 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_1 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_2 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_3 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_4 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_5 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_6 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_7 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_8 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_9 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_10 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_11 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_12 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_13 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_14 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU4_15 sink4 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI4p T4_n T4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI4n T4_n T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW4p FOLDP T4 sink4 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW4n FOLDN T4_n sink4 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN

* bit 5, 32 units
XU5_0 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_1 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_2 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_3 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_4 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_5 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_6 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_7 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_8 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_9 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_10 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_11 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_12 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_13 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_14 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_15 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_16 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_17 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_18 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_19 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_20 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_21 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_22 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_23 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_24 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_25 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_26 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_27 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_28 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_29 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_30 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XU5_31 sink5 gate VSS VSS sg13_hv_nmos w=2u l=10u $ same as XD0
XI5p T5_n T5 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the complement
XI5n T5_n T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter for the complement
XW5p FOLDP T5 sink5 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDP
XW5n FOLDN T5_n sink5 VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide puts no gate current on FOLDN
.ends trim_dac
