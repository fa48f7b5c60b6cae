* BEARD buffer
.subckt buffer VDDA VSS INP INN OUT DRIVE VBP VBPC

* tail, I/2
XT0 tail_a VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ two units in series give I/2
XT1 tail_b VBP tail_a VDDA sg13_lv_pmos w=2u l=4u $ second unit of the series pair
XTC tail VBPC tail_b VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* input pair
XM1 d1 INN tail tail sg13_lv_pmos w=2u l=0.25u $ 0.5 um2 of gate, since INP sits on the hold capacitor
XM2 d2 INP tail tail sg13_lv_pmos w=2u l=0.25u $ matches XM1

* mirror load
* At 1M and fast_hot d1 sits at 80 mV and XM3 carries only 8.6 times the current of a V_GS = 0 copy at
* the same V_DS (11.6 nA against 1.34 nA, operating point, schematic), so the leakage floor is close there.
XM3 d1 d1 VSS VSS sg13_lv_nmos w=0.5u l=3u $ W/L of 1/6 lifts d1 off the off-current floor at 1M
XM4 d2 d1 VSS VSS sg13_lv_nmos w=0.5u l=3u $ matches XM3

* first-stage load
* XLD ties d2 to d1 with a triode conductance that follows the bias current. It sets the
* low first-stage gain that the drive mode needs and carries no current at balance.
XLDA d2 cbias load VSS sg13_lv_nmos w=0.15u l=8u $ weak against gm of XM2, sets the drive-mode gain
XLDB load cbias d1 VSS sg13_lv_nmos w=0.15u l=8u $ second of the series pair

* second stage, I
* Two copies of the tail stack give exactly twice its current, so the second stage
* balances with d2 at d1.
XS0 out_a VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ copy of XT0
XS1 out_b VBP out_a VDDA sg13_lv_pmos w=2u l=4u $ copy of XT1
XSC OUT VBPC out_b VDDA sg13_lv_pmos w=2u l=1u $ copy of XTC
XS2 out_c VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ copy of XT0
XS3 out_d VBP out_c VDDA sg13_lv_pmos w=2u l=4u $ copy of XT1
XSD OUT VBPC out_d VDDA sg13_lv_pmos w=2u l=1u $ copy of XTC
XM6A foot d2 VSS VSS sg13_lv_nmos w=0.5u l=3u $ copy of XM4, four carry I at its density
XM6B foot d2 VSS VSS sg13_lv_nmos w=0.5u l=3u $ parallel copy of XM4
XM6C foot d2 VSS VSS sg13_lv_nmos w=0.5u l=3u $ parallel copy of XM4
XM6D foot d2 VSS VSS sg13_lv_nmos w=0.5u l=3u $ parallel copy of XM4
* The cascodes hold foot at the level of d1, so XM6 sees the V_DS of XM3 and XM4.
* At 50k and slow_cold OUT sits within 0.1 V of d1 and they leave saturation.
* The cascodes and XCR are 2 um long to cut DIBL, because XCR runs as a diode at a far
* lower V_DS. At 1M and fast_hot foot still sits 10 mV above d1.
XC6A OUT cbias foot VSS sg13_lv_nmos w=1u l=2u $ low V_DSsat under OUT, long against DIBL
XC6B OUT cbias foot VSS sg13_lv_nmos w=1u l=2u $ parallel cascode
XC6C OUT cbias foot VSS sg13_lv_nmos w=1u l=2u $ parallel cascode
XC6D OUT cbias foot VSS sg13_lv_nmos w=1u l=2u $ parallel cascode

* cascode bias, I/4
XR0 rep_0 VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ four units in series give I/4, the current of XM3
XR1 rep_1 VBP rep_0 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR2 rep_2 VBP rep_1 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XR3 rep_3 VBP rep_2 VDDA sg13_lv_pmos w=2u l=4u $ series unit
XRC cbias VBPC rep_3 VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode
XCR cbias cbias replica VSS sg13_lv_nmos w=1u l=2u $ copy of a cascode at its current
XMR replica replica VSS VSS sg13_lv_nmos w=0.5u l=3u $ copy of XM3 at its current, sits at d1

* Miller capacitor, idle mode only
XI1P DRIVE_B DRIVE VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u $ static inverter, small
XI1N DRIVE_B DRIVE VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ static inverter, small
XSM d2 DRIVE_B miller VSS sg13_lv_nmos w=0.3u l=0.5u $ tens of kilohms on, far below 1/gm of the second stage
* The closed XSM leaks tens of picoamps of gate current into d2, which is an offset at 1M.
* XSMD puts the same current into d1, where the mirror cancels it.
XSMD d1 DRIVE_B d1 VSS sg13_lv_nmos w=0.3u l=0.5u $ copy of XSM
XCC miller OUT cap_cmim w=12u l=12u $ about 225 fF, idle margin over 55 degrees at fast_hot

* wire load
Cd1 d1 VSS 2f
Cd2 d2 VSS 2f
Ctail tail VSS 2f
Cfoot foot VSS 2f
Ccbias cbias VSS 2f
Creplica replica VSS 1f
Cload load VSS 1f
Cmiller miller VSS 1f
CDRIVE_B DRIVE_B VSS 1f
COUT OUT VSS 3f
.ends buffer
