* BEARD gain loop of the drawn core, Tian probe

* bias block
.include $ROOT/spice/betamult.sp
.include $ROOT/spice/divider_wells.sp

* supply
VSUP vsup 0 {vdd}
VLOW low 0 0

* The hold switch is the bootswitch's own sg13_hv_nmos, its gate held at VREF plus the boost that
* the switch's 100 fF capacitor gives (0.93 of VDDA), with C_h behind it. The bootswitch block itself
* leaves its boost nodes with no DC path, and the 1 Tohm rshunt it would need loads the divider.

* gain loop, 50k
RSUP_50k vsup vdda_50k 50
XBIAS_50k vdda_50k 0 sense_50k iramp_50k vbp_50k vbpc_50k betamult
RSENSE_50k sense_50k 0 50k
CSENSE_50k sense_50k 0 20p
VIRAMP_50k iramp_50k 0 0.2
XOTA_50k vdda_50k 0 sense_50k probe_gain_50k vref_50k foldp_50k foldn_50k vbp_50k vbpc_50k gain_ota
XDIV_50k vref_50k tap_50k 0 0 div2_50k div3_50k div4_50k div5_50k div6_50k div7_50k div8_50k div9_50k gain_divider
XWELLS_50k tap_50k div2_50k div3_50k div4_50k div5_50k div6_50k div7_50k div8_50k div9_50k 0 divider_wells
XTRIM_50k vdda_50k 0 low low low low low vdda_50k foldp_50k foldn_50k vbp_50k vbpc_50k trim_dac
XHOLD_50k vref_50k hold_gate_50k vth_50k 0 sg13_hv_nmos w=1u l=0.45u
BHOLD_50k hold_gate_50k 0 V = v(vref_50k) + 0.93 * v(vdda_50k)
XCH1_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH2_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH3_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH4_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH5_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH6_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH7_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
XCH8_50k vth_50k 0 cap_cmim w=19.3u l=19.3u
CWIRE_50k vref_50k 0 10f
VTIAN_gain_50k probe_gain_50k tap_50k DC 0 AC 1
ITIAN_gain_50k 0 probe_gain_50k DC 0 AC 0

* gain loop, 1m
RSUP_1m vsup vdda_1m 50
XBIAS_1m vdda_1m 0 sense_1m iramp_1m vbp_1m vbpc_1m betamult
RSENSE_1m sense_1m 0 1meg
CSENSE_1m sense_1m 0 20p
VIRAMP_1m iramp_1m 0 0.2
XOTA_1m vdda_1m 0 sense_1m probe_gain_1m vref_1m foldp_1m foldn_1m vbp_1m vbpc_1m gain_ota
XDIV_1m vref_1m tap_1m 0 0 div2_1m div3_1m div4_1m div5_1m div6_1m div7_1m div8_1m div9_1m gain_divider
XWELLS_1m tap_1m div2_1m div3_1m div4_1m div5_1m div6_1m div7_1m div8_1m div9_1m 0 divider_wells
XTRIM_1m vdda_1m 0 low low low low low vdda_1m foldp_1m foldn_1m vbp_1m vbpc_1m trim_dac
XHOLD_1m vref_1m hold_gate_1m vth_1m 0 sg13_hv_nmos w=1u l=0.45u
BHOLD_1m hold_gate_1m 0 V = v(vref_1m) + 0.93 * v(vdda_1m)
XCH1_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH2_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH3_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH4_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH5_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH6_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH7_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
XCH8_1m vth_1m 0 cap_cmim w=19.3u l=19.3u
CWIRE_1m vref_1m 0 10f
VTIAN_gain_1m probe_gain_1m tap_1m DC 0 AC 1
ITIAN_gain_1m 0 probe_gain_1m DC 0 AC 0
* operating point aids
* The divider carries picoamperes at 0 C, which the default abstol swamps, and ngspice puts its gmin
* across each junction of the well diodes.
.option gmin=1e-16 abstol=1e-14 itl1=500
.nodeset v(sense_50k)=0.036 v(vref_50k)=0.36 v(tap_50k)=0.036 v(vth_50k)=0.36 v(vbp_50k)=0.68 v(vbpc_50k)=0.36
.nodeset v(foldp_50k)=0.16 v(foldn_50k)=0.16 v(xota_50k.mirror)=0.59 v(xota_50k.tail)=0.63
.nodeset v(xdiv_50k.n2)=0.072 v(xdiv_50k.n3)=0.108 v(xdiv_50k.n4)=0.144 v(xdiv_50k.n5)=0.180 v(xdiv_50k.n6)=0.216 v(xdiv_50k.n7)=0.252 v(xdiv_50k.n8)=0.288 v(xdiv_50k.n9)=0.324
.nodeset v(sense_1m)=0.036 v(vref_1m)=0.36 v(tap_1m)=0.036 v(vth_1m)=0.36 v(vbp_1m)=0.68 v(vbpc_1m)=0.36
.nodeset v(foldp_1m)=0.16 v(foldn_1m)=0.16 v(xota_1m.mirror)=0.59 v(xota_1m.tail)=0.63
.nodeset v(xdiv_1m.n2)=0.072 v(xdiv_1m.n3)=0.108 v(xdiv_1m.n4)=0.144 v(xdiv_1m.n5)=0.180 v(xdiv_1m.n6)=0.216 v(xdiv_1m.n7)=0.252 v(xdiv_1m.n8)=0.288 v(xdiv_1m.n9)=0.324

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the operating point
* At slow_cold Newton never meets reltol 1e-4 on the divider string, which carries about 0.2 pA,
* and the transient fallback leaves the string unsettled. The post fails any run that falls back.
option reltol=1e-3 vntol=1e-6 gmin=1e-16 abstol=1e-13 itl1=1000
op
let sense_50k_mv = 1000*v(sense_50k)
let sense_1m_mv = 1000*v(sense_1m)
let gain_50k = v(vref_50k)/v(sense_50k)
let gain_1m = v(vref_1m)/v(sense_1m)
print sense_50k_mv sense_1m_mv gain_50k gain_1m

* inject voltage
ac dec 20 0.01 1g
wrdata tian_voltage.txt v(probe_gain_50k) i(vtian_gain_50k) v(probe_gain_1m) i(vtian_gain_1m)

* swap to current injection
alter @vtian_gain_50k[acmag]=0
alter @itian_gain_50k[acmag]=1
alter @vtian_gain_1m[acmag]=0
alter @itian_gain_1m[acmag]=1

* inject current
ac dec 20 0.01 1g
wrdata tian_current.txt v(probe_gain_50k) i(vtian_gain_50k) v(probe_gain_1m) i(vtian_gain_1m)
rusage time
.endc
.end
