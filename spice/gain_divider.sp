* BEARD gain divider
.subckt gain_divider TOP TAP VSS

* ten source-tied PMOS diodes
* Each device sits in its own n-well tied to its source, so no body effect skews the ratio.
* The string carries 5.7 pA at tt. Its current sets a systematic input offset of I/gm at 1M, and L above 4 um
* made the tap ratio scatter by 0.1 % between operating points in ngspice.
XM1 VSS VSS TAP TAP sg13_lv_pmos w=3u l=3u $ W/L 1 for 5 pA, 9 um2 for matching
XM2 TAP TAP n2 n2 sg13_lv_pmos w=3u l=3u $ same as XM1
XM3 n2 n2 n3 n3 sg13_lv_pmos w=3u l=3u $ same as XM1
XM4 n3 n3 n4 n4 sg13_lv_pmos w=3u l=3u $ same as XM1
XM5 n4 n4 n5 n5 sg13_lv_pmos w=3u l=3u $ same as XM1
XM6 n5 n5 n6 n6 sg13_lv_pmos w=3u l=3u $ same as XM1
XM7 n6 n6 n7 n7 sg13_lv_pmos w=3u l=3u $ same as XM1
XM8 n7 n7 n8 n8 sg13_lv_pmos w=3u l=3u $ same as XM1
XM9 n8 n8 n9 n9 sg13_lv_pmos w=3u l=3u $ same as XM1
XM10 n9 n9 TOP TOP sg13_lv_pmos w=3u l=3u $ same as XM1

* compensation capacitors, one across each diode
* Each diode is about 6 Gohm at 5.7 pA, so without these the tap lags VREF by milliseconds and the
* input gate capacitance on the tap cuts the loop's fast feedback factor to about 1/80. Equal
* capacitors make the fast ratio 1/10 as well, and the loop settles at the OTA's own speed.
XCC1 TAP VSS cap_cmim w=14u l=14u $ 0.3 pF, ten times the tap's gate capacitance
XCC2 n2 TAP cap_cmim w=14u l=14u $ same as XCC1
XCC3 n3 n2 cap_cmim w=14u l=14u $ same as XCC1
XCC4 n4 n3 cap_cmim w=14u l=14u $ same as XCC1
XCC5 n5 n4 cap_cmim w=14u l=14u $ same as XCC1
XCC6 n6 n5 cap_cmim w=14u l=14u $ same as XCC1
XCC7 n7 n6 cap_cmim w=14u l=14u $ same as XCC1
XCC8 n8 n7 cap_cmim w=14u l=14u $ same as XCC1
XCC9 n9 n8 cap_cmim w=14u l=14u $ same as XCC1
XCC10 TOP n9 cap_cmim w=14u l=14u $ same as XCC1
.ends gain_divider
