* BEARD trim unit against its V_GS = 0 current

* front end in WAKE, settled
.include $ROOT/spice/beard_afe.sp
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp short beard_afe
VSUPPLY vdda 0 {vdd}
.param rsense=1meg
RSENSE sense 0 {rsense}
CSENSE sense 0 20p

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

* unit and its V_GS = 0 copy at the V_DS of the fixed unit on FOLDN
* The probes follow the DAC's gate and FOLDN, so the copies load nothing in the front end.
Bgate probe_gate 0 V = v(xafe.xtrim.gate)
Bdrain probe_drain 0 V = v(xafe.foldn)
VUNIT probe_drain unit_drain 0
XUNIT unit_drain probe_gate 0 0 sg13_hv_nmos w=2u l=10u
VOFF probe_drain off_drain 0
XOFF off_drain 0 0 0 sg13_hv_nmos w=2u l=10u

.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(sense)=0.036 v(xafe.vref)=0.38 v(xafe.tap)=0.038 v(xafe.vth)=0.38
.nodeset v(xafe.foldp)=0.16 v(xafe.foldn)=0.16 v(xafe.xota.mirror)=0.59 v(xafe.xota.tail)=0.63

.control
set num_threads=1
set numdgt=6

* solve at low gmin
* The copy's V_GS = 0 current is picoamperes, so gmin stays far below it.
option method=gear reltol=1e-4 gmin=1e-18 abstol=1e-18 itl1=1000
op

* print the unit, its off copy and their ratio
let unit_pa = i(vunit)*1e12
let off_pa = i(voff)*1e12
let unit_over_off = unit_pa/off_pa
let vgs_mv = v(probe_gate)*1e3
let vds_mv = v(probe_drain)*1e3
print unit_pa off_pa unit_over_off vgs_mv vds_mv
.endc
.end
