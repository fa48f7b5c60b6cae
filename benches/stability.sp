* BEARD loop stability, Tian probe
* beard.loop runs this deck twice. The first run stops after the operating point, with every closed
* gate 0.93 VDDA above its node, and gives the corner's threshold at each sensor (vth_50k, vth_1m).
* benches/boost.sp then boosts the switch at that level, and the second run takes the thresholds and
* each closed switch's boost level (boost_hold_50k and so on) as parameters and probes every loop.

.include $ROOT/spice/divider_wells.sp

* supply
VSUP vsup 0 {vdd}
VLOW low 0 0

* gain loop, 50k
RSUP_gain_50k vsup vdda_gain_50k 50
XBIAS_gain_50k vdda_gain_50k 0 sense_gain_50k iramp_gain_50k vbp_gain_50k vbpc_gain_50k betamult
RSENSE_gain_50k sense_gain_50k 0 50k
CSENSE_gain_50k sense_gain_50k 0 20p
VIRAMP_gain_50k iramp_gain_50k 0 0.2
XOTA_gain_50k vdda_gain_50k 0 sense_gain_50k probe_gain_50k vref_gain_50k foldp_gain_50k foldn_gain_50k vbp_gain_50k vbpc_gain_50k gain_ota
XDIV_gain_50k vref_gain_50k tap_gain_50k 0 0 div2_gain_50k div3_gain_50k div4_gain_50k div5_gain_50k div6_gain_50k div7_gain_50k div8_gain_50k div9_gain_50k gain_divider
XWELLS_gain_50k tap_gain_50k div2_gain_50k div3_gain_50k div4_gain_50k div5_gain_50k div6_gain_50k div7_gain_50k div8_gain_50k div9_gain_50k 0 divider_wells
XTRIM_gain_50k vdda_gain_50k 0 low low low low low vdda_gain_50k foldp_gain_50k foldn_gain_50k vbp_gain_50k vbpc_gain_50k trim_dac
XHOLD_gain_50k vdda_gain_50k 0 vdda_gain_50k vref_gain_50k vth_gain_50k bootswitch
XCH1_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH2_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH3_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH4_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH5_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH6_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH7_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
XCH8_gain_50k vth_gain_50k 0 cap_cmim w=19.3u l=19.3u
CWIRE_gain_50k vref_gain_50k 0 10f
VTIAN_gain_50k probe_gain_50k tap_gain_50k DC 0 AC 1
ITIAN_gain_50k 0 probe_gain_50k DC 0 AC 0

* gain loop, 1M
RSUP_gain_1m vsup vdda_gain_1m 50
XBIAS_gain_1m vdda_gain_1m 0 sense_gain_1m iramp_gain_1m vbp_gain_1m vbpc_gain_1m betamult
RSENSE_gain_1m sense_gain_1m 0 1meg
CSENSE_gain_1m sense_gain_1m 0 20p
VIRAMP_gain_1m iramp_gain_1m 0 0.2
XOTA_gain_1m vdda_gain_1m 0 sense_gain_1m probe_gain_1m vref_gain_1m foldp_gain_1m foldn_gain_1m vbp_gain_1m vbpc_gain_1m gain_ota
XDIV_gain_1m vref_gain_1m tap_gain_1m 0 0 div2_gain_1m div3_gain_1m div4_gain_1m div5_gain_1m div6_gain_1m div7_gain_1m div8_gain_1m div9_gain_1m gain_divider
XWELLS_gain_1m tap_gain_1m div2_gain_1m div3_gain_1m div4_gain_1m div5_gain_1m div6_gain_1m div7_gain_1m div8_gain_1m div9_gain_1m 0 divider_wells
XTRIM_gain_1m vdda_gain_1m 0 low low low low low vdda_gain_1m foldp_gain_1m foldn_gain_1m vbp_gain_1m vbpc_gain_1m trim_dac
XHOLD_gain_1m vdda_gain_1m 0 vdda_gain_1m vref_gain_1m vth_gain_1m bootswitch
XCH1_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH2_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH3_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH4_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH5_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH6_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH7_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
XCH8_gain_1m vth_gain_1m 0 cap_cmim w=19.3u l=19.3u
CWIRE_gain_1m vref_gain_1m 0 10f
VTIAN_gain_1m probe_gain_1m tap_gain_1m DC 0 AC 1
ITIAN_gain_1m 0 probe_gain_1m DC 0 AC 0

