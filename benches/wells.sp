* BEARD divider n-well leakage

* front end with the divider's well diodes, and a reference copy without them
.include $ROOT/spice/beard_afe.sp
.param rsense=1meg
VSUPPLY vdda 0 {vdd}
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

* switches in WAKE with CLEAR low
Rclear clear 0 1k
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
Bboost_hold boost_hold 0 V = v(xafe.vref) + 0.93 * v(vdda)
Rboost_hold boost_hold xafe.xhold.gate 1e12
Bboost_reset boost_reset 0 V = 0.93 * v(vdda)
Rboost_reset boost_reset xafe.xreset.gate 1e12
Bboost_csreset boost_csreset 0 V = v(xafe.cs) + 0.93 * v(vdda)
Rboost_csreset boost_csreset xafe.xcsreset.gate 1e12
Bboost_hold_ref boost_hold_ref 0 V = v(xref.vref) + 0.93 * v(vdda)
Rboost_hold_ref boost_hold_ref xref.xhold.gate 1e12
Bboost_reset_ref boost_reset_ref 0 V = 0.93 * v(vdda)
Rboost_reset_ref boost_reset_ref xref.xreset.gate 1e12
Bboost_csreset_ref boost_csreset_ref 0 V = v(xref.cs) + 0.93 * v(vdda)
Rboost_csreset_ref boost_csreset_ref xref.xcsreset.gate 1e12

.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(sense)=0.036 v(xafe.vref)=0.38 v(xafe.tap)=0.038 v(xafe.vth)=0.38
.nodeset v(xafe.foldp)=0.16 v(xafe.foldn)=0.16 v(xafe.xota.mirror)=0.59 v(xafe.xota.tail)=0.63
.nodeset v(xref.vbp)=0.68 v(xref.vbpc)=0.36 v(sense_ref)=0.036 v(xref.vref)=0.38 v(xref.tap)=0.038 v(xref.vth)=0.38
.nodeset v(xref.foldp)=0.16 v(xref.foldn)=0.16 v(xref.xota.mirror)=0.59 v(xref.xota.tail)=0.63

.control
set num_threads=1
set numdgt=8

* solve at a gmin far below the wells' femtoamperes
option method=gear reltol=1e-5 gmin=1e-20 abstol=1e-18 itl1=1000
op

* print V_th/V_R with and without the wells, and the wells' current
let gain_wells = v(xafe.vth)/v(sense)
let gain_reference = v(xref.vth)/v(sense_ref)
let shift_ppm = (gain_wells/gain_reference - 1)*1e6
let sense_mv = v(sense)*1e3
print gain_wells gain_reference shift_ppm sense_mv
.endc
.end
