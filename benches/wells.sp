* BEARD divider n-well leakage

* front end with the divider's well diodes, and a reference copy without them
.include $ROOT/spice/beard_afe.sp
.param rsense=1meg
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp beard_afe
RSENSE sense 0 {rsense}
Xref vdda 0 sense_ref ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp_ref beard_afe
RSENSE_REF sense_ref 0 {rsense}

* well diodes of the divider
* Each string device has its own drawn n-well of 3.14 by 3.62 um, tied to its source, and each node
* carries the ten wells of the position above it. The kit's n-well to substrate diode stands for them.
XWTAP xafe.tap 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN2 xafe.xdiv.n2 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN3 xafe.xdiv.n3 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN4 xafe.xdiv.n4 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN5 xafe.xdiv.n5 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN6 xafe.xdiv.n6 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN7 xafe.xdiv.n7 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN8 xafe.xdiv.n8 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN9 xafe.xdiv.n9 0 ddnwpsub w=3.14u l=3.62u mf=10
XWTOP xafe.vref 0 ddnwpsub w=3.14u l=3.62u mf=10

* divider clamp at power-up, as in WAKE
.param clear_time=100u
VCLEAR_WINDOW clear_window 0 PWL(0 1 {clear_time} 1 {clear_time + 2n} 0)
BCLEAR clear_drive 0 V = v(vdda) * v(clear_window)
RCLEAR clear_drive clear 1k

* switches in WAKE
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
set numdgt=10

* settle both copies from a supply ramp
* An operating point at gmin 1e-20 falls back to a transient one at 70 C and at slow_cold, and the
* points that converge put the string in no real state. Both copies therefore start from the same
* ramp, and the comparison is made at the record's end, where the transient's own settling error
* is common to both and drops out of the ratio.
option method=gear gmin=1e-20 abstol=1e-18 reltol=1e-5 vntol=1e-9 chgtol=1e-19 trtol=1 itl1=1000
save v(vdda) v(sense) v(sense_ref) v(xafe.vth) v(xref.vth)
tran 1u 12m 0 10u

* print V_th/V_R with and without the wells at the end, and how fast each still moves
let gain_wells = v(xafe.vth)/v(sense)
let gain_reference = v(xref.vth)/v(sense_ref)
let last = length(gain_wells) - 1
let early = length(gain_wells) - 1
while time[early] > time[last] - 2e-3
  let early = early - 1
end
let end_time_ms = time[last]*1e3
let gain_wells_end = gain_wells[last]
let gain_reference_end = gain_reference[last]
let shift_ppm = (gain_wells_end/gain_reference_end - 1)*1e6
let shift_2ms_before_ppm = (gain_wells[early]/gain_reference[early] - 1)*1e6
let sense_mv = v(sense)[last]*1e3
let vdda_end = v(vdda)[last]
print end_time_ms gain_wells_end gain_reference_end shift_ppm shift_2ms_before_ppm sense_mv vdda_end
.endc
.end