* buffer idle, 50k
* V_th comes from a bench source through 1 Meg onto C_h, which leaves C_h alone at the loop's frequencies.
* The source sits at the corner's threshold at the same sensor.
RSUP_buffer_idle_50k vsup vdda_buffer_idle_50k 50
XBIAS_buffer_idle_50k vdda_buffer_idle_50k 0 sense_buffer_idle_50k iramp_buffer_idle_50k vbp_buffer_idle_50k vbpc_buffer_idle_50k betamult
RSENSE_buffer_idle_50k sense_buffer_idle_50k 0 50k
CSENSE_buffer_idle_50k sense_buffer_idle_50k 0 20p
VIRAMP_buffer_idle_50k iramp_buffer_idle_50k 0 0.2
VTH_buffer_idle_50k vth_source_buffer_idle_50k 0 {vth_50k}
RTH_buffer_idle_50k vth_source_buffer_idle_50k vth_buffer_idle_50k 1meg
XCH1_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH2_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH3_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH4_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH5_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH6_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH7_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCH8_buffer_idle_50k vth_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XBUF_buffer_idle_50k vdda_buffer_idle_50k 0 vth_buffer_idle_50k probe_buffer_idle_50k out_buffer_idle_50k low vbp_buffer_idle_50k vbpc_buffer_idle_50k buffer
XPRE_buffer_idle_50k vdda_buffer_idle_50k 0 low out_buffer_idle_50k preb_buffer_idle_50k bootswitch
XRISO_buffer_idle_50k preb_buffer_idle_50k ramp_buffer_idle_50k 0 rppd w=0.5u l=23u
CWPREB_buffer_idle_50k preb_buffer_idle_50k 0 2f
XCR1_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR2_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR3_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR4_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR5_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR6_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR7_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR8_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
XCR9_buffer_idle_50k ramp_buffer_idle_50k 0 cap_cmim w=19.3u l=19.3u
CWIRE_buffer_idle_50k out_buffer_idle_50k 0 10f
VTIAN_buffer_idle_50k probe_buffer_idle_50k out_buffer_idle_50k DC 0 AC 1
ITIAN_buffer_idle_50k 0 probe_buffer_idle_50k DC 0 AC 0

* buffer idle, 1M
RSUP_buffer_idle_1m vsup vdda_buffer_idle_1m 50
XBIAS_buffer_idle_1m vdda_buffer_idle_1m 0 sense_buffer_idle_1m iramp_buffer_idle_1m vbp_buffer_idle_1m vbpc_buffer_idle_1m betamult
RSENSE_buffer_idle_1m sense_buffer_idle_1m 0 1meg
CSENSE_buffer_idle_1m sense_buffer_idle_1m 0 20p
VIRAMP_buffer_idle_1m iramp_buffer_idle_1m 0 0.2
VTH_buffer_idle_1m vth_source_buffer_idle_1m 0 {vth_1m}
RTH_buffer_idle_1m vth_source_buffer_idle_1m vth_buffer_idle_1m 1meg
XCH1_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH2_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH3_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH4_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH5_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH6_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH7_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCH8_buffer_idle_1m vth_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XBUF_buffer_idle_1m vdda_buffer_idle_1m 0 vth_buffer_idle_1m probe_buffer_idle_1m out_buffer_idle_1m low vbp_buffer_idle_1m vbpc_buffer_idle_1m buffer
XPRE_buffer_idle_1m vdda_buffer_idle_1m 0 low out_buffer_idle_1m preb_buffer_idle_1m bootswitch
XRISO_buffer_idle_1m preb_buffer_idle_1m ramp_buffer_idle_1m 0 rppd w=0.5u l=23u
CWPREB_buffer_idle_1m preb_buffer_idle_1m 0 2f
XCR1_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR2_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR3_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR4_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR5_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR6_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR7_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR8_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
XCR9_buffer_idle_1m ramp_buffer_idle_1m 0 cap_cmim w=19.3u l=19.3u
CWIRE_buffer_idle_1m out_buffer_idle_1m 0 10f
VTIAN_buffer_idle_1m probe_buffer_idle_1m out_buffer_idle_1m DC 0 AC 1
ITIAN_buffer_idle_1m 0 probe_buffer_idle_1m DC 0 AC 0

