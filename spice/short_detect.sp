* BEARD short_detect
.subckt short_detect VDDA VSS VBP SHORT

* bias copy, I/16
XC1 copy1 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit, sixteen in series give I/16
XC2 copy2 VBP copy1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC3 copy3 VBP copy2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC4 copy4 VBP copy3 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC5 copy5 VBP copy4 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC6 copy6 VBP copy5 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC7 copy7 VBP copy6 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC8 copy8 VBP copy7 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC9 copy9 VBP copy8 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC10 copy10 VBP copy9 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC11 copy11 VBP copy10 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC12 copy12 VBP copy11 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC13 copy13 VBP copy12 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC14 copy14 VBP copy13 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC15 copy15 VBP copy14 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XC16 detect VBP copy15 VDDA sg13_lv_pmos w=2u l=4u $ series unit

* current limit
* The sink holds detect under a quarter of VDDA from 20k up. When a short pulls VBP down, the
* copy outruns the sink and detect rises to VDDA. A thin-oxide sink is used for its narrow
* spread over supply and corner, at the price of its gate current, about 40 nA at fast_hot.
XSINK detect VDDA VSS VSS sg13_lv_nmos w=0.15u l=80u $ 0.22 to 0.27 uA over the corners, twice I/16 at 25k and under half the collapsed copy

* output inverters
XI1P detect_bar detect VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ thick oxide, long to keep the crowbar small while detect passes mid-rail
XI1N detect_bar detect VSS VSS sg13_hv_nmos w=0.3u l=1u $ thick oxide, threshold near 0.6 V
XI2P SHORT detect_bar VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u $ drives the synchroniser flop
XI2N SHORT detect_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum

* wire load
Ccopy1 copy1 VSS 1f
Ccopy2 copy2 VSS 1f
Ccopy3 copy3 VSS 1f
Ccopy4 copy4 VSS 1f
Ccopy5 copy5 VSS 1f
Ccopy6 copy6 VSS 1f
Ccopy7 copy7 VSS 1f
Ccopy8 copy8 VSS 1f
Ccopy9 copy9 VSS 1f
Ccopy10 copy10 VSS 1f
Ccopy11 copy11 VSS 1f
Ccopy12 copy12 VSS 1f
Ccopy13 copy13 VSS 1f
Ccopy14 copy14 VSS 1f
Ccopy15 copy15 VSS 1f
Cdetect detect VSS 2f
Cdetect_bar detect_bar VSS 1f
CSHORT SHORT VSS 5f
.ends short_detect
