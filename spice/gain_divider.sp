* BEARD gain divider
.subckt gain_divider TOP TAP VSS CLEAR

* ten positions of five source-tied PMOS diodes
* Each device sits in its own n-well tied to its source, so no body effect skews the ratio.
* Five 3u/1u devices a position carry 13 times the current of one 3u/3u device at every corner, so
* each node's r.C falls from 35 ms to under 3 ms at slow_cold. The string then draws 2.9 nA at
* fast_hot and 1M, which the current return in gain_ota puts back into OUT.
XM1_0 VSS VSS TAP TAP sg13_lv_pmos w=3u l=1u $ L 1 um carries 2.6 times the current of L 3 um, W 3 um keeps 3 um2 for matching
XM1_1 VSS VSS TAP TAP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 1
XM1_2 VSS VSS TAP TAP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 1
XM1_3 VSS VSS TAP TAP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 1
XM1_4 VSS VSS TAP TAP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 1

XM2_0 TAP TAP n2 n2 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM2_1 TAP TAP n2 n2 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 2
XM2_2 TAP TAP n2 n2 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 2
XM2_3 TAP TAP n2 n2 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 2
XM2_4 TAP TAP n2 n2 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 2

XM3_0 n2 n2 n3 n3 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM3_1 n2 n2 n3 n3 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 3
XM3_2 n2 n2 n3 n3 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 3
XM3_3 n2 n2 n3 n3 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 3
XM3_4 n2 n2 n3 n3 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 3

XM4_0 n3 n3 n4 n4 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM4_1 n3 n3 n4 n4 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 4
XM4_2 n3 n3 n4 n4 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 4
XM4_3 n3 n3 n4 n4 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 4
XM4_4 n3 n3 n4 n4 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 4

XM5_0 n4 n4 n5 n5 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM5_1 n4 n4 n5 n5 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 5
XM5_2 n4 n4 n5 n5 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 5
XM5_3 n4 n4 n5 n5 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 5
XM5_4 n4 n4 n5 n5 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 5

XM6_0 n5 n5 n6 n6 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM6_1 n5 n5 n6 n6 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 6
XM6_2 n5 n5 n6 n6 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 6
XM6_3 n5 n5 n6 n6 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 6
XM6_4 n5 n5 n6 n6 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 6

XM7_0 n6 n6 n7 n7 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM7_1 n6 n6 n7 n7 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 7
XM7_2 n6 n6 n7 n7 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 7
XM7_3 n6 n6 n7 n7 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 7
XM7_4 n6 n6 n7 n7 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 7

XM8_0 n7 n7 n8 n8 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM8_1 n7 n7 n8 n8 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 8
XM8_2 n7 n7 n8 n8 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 8
XM8_3 n7 n7 n8 n8 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 8
XM8_4 n7 n7 n8 n8 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 8

XM9_0 n8 n8 n9 n9 sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM9_1 n8 n8 n9 n9 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 9
XM9_2 n8 n8 n9 n9 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 9
XM9_3 n8 n8 n9 n9 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 9
XM9_4 n8 n8 n9 n9 sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 9

XM10_0 n9 n9 TOP TOP sg13_lv_pmos w=3u l=1u $ same as XM1_0
XM10_1 n9 n9 TOP TOP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 10
XM10_2 n9 n9 TOP TOP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 10
XM10_3 n9 n9 TOP TOP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 10
XM10_4 n9 n9 TOP TOP sg13_lv_pmos w=3u l=1u $ same as XM1_0, parallel at position 10

* compensation capacitors, one across each position
* Each position is about 0.5 Gohm at tt, so without these the tap lags VREF and the input gate
* capacitance on the tap cuts the loop's fast feedback factor to about 1/80. Equal capacitors make
* the fast ratio 1/10 as well, and the loop settles at the OTA's own speed.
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

* clamp for power-up
* CLEAR holds TAP and TOP at VSS while the bias starts, so the kick that the tail's rise couples
* through the input gate never reaches the string's capacitors.
XCT TAP CLEAR VSS VSS sg13_hv_nmos w=0.3u l=1u $ thick oxide for no gate current on the tap, L 1 um keeps its off current under the string's
XCO TOP CLEAR VSS VSS sg13_hv_nmos w=1u l=1u $ sinks the OTA's I/4 and drains C_h through the hold switch within a few microseconds
.ends gain_divider
