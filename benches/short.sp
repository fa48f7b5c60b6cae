* BEARD front end in TRACK with a shorted electrode, then the short released

* front end
.include $ROOT/spice/beard_afe.sp
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp short beard_afe

* supply ramp through the source resistance
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50

* sensor with pad and cable
.param rsense=50k rshort=1e15
RSENSE sense 0 {rsense}
CSENSE sense 0 20p

* electrode short
* The short is a test fixture outside the converter, so an ngspice switch models it: about
* 1 ohm closed in series with rshort, 1e13 ohm open, and a smooth change over the 1 us edges
* of its control at 0.4 ms and 1 ms. With rshort at 1e15 ohm there is no short, which gives
* the reference.
.model contact sw vt=0.6 vh=-0.5 ron=1 roff=1e13
VSHORT shortcontrol 0 PWL(0 0 0.4m 0 0.401m 1.2 1m 1.2 1.001m 0)
SSHORT sense shorted shortcontrol 0 contact
RSHORT shorted 0 {rshort}

* divider clamp
* The controller holds CLEAR high for 100 us from reset and then low.
VCLEAR_WINDOW clear_window 0 DC 0 PWL(0 1 100u 1 100.002u 0)
BCLEAR clear_drive 0 V = v(vdda) * v(clear_window)
RCLEAR clear_drive clear 1k

* switches in TRACK
* The hold, ramp reset and C_s reset switches are closed and the ramp current goes to the dump.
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

* ramp the supply, short the electrode from 0.4 ms to 1 ms
* The step is held to 0.5 us, because with a 2 us step the run at slow_cold and 1 kOhm stopped
* on NG with a timestep too small during the supply ramp.
save v(sense) v(xafe.vth) v(xafe.vbp) v(shortcontrol) i(vsupply) v(short) v(vdda)
tran 0.1u 1.4m 0 0.5u
let supply = -i(vsupply)
let current = v(sense)/@rsense[resistance]
wrdata short.txt supply current v(sense) v(xafe.vth) v(xafe.vbp) v(shortcontrol) v(short) v(vdda)
rusage time
.endc
.end
