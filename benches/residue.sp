* BEARD precharge residue

* supplies through their source resistance
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdda 50
VDIGITAL digital 0 {vdd}
RDIGITAL digital vddd 10
CDECOUPLE vddd 0 20p
VGROUND vss 0 0

* bias and ramp current
.param rsense=1meg
XBIAS vdda vss sense iramp vbp vbpc betamult
RSENSE sense vss {rsense}
CSENSE sense vss 20p
XSTEER vdda vss iramp ramp ramp_en steer

* threshold on C_h
* V_th is an ideal gain of ten on SENSE in place of the gain stage. It reaches C_h through 100 Meg,
* which gives the node a DC path for the operating point, and over the 16 us precharge C_h floats
* as behind the open hold switch (450 us time constant).
EVREF vref vss sense vss 10
RHOLD vref vth 100meg
XCH1 vth vss cap_cmim w=19.3u l=19.3u
XCH2 vth vss cap_cmim w=19.3u l=19.3u
XCH3 vth vss cap_cmim w=19.3u l=19.3u
XCH4 vth vss cap_cmim w=19.3u l=19.3u
XCH5 vth vss cap_cmim w=19.3u l=19.3u
XCH6 vth vss cap_cmim w=19.3u l=19.3u
XCH7 vth vss cap_cmim w=19.3u l=19.3u
XCH8 vth vss cap_cmim w=19.3u l=19.3u

* ramp capacitor
XCR1 ramp vss cap_cmim w=19.3u l=19.3u
XCR2 ramp vss cap_cmim w=19.3u l=19.3u
XCR3 ramp vss cap_cmim w=19.3u l=19.3u
XCR4 ramp vss cap_cmim w=19.3u l=19.3u
XCR5 ramp vss cap_cmim w=19.3u l=19.3u
XCR6 ramp vss cap_cmim w=19.3u l=19.3u
XCR7 ramp vss cap_cmim w=19.3u l=19.3u
XCR8 ramp vss cap_cmim w=19.3u l=19.3u
XCR9 ramp vss cap_cmim w=19.3u l=19.3u

* ramp reset and sharing, open
XRESET vdda vss reset ramp vss bootswitch
XSHARE vdda vss share ramp cs bootswitch
XCS cs vss cap_cmim w=19.3u l=19.3u
XCSRESET vdda vss share_reset cs vss bootswitch

* precharge buffer and switch
XBUF vdda vss vth bufout bufout drive vbp vbpc buffer
XPRE vdda vss precharge bufout preb bootswitch
XRISO preb ramp vss rppd w=0.5u l=23u $ as in beard_afe

* comparator
XCMP vdda vss ramp vth comp vbp vbpc comparator

* wire load
CWRAMP ramp vss 20f
CWVTH vth vss 10f
CWCS cs vss 5f
CWBUF bufout vss 5f
CWPREB preb vss 2f
CWIRAMP iramp vss 5f
CWVBP vbp vss 20f
CWVBPC vbpc vss 20f

* end of pulse 1
* A conductance of 1 mS holds RAMP at V_th + V(start) while I/5 still flows onto it, and fades to
* exactly zero at the clock edge. The control block runs the precharge from 5 mV above V_th and
* again from 5 mV below.
VSTART start vss 5m
VFADE fade vss PWL(0 1 240n 1 250n 0)
BSTART vss ramp I=v(fade)*1m*(v(vth)+v(start)-v(ramp))

* switch controls through kit buffers
* Every bootstrapped switch starts open, because a closed one's boost nodes have no DC path at the
* operating point, and the C_s reset closes at 20 ns as in RAMP1. The edge at 250 ns ends RAMP1 and
* the one 64 clocks later ends PRECHARGE. The share switch stays open, so RAMP keeps what the
* precharge left on it, including the step as the precharge switch opens.
VRAMPEN ramp_en_in 0 PWL(0 {vdd} 250n {vdd} 250.5n 0)
VPRECHARGE precharge_in 0 PWL(0 0 250n 0 250.5n {vdd} 16.25u {vdd} 16.2505u 0)
VDRIVE drive_in 0 PWL(0 0 250n 0 250.5n {vdd} 16.25u {vdd} 16.2505u 0)
VSHARERESET share_reset_in 0 PWL(0 0 20n 0 20.5n {vdd})
XRAMPENBUF ramp_en ramp_en_in vddd 0 sg13g2_buf_2
XPRECHARGEBUF precharge precharge_in vddd 0 sg13g2_buf_2
XDRIVEBUF drive drive_in vddd 0 sg13g2_buf_2
XSHARERESETBUF share_reset share_reset_in vddd 0 sg13g2_buf_2
XRESETBUF reset 0 vddd 0 sg13g2_buf_2
XSHAREBUF share 0 vddd 0 sg13g2_buf_2

.control
save v(ramp) v(vth) v(sense)

* tighten the solver
* The figures are tens of microvolts on 0.4 V, and at reltol 1e-4 the step as the switch opens moved
* by 3 uV.
option reltol=1e-6 vntol=1e-8 chgtol=1e-17

* start above V_th
* The gap is read at the end of the precharge and 500 ns after the switch has opened.
tran 10n 17u 0 20n
let gap = v(ramp) - v(vth)
meas tran sense_end find v(sense) at=16.75u
meas tran vth_end find v(vth) at=16.75u
meas tran start_edge find gap at=250n
meas tran closed_end find gap at=16.25u
meas tran open_end find gap at=16.75u
let sense_mv = 1000*sense_end
let vth_v = vth_end
let start_mv = 1000*start_edge
let residue_closed_mv = 1000*closed_end
let residue_mv = 1000*open_end
print sense_mv vth_v start_mv residue_closed_mv residue_mv

* start below V_th
alter vstart dc=-5m
tran 10n 17u 0 20n
let gap = v(ramp) - v(vth)
meas tran start_edge_below find gap at=250n
meas tran closed_end_below find gap at=16.25u
meas tran open_end_below find gap at=16.75u
let start_below_mv = 1000*start_edge_below
let residue_closed_below_mv = 1000*closed_end_below
let residue_below_mv = 1000*open_end_below
print start_below_mv residue_closed_below_mv residue_below_mv
rusage time
.endc
