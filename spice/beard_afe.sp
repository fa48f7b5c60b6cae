* BEARD analog front end
.include divider_wells.sp

.subckt beard_afe VDDA VSS SENSE RAMP_EN RESET SHARE SHARE_RESET HOLD PRECHARGE DRIVE CLEAR
+ T0 T1 T2 T3 T4 T5 COMP SHORT

* bias and ramp current
XBIAS VDDA VSS SENSE IRAMP VBP VBPC betamult
XSTEER VDDA VSS IRAMP RAMP RAMP_EN steer

* gain of ten and its trim
XOTA VDDA VSS SENSE TAP VREF FOLDP FOLDN VBP VBPC gain_ota
XDIV VREF TAP VSS CLEAR DIV2 DIV3 DIV4 DIV5 DIV6 DIV7 DIV8 DIV9 gain_divider
XTRIM VDDA VSS T0 T1 T2 T3 T4 T5 FOLDP FOLDN VBP VBPC trim_dac

* divider wells to the substrate
XWELLS TAP DIV2 DIV3 DIV4 DIV5 DIV6 DIV7 DIV8 DIV9 VSS divider_wells

* threshold hold
XHOLD VDDA VSS HOLD VREF VTH bootswitch
XCH1 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h, eight C_s units, so the gate current of the buffer and comparator inputs droops it by under 0.05 % over a 1M conversion at fast_hot
XCH2 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH3 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH4 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH5 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH6 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH7 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit
XCH8 VTH VSS cap_cmim w=19.3u l=19.3u $ C_h unit

* ramp capacitor, nine units
* C_r is nine copies of the C_s unit, so k = C_r/(C_r + C_s) = 0.9 is set by matched units.
XCR1 RAMP VSS cap_cmim w=19.3u l=19.3u $ 0.56 pF unit
XCR2 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR3 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR4 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR5 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR6 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR7 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR8 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit
XCR9 RAMP VSS cap_cmim w=19.3u l=19.3u $ C_r unit

* ramp reset and sharing
XRESET VDDA VSS RESET RAMP VSS bootswitch
XSHARE VDDA VSS SHARE RAMP CS bootswitch
XCS CS VSS cap_cmim w=19.3u l=19.3u $ C_s unit
XCSRESET VDDA VSS SHARE_RESET CS VSS bootswitch

* precharge buffer
* With the Miller capacitor out, C_r behind the closed precharge switch is the buffer's output pole,
* and the series resistance ahead of C_r sets the zero that keeps the loop's margin. The switch's
* boosted resistance falls with a higher VDDA and with cold transistors, so XRISO keeps that zero at
* or below 2.7 MHz, by the 50k crossing, at every corner. It carries no current once C_r has settled,
* and on the RAMP side of the switch it adds little to the switch's opening step on C_r.
XBUF VDDA VSS VTH BUFOUT BUFOUT DRIVE VBP VBPC buffer
XPRE VDDA VSS PRECHARGE BUFOUT PREB bootswitch
XRISO PREB RAMP VSS rppd w=0.5u l=23u $ about 12 kOhm; 10k to 20k gave the widest margin, 40k let the crossing reach 10 MHz

* comparator
XCMP VDDA VSS RAMP VTH COMP VBP VBPC comparator

* shorted electrode
XSHORT VDDA VSS VBP SHORT short_detect

* wire load
CWRAMP RAMP VSS 20f
CWVTH VTH VSS 10f
CWVREF VREF VSS 10f
CWCS CS VSS 5f
CWBUF BUFOUT VSS 5f
CWPREB PREB VSS 2f
CWIRAMP IRAMP VSS 5f
CWVBP VBP VSS 20f
CWVBPC VBPC VSS 20f
.ends beard_afe