* buffer driving C_r, 50k
* The steer takes the ramp current from the beta multiplier and dumps it, its RAMP switch open, the
* comparator's input sits on RAMP and V_th, the short detector on VBP, and XRISO between the precharge
* switch and RAMP, as in beard_afe.
RSUP_buffer_precharge_50k vsup vdda_buffer_precharge_50k 50
XBIAS_buffer_precharge_50k vdda_buffer_precharge_50k 0 sense_buffer_precharge_50k iramp_buffer_precharge_50k vbp_buffer_precharge_50k vbpc_buffer_precharge_50k betamult
RSENSE_buffer_precharge_50k sense_buffer_precharge_50k 0 50k
CSENSE_buffer_precharge_50k sense_buffer_precharge_50k 0 20p
XSTEER_buffer_precharge_50k vdda_buffer_precharge_50k 0 iramp_buffer_precharge_50k ramp_buffer_precharge_50k 0 steer
XSHORT_buffer_precharge_50k vdda_buffer_precharge_50k 0 vbp_buffer_precharge_50k short_buffer_precharge_50k short_detect
VTH_buffer_precharge_50k vth_source_buffer_precharge_50k 0 {vth_50k}
RTH_buffer_precharge_50k vth_source_buffer_precharge_50k vth_buffer_precharge_50k 1meg
XCH1_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH2_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH3_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH4_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH5_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH6_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH7_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCH8_buffer_precharge_50k vth_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XBUF_buffer_precharge_50k vdda_buffer_precharge_50k 0 vth_buffer_precharge_50k probe_buffer_precharge_50k out_buffer_precharge_50k vdda_buffer_precharge_50k vbp_buffer_precharge_50k vbpc_buffer_precharge_50k buffer
XPRE_buffer_precharge_50k vdda_buffer_precharge_50k 0 vdda_buffer_precharge_50k out_buffer_precharge_50k preb_buffer_precharge_50k bootswitch
XRISO_buffer_precharge_50k preb_buffer_precharge_50k ramp_buffer_precharge_50k 0 rppd w=0.5u l=23u
CWPREB_buffer_precharge_50k preb_buffer_precharge_50k 0 2f
XCMP_buffer_precharge_50k vdda_buffer_precharge_50k 0 ramp_buffer_precharge_50k vth_buffer_precharge_50k comp_buffer_precharge_50k vbp_buffer_precharge_50k vbpc_buffer_precharge_50k comparator
CWRAMP_buffer_precharge_50k ramp_buffer_precharge_50k 0 20f
XCR1_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR2_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR3_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR4_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR5_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR6_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR7_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR8_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
XCR9_buffer_precharge_50k ramp_buffer_precharge_50k 0 cap_cmim w=19.3u l=19.3u
CWIRE_buffer_precharge_50k out_buffer_precharge_50k 0 10f
VTIAN_buffer_precharge_50k probe_buffer_precharge_50k out_buffer_precharge_50k DC 0 AC 1
ITIAN_buffer_precharge_50k 0 probe_buffer_precharge_50k DC 0 AC 0

