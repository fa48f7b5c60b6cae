* BEARD gain OTA
.subckt gain_ota VDDA VSS INP INN OUT FOLDP FOLDN VBP VBPC

* tail, one unit
XT1 tail_m VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ frozen bias unit
XT2 tail VBPC tail_m VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* input pair
* Thick oxide keeps gate current off the divider tap, which carries only a few pA.
XP1 FOLDP INP tail tail sg13_hv_pmos w=20u l=1u $ W/L 20 holds weak inversion at I/2 up to 50k, 20 um2 for matching
XP2 FOLDN INN tail tail sg13_hv_pmos w=20u l=1u $ same as XP1

* quarter-unit source to mirror
XSa0 src_a0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ four units in series give I/4
XSa1 src_a1 VBP src_a0 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSa2 src_a2 VBP src_a1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSa3 src_a3 VBP src_a2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSac mirror VBPC src_a3 VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* quarter-unit source to OUT
XSb0 src_b0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ four units in series give I/4
XSb1 src_b1 VBP src_b0 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSb2 src_b2 VBP src_b1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSb3 src_b3 VBP src_b2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XSbc OUT VBPC src_b3 VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* divider current return
* The divider draws its own subthreshold current from OUT, a few picoamperes cold and about 9 nA at
* fast_hot and 1M, and the pair would supply it as an offset that grows with R. These devices put it
* back into OUT at V_SG = 0. Each 3u/0.5u unit returns about a 23rd of the string's current at
* fast_hot, and one unit moves VREF/V(SENSE) at 1M there by about 1 %. The count and the fine step
* are set so that 1M and 50k read alike at fast_hot. Cold, where the ratio to the string rises to 2,
* both currents are picoamperes.
XR1 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same size as a divider device, so it tracks process and temperature
XR2 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR3 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR4 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR5 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR6 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR7 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR8 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR9 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR10 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR11 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR12 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR13 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR14 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR15 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR16 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR17 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR18 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR19 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR20 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR21 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR22 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR23 OUT VDDA VDDA VDDA sg13_lv_pmos w=3u l=0.5u $ same as XR1
XR24 OUT VDDA VDDA VDDA sg13_lv_pmos w=0.4u l=0.5u $ fine step of about a seventh of a unit, which puts 1M within 0.03 % of 50k at fast_hot

* self-biased cascodes
* The cascodes share the sinks' gate, so the folding nodes sit at V_GS(sink) - V_GS(cascode) with no bias branch.
XN3a mirror mirror casc_p VSS sg13_lv_nmos w=0.5u l=10u $ low W/L puts FOLD at 0.16 V (50k) and 0.23 V (1M) at tt
XN3b casc_p mirror FOLDP VSS sg13_lv_nmos w=0.5u l=10u $ second half of the 0.5u/20u cascode
XN4a OUT mirror casc_n VSS sg13_lv_nmos w=0.5u l=10u $ matches XN3a
XN4b casc_n mirror FOLDN VSS sg13_lv_nmos w=0.5u l=10u $ matches XN3b

* folding sinks
* Thick oxide holds V_GS near 0.47 V at 1M, far above the off current, while staying in weak inversion at 50k.
XN1 FOLDP mirror VSS VSS sg13_hv_nmos w=8u l=2u $ W/L 4 keeps V_DSsat near 0.1 V at 50k
XN2 FOLDN mirror VSS VSS sg13_hv_nmos w=8u l=2u $ same as XN1
.ends gain_ota
