* BEARD boost levels of the closed bootstrapped switches, run by beard.loop before the stability deck
* Each reference cell starts open with its boost capacitor recharged, closes at 100 ns onto its own
* load (C_h for the hold switch, C_r for the precharge switch) with its switched node at the corner's
* threshold at the same sensor (vth_50k, vth_1m, from the stability deck's operating point), and the
* control block reads its gate minus that node 1 us later. Each load starts at its switched node's level,
* through 1 Meg, as C_r does at the end of RAMP1 and C_h does from the last TRACK.

* supply
VSUP vsup 0 {vdd}

* reference cells
VREFEN refen 0 PWL(0 0 100n 0 102n {vdd})
VREFA_hold_50k refa_hold_50k 0 {vth_50k}
XREF_hold_50k vsup 0 refen refa_hold_50k refb_hold_50k bootswitch
XREFC1_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC2_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC3_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC4_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC5_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC6_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC7_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
XREFC8_hold_50k refb_hold_50k 0 cap_cmim w=19.3u l=19.3u
RREFB_hold_50k refb_hold_50k refa_hold_50k 1meg
VREFA_hold_1m refa_hold_1m 0 {vth_1m}
XREF_hold_1m vsup 0 refen refa_hold_1m refb_hold_1m bootswitch
XREFC1_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC2_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC3_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC4_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC5_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC6_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC7_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
XREFC8_hold_1m refb_hold_1m 0 cap_cmim w=19.3u l=19.3u
RREFB_hold_1m refb_hold_1m refa_hold_1m 1meg
VREFA_precharge_50k refa_precharge_50k 0 {vth_50k}
XREF_precharge_50k vsup 0 refen refa_precharge_50k refb_precharge_50k bootswitch
XREFC1_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC2_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC3_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC4_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC5_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC6_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC7_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC8_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XREFC9_precharge_50k refb_precharge_50k 0 cap_cmim w=19.3u l=19.3u
RREFB_precharge_50k refb_precharge_50k refa_precharge_50k 1meg
VREFA_precharge_1m refa_precharge_1m 0 {vth_1m}
XREF_precharge_1m vsup 0 refen refa_precharge_1m refb_precharge_1m bootswitch
XREFC1_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC2_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC3_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC4_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC5_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC6_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC7_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC8_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XREFC9_precharge_1m refb_precharge_1m 0 cap_cmim w=19.3u l=19.3u
RREFB_precharge_1m refb_precharge_1m refa_precharge_1m 1meg

.control
set num_threads=1

* boost every reference cell
tran 1n 1.1u
meas tran gate_hold_50k find v(xref_hold_50k.gate) at=1.1u
meas tran node_hold_50k find v(refa_hold_50k) at=1.1u
meas tran gate_hold_1m find v(xref_hold_1m.gate) at=1.1u
meas tran node_hold_1m find v(refa_hold_1m) at=1.1u
meas tran gate_precharge_50k find v(xref_precharge_50k.gate) at=1.1u
meas tran node_precharge_50k find v(refa_precharge_50k) at=1.1u
meas tran gate_precharge_1m find v(xref_precharge_1m.gate) at=1.1u
meas tran node_precharge_1m find v(refa_precharge_1m) at=1.1u
let boost_hold_50k = gate_hold_50k - node_hold_50k
echo "boost_hold_50k_v = $&boost_hold_50k"
let boost_hold_1m = gate_hold_1m - node_hold_1m
echo "boost_hold_1m_v = $&boost_hold_1m"
let boost_precharge_50k = gate_precharge_50k - node_precharge_50k
echo "boost_precharge_50k_v = $&boost_precharge_50k"
let boost_precharge_1m = gate_precharge_1m - node_precharge_1m
echo "boost_precharge_1m_v = $&boost_precharge_1m"
rusage time
.endc