* buffer driving C_r, 1M
* The steer takes the ramp current from the beta multiplier and dumps it, its RAMP switch open, the
* comparator's input sits on RAMP and V_th, the short detector on VBP, and XRISO between the precharge
* switch and RAMP, as in beard_afe.
RSUP_buffer_precharge_1m vsup vdda_buffer_precharge_1m 50
XBIAS_buffer_precharge_1m vdda_buffer_precharge_1m 0 sense_buffer_precharge_1m iramp_buffer_precharge_1m vbp_buffer_precharge_1m vbpc_buffer_precharge_1m betamult
RSENSE_buffer_precharge_1m sense_buffer_precharge_1m 0 1meg
CSENSE_buffer_precharge_1m sense_buffer_precharge_1m 0 20p
XSTEER_buffer_precharge_1m vdda_buffer_precharge_1m 0 iramp_buffer_precharge_1m ramp_buffer_precharge_1m 0 steer
XSHORT_buffer_precharge_1m vdda_buffer_precharge_1m 0 vbp_buffer_precharge_1m short_buffer_precharge_1m short_detect
VTH_buffer_precharge_1m vth_source_buffer_precharge_1m 0 {vth_1m}
RTH_buffer_precharge_1m vth_source_buffer_precharge_1m vth_buffer_precharge_1m 1meg
XCH1_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH2_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH3_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH4_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH5_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH6_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH7_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCH8_buffer_precharge_1m vth_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XBUF_buffer_precharge_1m vdda_buffer_precharge_1m 0 vth_buffer_precharge_1m probe_buffer_precharge_1m out_buffer_precharge_1m vdda_buffer_precharge_1m vbp_buffer_precharge_1m vbpc_buffer_precharge_1m buffer
XPRE_buffer_precharge_1m vdda_buffer_precharge_1m 0 vdda_buffer_precharge_1m out_buffer_precharge_1m preb_buffer_precharge_1m bootswitch
XRISO_buffer_precharge_1m preb_buffer_precharge_1m ramp_buffer_precharge_1m 0 rppd w=0.5u l=23u
CWPREB_buffer_precharge_1m preb_buffer_precharge_1m 0 2f
XCMP_buffer_precharge_1m vdda_buffer_precharge_1m 0 ramp_buffer_precharge_1m vth_buffer_precharge_1m comp_buffer_precharge_1m vbp_buffer_precharge_1m vbpc_buffer_precharge_1m comparator
CWRAMP_buffer_precharge_1m ramp_buffer_precharge_1m 0 20f
XCR1_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR2_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR3_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR4_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR5_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR6_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR7_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR8_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
XCR9_buffer_precharge_1m ramp_buffer_precharge_1m 0 cap_cmim w=19.3u l=19.3u
CWIRE_buffer_precharge_1m out_buffer_precharge_1m 0 10f
VTIAN_buffer_precharge_1m probe_buffer_precharge_1m out_buffer_precharge_1m DC 0 AC 1
ITIAN_buffer_precharge_1m 0 probe_buffer_precharge_1m DC 0 AC 0

* beta multiplier, 50k
* Break the positive loop between the 1x diode's drain and the pair's gates.
RSUP_betamult_50k vsup vdda_betamult_50k 50
XBIAS_betamult_50k vdda_betamult_50k 0 sense_betamult_50k iramp_betamult_50k vbp_betamult_50k vbpc_betamult_50k ngd_betamult_50k probe_betamult_50k betamult_core
RSENSE_betamult_50k sense_betamult_50k 0 50k
CSENSE_betamult_50k sense_betamult_50k 0 20p
VIRAMP_betamult_50k iramp_betamult_50k 0 0.2
VTIAN_betamult_50k probe_betamult_50k ngd_betamult_50k DC 0 AC 1
ITIAN_betamult_50k 0 probe_betamult_50k DC 0 AC 0

* beta multiplier, 1M
RSUP_betamult_1m vsup vdda_betamult_1m 50
XBIAS_betamult_1m vdda_betamult_1m 0 sense_betamult_1m iramp_betamult_1m vbp_betamult_1m vbpc_betamult_1m ngd_betamult_1m probe_betamult_1m betamult_core
RSENSE_betamult_1m sense_betamult_1m 0 1meg
CSENSE_betamult_1m sense_betamult_1m 0 20p
VIRAMP_betamult_1m iramp_betamult_1m 0 0.2
VTIAN_betamult_1m probe_betamult_1m ngd_betamult_1m DC 0 AC 1
ITIAN_betamult_1m 0 probe_betamult_1m DC 0 AC 0

* boost nodes of the closed switches
* A closed bootswitch leaves its gate and boost capacitor top with no DC path. A source holds each
* closed gate above its switched node at the level that benches/boost.sp, a transient of the cell onto
* the same load, gives once boosted. A tie through 1 Tohm would let the gate leak down at 70 C and read
* the switch too resistive.
VBOOST_gain_50k xhold_gain_50k.gate vref_gain_50k {boost_hold_50k}
VBOOST_gain_1m xhold_gain_1m.gate vref_gain_1m {boost_hold_1m}
VBOOST_buffer_precharge_50k xpre_buffer_precharge_50k.gate out_buffer_precharge_50k {boost_precharge_50k}
VBOOST_buffer_precharge_1m xpre_buffer_precharge_1m.gate out_buffer_precharge_1m {boost_precharge_1m}

