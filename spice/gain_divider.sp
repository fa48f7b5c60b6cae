* BEARD gain divider
.subckt gain_divider TOP TAP VSS CLEAR n2 n3 n4 n5 n6 n7 n8 n9

* ten positions of ten source-tied PMOS diodes
* The devices of a position share its source, so they sit in two n-wells tied to that source, five
* devices a well, and each node carries two wells to the substrate instead of ten. The wells' leakage
* at 70 C sets the geometry: two wells of five 3u/0.5u devices leak about a fifth of what ten separate
* 3u/1u wells did, for 1.7 times the string's current. The two wells of each position sit in mirrored
* order about the row's centre. Mismatch between positions only scales V_th, which the two pulses
* cancel, so this symmetry matters far less than the leakage. The internal nodes are ports, so that
* the wells' diodes to the substrate can sit on them outside the drawn cell, whose extraction has no
* such diode.
XM1_0 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ L 0.5 um for twice the current of L 1 um in a shorter well, W 3 um keeps 1.5 um2 for matching
XM1_1 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_2 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_3 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_4 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_5 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_6 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_7 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_8 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1
XM1_9 VSS VSS TAP TAP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 1

XM2_0 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM2_1 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_2 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_3 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_4 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_5 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_6 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_7 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_8 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2
XM2_9 TAP TAP n2 n2 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 2

XM3_0 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM3_1 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_2 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_3 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_4 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_5 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_6 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_7 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_8 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3
XM3_9 n2 n2 n3 n3 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 3

XM4_0 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM4_1 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_2 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_3 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_4 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_5 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_6 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_7 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_8 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4
XM4_9 n3 n3 n4 n4 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 4

XM5_0 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM5_1 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_2 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_3 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_4 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_5 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_6 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_7 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_8 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5
XM5_9 n4 n4 n5 n5 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 5

XM6_0 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM6_1 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_2 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_3 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_4 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_5 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_6 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_7 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_8 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6
XM6_9 n5 n5 n6 n6 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 6

XM7_0 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM7_1 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_2 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_3 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_4 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_5 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_6 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_7 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_8 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7
XM7_9 n6 n6 n7 n7 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 7

XM8_0 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM8_1 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_2 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_3 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_4 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_5 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_6 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_7 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_8 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8
XM8_9 n7 n7 n8 n8 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 8

XM9_0 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM9_1 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_2 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_3 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_4 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_5 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_6 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_7 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_8 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9
XM9_9 n8 n8 n9 n9 sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 9

XM10_0 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0
XM10_1 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_2 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_3 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_4 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_5 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_6 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_7 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_8 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10
XM10_9 n9 n9 TOP TOP sg13_lv_pmos w=3u l=0.5u $ same as XM1_0, parallel at position 10

* compensation capacitors, one across each position
* Each position is about 0.15 Gohm at tt, so without these the tap lags VREF and the input gate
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
XCC10 TOP n9 cap_cmim w=21.57u l=21.57u $ 0.3 pF and the balance of n9, 0.4 pF

* balance capacitors
* Each node's two n-wells and its wiring load it to VSS, so at CLEAR's release the capacitors alone
* would put the string's middle below its diode share, and it would then relax at the string's own
* time constant. A capacitor from each node to TOP, sized from the extracted couplings and the wells'
* junction capacitance, puts every node at its diode share from the start. The tap's 7 fF share is
* left out because the OTA's input gate on it is not in that fit.
XCB2 TOP n2 cap_cmim w=2.24u l=2.24u $ 8 fF
XCB3 TOP n3 cap_cmim w=3.11u l=3.11u $ 15 fF
XCB4 TOP n4 cap_cmim w=3.97u l=3.97u $ 24 fF
XCB5 TOP n5 cap_cmim w=4.94u l=4.94u $ 37 fF
XCB6 TOP n6 cap_cmim w=6.15u l=6.15u $ 58 fF
XCB7 TOP n7 cap_cmim w=7.74u l=7.74u $ 91 fF
XCB8 TOP n8 cap_cmim w=10.43u l=10.43u $ 164 fF

* clamp for power-up
* CLEAR holds TAP and TOP at VSS while the bias starts, so the kick that the tail's rise couples
* through the input gate never reaches the string's capacitors.
XCT TAP CLEAR VSS VSS sg13_hv_nmos w=0.3u l=1u $ thick oxide for no gate current on the tap, L 1 um keeps its off current under the string's
XCO TOP CLEAR VSS VSS sg13_hv_nmos w=1u l=1u $ sinks the OTA's I/4 and drains C_h through the hold switch within a few microseconds
.ends gain_divider
