* BEARD gain divider
.subckt gain_divider TOP TAP VSS

* ten source-tied PMOS diodes
* Each device sits in its own n-well tied to its source, so no body effect skews the ratio.
XM1 VSS VSS TAP TAP sg13_lv_pmos w=10u l=1u $ wide and short to lift the 36 mV current above leakage
XM2 TAP TAP n2 n2 sg13_lv_pmos w=10u l=1u
XM3 n2 n2 n3 n3 sg13_lv_pmos w=10u l=1u
XM4 n3 n3 n4 n4 sg13_lv_pmos w=10u l=1u
XM5 n4 n4 n5 n5 sg13_lv_pmos w=10u l=1u
XM6 n5 n5 n6 n6 sg13_lv_pmos w=10u l=1u
XM7 n6 n6 n7 n7 sg13_lv_pmos w=10u l=1u
XM8 n7 n7 n8 n8 sg13_lv_pmos w=10u l=1u
XM9 n8 n8 n9 n9 sg13_lv_pmos w=10u l=1u
XM10 n9 n9 TOP TOP sg13_lv_pmos w=10u l=1u

* wire load
CTAP TAP VSS 3f
.ends gain_divider