* nodes behind open switches
* The idle buffer's RAMP sits behind the open precharge switch, and in drive mode the Miller
* capacitor's plate sits behind the open Miller switch. Each gets 1 Tohm to ground.
RRAMP_buffer_idle_50k ramp_buffer_idle_50k 0 1e12
RRAMP_buffer_idle_1m ramp_buffer_idle_1m 0 1e12
RMILLER_buffer_precharge_50k xbuf_buffer_precharge_50k.miller 0 1e12
RMILLER_buffer_precharge_1m xbuf_buffer_precharge_1m.miller 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the operating point
* At slow_cold Newton never meets reltol 1e-4 on the divider string, and the transient operating
* point that ngspice falls back to leaves the string unsettled, so Newton stops at looser tolerances.
* The post fails if any operating point of this run falls back.
option reltol=1e-3 vntol=1e-6 gmin=1e-16 abstol=1e-13 itl1=1000
op

* print it
let sense_50k_mv = 1000*v(sense_gain_50k)
let sense_1m_mv = 1000*v(sense_gain_1m)
let vref_50k_v = v(vref_gain_50k)
let vref_1m_v = v(vref_gain_1m)
let buffer_idle_offset_50k_mv = 1000*(v(out_buffer_idle_50k)-v(vth_buffer_idle_50k))
let buffer_drive_offset_50k_mv = 1000*(v(out_buffer_precharge_50k)-v(vth_buffer_precharge_50k))
let vth_50k_v = v(vth_gain_50k)
let vth_1m_v = v(vth_gain_1m)
print sense_50k_mv sense_1m_mv vref_50k_v vref_1m_v vth_50k_v vth_1m_v buffer_idle_offset_50k_mv buffer_drive_offset_50k_mv

* probe runs

* inject voltage
ac dec 20 0.01 1g
wrdata tian_voltage.txt v(probe_gain_50k) i(vtian_gain_50k) v(probe_gain_1m) i(vtian_gain_1m) v(probe_buffer_idle_50k) i(vtian_buffer_idle_50k) v(probe_buffer_idle_1m) i(vtian_buffer_idle_1m) v(probe_buffer_precharge_50k) i(vtian_buffer_precharge_50k) v(probe_buffer_precharge_1m) i(vtian_buffer_precharge_1m) v(probe_betamult_50k) i(vtian_betamult_50k) v(probe_betamult_1m) i(vtian_betamult_1m)

* swap to current injection
alter @vtian_gain_50k[acmag]=0
alter @itian_gain_50k[acmag]=1
alter @vtian_gain_1m[acmag]=0
alter @itian_gain_1m[acmag]=1
alter @vtian_buffer_idle_50k[acmag]=0
alter @itian_buffer_idle_50k[acmag]=1
alter @vtian_buffer_idle_1m[acmag]=0
alter @itian_buffer_idle_1m[acmag]=1
alter @vtian_buffer_precharge_50k[acmag]=0
alter @itian_buffer_precharge_50k[acmag]=1
alter @vtian_buffer_precharge_1m[acmag]=0
alter @itian_buffer_precharge_1m[acmag]=1
alter @vtian_betamult_50k[acmag]=0
alter @itian_betamult_50k[acmag]=1
alter @vtian_betamult_1m[acmag]=0
alter @itian_betamult_1m[acmag]=1

* inject current
ac dec 20 0.01 1g
wrdata tian_current.txt v(probe_gain_50k) i(vtian_gain_50k) v(probe_gain_1m) i(vtian_gain_1m) v(probe_buffer_idle_50k) i(vtian_buffer_idle_50k) v(probe_buffer_idle_1m) i(vtian_buffer_idle_1m) v(probe_buffer_precharge_50k) i(vtian_buffer_precharge_50k) v(probe_buffer_precharge_1m) i(vtian_buffer_precharge_1m) v(probe_betamult_50k) i(vtian_betamult_50k) v(probe_betamult_1m) i(vtian_betamult_1m)
rusage time
.endc
.end
