* BEARD gain stage power-up settling

* front end
.include $ROOT/spice/beard_afe.sp
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp beard_afe

* supply ramp through the source resistance
* The DC value is the settled supply for the reference operating point, and the transient
* starts from the PWL's 0 V.
.param rsense=1meg
VSUPPLY supply 0 DC {vdd} PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50

* sensor with pad and cable
RSENSE sense 0 {rsense}
CSENSE sense 0 20p

* divider clamp
* The controller holds CLEAR high from reset for CLEAR_CLOCKS of 250 ns and then low. Its DC value is
* the settled state, low, for the reference operating point.
.param clear_time=100u
VCLEAR_WINDOW clear_window 0 DC 0 PWL(0 1 {clear_time} 1 {clear_time + 2n} 0)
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

* boost nodes of the closed switches
* A closed bootswitch leaves its gate with no DC path. For the operating point each gate is tied
* through 1 Tohm to 0.93 VDDA above its switched node. The ties are cut before the transient,
* because their picoamp would lift a boost gate by about 0.2 V over the record.
Bboost_hold boost_hold 0 V = v(xafe.vref) + 0.93 * v(vdda)
Rboost_hold boost_hold xafe.xhold.gate 1e12
Bboost_reset boost_reset 0 V = 0.93 * v(vdda)
Rboost_reset boost_reset xafe.xreset.gate 1e12
Bboost_csreset boost_csreset 0 V = v(xafe.cs) + 0.93 * v(vdda)
Rboost_csreset boost_csreset xafe.xcsreset.gate 1e12

* start Newton near the bias state
.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(sense)=0.036 v(xafe.vref)=0.38 v(xafe.tap)=0.038 v(xafe.vth)=0.38
.nodeset v(xafe.foldp)=0.16 v(xafe.foldn)=0.16 v(xafe.xota.mirror)=0.59 v(xafe.xota.tail)=0.63
.nodeset v(xafe.xdiv.n2)=0.074 v(xafe.xdiv.n3)=0.111 v(xafe.xdiv.n4)=0.148 v(xafe.xdiv.n5)=0.185 v(xafe.xdiv.n6)=0.222 v(xafe.xdiv.n7)=0.259 v(xafe.xdiv.n8)=0.296 v(xafe.xdiv.n9)=0.333

.control
set num_threads=1
set numdgt=12

* solve the settled state
* The string carries picoamperes cold, and at abstol 1e-13 it freezes, so both analyses run at 1e-16.
* At that abstol Newton meets no reltol under 1e-2 at slow_cold and 1M (3e-3 fell back to a
* transient one), so the solve runs at 1e-2. The record's last 5 ms show how close it lands.
option method=gear reltol=1e-2 vntol=1e-6 gmin=1e-14 abstol=1e-16 itl1=1000
op
let settled_vref = v(xafe.vref)
let settled_vth = v(xafe.vth)
let settled_sense = v(sense)
let settled_tap = v(xafe.tap)
print settled_vref settled_vth settled_sense settled_tap > settled.txt

* cut the boost ties
alter rboost_hold = 1e30
alter rboost_reset = 1e30
alter rboost_csreset = 1e30

* ramp the supply
* The string's nodes must hold their charge to a few attocoulombs, which reltol 1e-4 does not
* keep over the record: V_th wandered by 0.3 mV at slow_cold with the tap settled. With trtol 7 it
* still wandered by 0.24 mV at slow_cold and 50k, so the step follows the truncation error more closely.
option reltol=1e-5 vntol=1e-9 chgtol=1e-19 trtol=1
save v(vdda) v(sense) v(xafe.vref) v(xafe.vth) v(xafe.tap) v(clear)
tran 1u 25m 0 10u
wrdata record.txt v(vdda) v(sense) v(xafe.vref) v(xafe.vth) v(xafe.tap) v(clear)
rusage time
.endc
.end
