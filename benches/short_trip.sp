* BEARD shorted-electrode detector against the sensor resistance

* front end
.include $ROOT/spice/beard_afe.sp
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp short beard_afe

* supply ramp through the source resistance
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50

* sensor with pad and cable
.param rsense=10k
RSENSE sense 0 {rsense}
CSENSE sense 0 20p

* divider clamp
* The controller holds CLEAR high for 100 us from reset and then low.
VCLEAR_WINDOW clear_window 0 DC 0 PWL(0 1 100u 1 100.002u 0)
BCLEAR clear_drive 0 V = v(vdda) * v(clear_window)
RCLEAR clear_drive clear 1k

* switches in TRACK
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
set numdgt=15

* run at low gmin
* ngspice puts its gmin across each junction of the divider's well diodes, which at the default
* 1e-12 S would draw picoamperes from the string.
option gmin=1e-16

* ramp the supply and let the bias settle
save v(sense) v(short) v(vdda) v(xafe.vbp) v(xafe.xshort.detect)
tran 0.1u 400u 0 0.5u

* print the levels at the end
meas tran short_v find v(short) at=399u
meas tran vdda_v find v(vdda) at=399u
meas tran detect_v find v(xafe.xshort.detect) at=399u
meas tran vbp_v find v(xafe.vbp) at=399u
meas tran sense_v find v(sense) at=399u
let short_ratio = short_v/vdda_v
let detect_ratio = detect_v/vdda_v
let vbp_mv = vbp_v*1e3
let sense_mv = sense_v*1e3
let current_ua = sense_v/@rsense[resistance]*1e6
print short_ratio detect_ratio vbp_mv sense_mv current_ua
rusage time
.endc
.end
