* BEARD gain stage power-up settling

* front end
.include $ROOT/spice/beard_afe.sp
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp short beard_afe

* supply ramp through the source resistance
.param rsense=1meg
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50

* sensor with pad and cable
RSENSE sense 0 {rsense}
CSENSE sense 0 20p

* divider clamp
* The controller holds CLEAR high from reset for CLEAR_CLOCKS of 250 ns and then low.
.param clear_time=100u
VCLEAR_WINDOW clear_window 0 PWL(0 1 {clear_time} 1 {clear_time + 2n} 0)
BCLEAR clear_drive 0 V = v(vdda) * v(clear_window)
RCLEAR clear_drive clear 1k

* switches in WAKE
* The controller holds WAKE from reset, so the hold, ramp reset and C_s reset switches are closed
* as the supply rises and the others stay open.
Rhold vdda hold 1k
Rresetsw vdda resetsw 1k
Rsharereset vdda sharereset 1k
Rramp_en ramp_en 0 1k
Rshare share 0 1k
Rprecharge precharge 0 1k
Rdrive drive 0 1k

* trim pins at code 32
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 vdda t5 1k

.control
set num_threads=1
set numdgt=12

* take the settled state from the record's end
* An operating point at abstol 1e-16 converges at slow_cold only to a few millivolts, so the reference
* is the transient's own final state. The analysis judges the slope over the record's last fifth and
* counts a record that still drifts as unsettled.
option method=gear gmin=1e-16 abstol=1e-16 itl1=1000

* ramp the supply
* The string's nodes must hold their charge to a few attocoulombs, which reltol 1e-4 does not
* keep over the record: V_th wandered by 0.3 mV at slow_cold with the tap settled. With trtol 7 it
* still wandered by 0.24 mV at slow_cold and 50k, so the step follows the truncation error more closely.
option reltol=1e-5 vntol=1e-9 chgtol=1e-19 trtol=1
save v(vdda) v(sense) v(xafe.vref) v(xafe.vth) v(xafe.tap) v(clear)
tran 1u 120m 0 10u
wrdata record.txt v(vdda) v(sense) v(xafe.vref) v(xafe.vth) v(xafe.tap) v(clear)
rusage time
.endc
.end
