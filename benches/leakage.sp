* BEARD leakage on the high-impedance nodes at 1M

.include $ROOT/spice/divider_wells.sp

* supply through the source resistance
* The transient starts from the operating point, because the divider string takes
* milliseconds to settle from a supply ramp. The ramp current is printed, so a start on
* the starved state of the cascode bias shows as a low ramp_current_pa.
VSUPPLY supply 0 {vdd}
RSUPPLY supply vdda 50
VGROUND vss 0 0

* bias, ramp current into RAMP at mid-ramp
.param rsense=1meg
XBIAS vdda vss sense iramp vbp vbpc betamult
RSENSE sense vss {rsense}
CSENSE sense vss 20p
VINSTEER iramp steer_in 0
XSTEER vdda vss steer_in steer_out vdda steer
VOUTSTEER ramp steer_out 0

* gain stage at mid code, with a meter in each wire that meets SENSE or the tap
VINP sense ota_inp 0
XOTA vdda vss ota_inp ota_inn vref foldp_ota foldn_ota vbp vbpc gain_ota
VTOP vref divider_top 0
XDIV divider_top divider_tap vss vss div2 div3 div4 div5 div6 div7 div8 div9 gain_divider
XWELLS divider_tap div2 div3 div4 div5 div6 div7 div8 div9 vss divider_wells
VINN divider_tap ota_inn 0
VFOLDP foldp_ota foldp_dac 0
VFOLDN foldn_ota foldn_dac 0
XTRIM vdda vss vss vss vss vss vss vdda foldp_dac foldn_dac vbp vbpc trim_dac

* nodes held at their conversion levels
* C_h sits at VREF, RAMP at half of it (mid-ramp), C_s after its reset.
EHOLD vth vss vref vss 1
ERAMP ramp vss vref vss 0.5
EBUFFER bufout vss vref vss 1
VSHARE cs vss 0

* hold switch open, C_h side metered
VHOLDB vth hold_b 0
XHOLD vdda vss vss vref_hold hold_b bootswitch
EHOLDA vref_hold vss vref vss 1

* buffer and comparator inputs
VBUFINP vth buffer_inp 0
XBUF vdda vss buffer_inp buffer_out buffer_out vss vbp vbpc buffer
VCMPINP ramp comparator_inp 0
VCMPINN vth comparator_inn 0
XCMP vdda vss comparator_inp comparator_inn comparator_out vbp vbpc comparator

* open switches on RAMP
VRESETA ramp reset_a 0
XRESET vdda vss vss reset_a vss bootswitch
VSHAREA ramp share_a 0
XSHARE vdda vss vss share_a cs bootswitch
VPREB ramp precharge_b 0
XPRE vdda vss vss bufout precharge_s bootswitch
XRISO precharge_s precharge_b vss rppd w=0.5u l=23u

* closed switches whose boost capacitors float, one at VREF and one at ground
VBOOSTEN boost_en vss PWL(0 0 50u 0 50.01u {vdd})
EBOOSTA boost_a vss vref vss 1
XBOOSTHIGH vdda vss boost_en boost_a boost_b bootswitch
CBOOSTB boost_b vss 2p
XBOOSTLOW vdda vss boost_en vss boost_low_b bootswitch
CBOOSTLOWB boost_low_b vss 2p

* one DAC unit with its gate off, at the folding-node voltage
EUNITD unit_drain vss foldp_ota vss 1
XUNITOFF unit_drain vss vss vss sg13_hv_nmos w=2u l=10u

* n-well junction of one divider device (kit deep-n-well diode, 5u x 6u well)
* The MOS models carry no well junction, so this diode stands in for it as an estimate.
EWELL well vss vref vss 0.9
VWELL well well_m 0
XWELL well_m vss ddnwpsub w=5u l=6u

.control
save v(sense) v(vref) v(foldp_ota) v(xboosthigh.gate) v(xboostlow.gate) v(boost_a)
+ i(vinp) i(vinn) i(vtop) i(vfoldp) i(vfoldn) i(vholdb) i(vbufinp) i(vcmpinp) i(vcmpinn)
+ i(vreseta) i(vsharea) i(vpreb) i(vinsteer) i(voutsteer) i(eunitd) i(vwell)
* At slow_cold Newton does not meet reltol 1e-4 on the divider string (0.2 pA), and a transient
* fallback would leave the string unsettled, so the starting point is solved at reltol 1e-3.
option reltol=1e-3 vntol=1e-6 gmin=1e-16 abstol=1e-13 itl1=1000
tran 1u 2m
rusage time

* read the end of the record
let last = length(time) - 1
let at_100u = 0
let index = 0
while index < length(time)
  if time[index] < 100u
    let at_100u = index
  end
  let index = index + 1
end
let sense_v = v(sense)[last]
let vref_v = v(vref)[last]
let foldp_v = v(foldp_ota)[last]
echo "sense_v = $&sense_v"
echo "vref_v = $&vref_v"
echo "foldp_v = $&foldp_v"

* currents into each high-impedance node, in pA
let divider = i(vtop)[last] * 1e12
let sense_ota = i(vinp)[last] * 1e12
let tap_ota = i(vinn)[last] * 1e12
let hold_switch = i(vholdb)[last] * 1e12
let hold_buffer = i(vbufinp)[last] * 1e12
let hold_comparator = i(vcmpinn)[last] * 1e12
let ramp_comparator = i(vcmpinp)[last] * 1e12
let ramp_reset = i(vreseta)[last] * 1e12
let ramp_share = i(vsharea)[last] * 1e12
let ramp_precharge = i(vpreb)[last] * 1e12
let ramp_source = i(vinsteer)[last] * 1e12
let steer_loss = (i(vinsteer)[last] + i(voutsteer)[last]) * 1e12
let dac_unit = i(vfoldp)[last] / 32 * 1e12
let unit_off = abs(i(eunitd)[last]) * 1e12
let well = i(vwell)[last] * 1e12
echo "divider_pa = $&divider"
echo "sense_ota_pa = $&sense_ota"
echo "tap_ota_pa = $&tap_ota"
echo "hold_switch_pa = $&hold_switch"
echo "hold_buffer_pa = $&hold_buffer"
echo "hold_comparator_pa = $&hold_comparator"
echo "ramp_current_pa = $&ramp_source"
echo "ramp_comparator_pa = $&ramp_comparator"
echo "ramp_reset_pa = $&ramp_reset"
echo "ramp_share_pa = $&ramp_share"
echo "ramp_precharge_pa = $&ramp_precharge"
echo "steer_loss_pa = $&steer_loss"
echo "dac_unit_pa = $&dac_unit"
echo "dac_unit_off_pa = $&unit_off"
echo "divider_well_pa = $&well"

* boost droop of a closed switch from 0.1 ms to 2 ms
let high_droop = (v(xboosthigh.gate)[at_100u] - v(xboosthigh.gate)[last]) / (time[last] - time[at_100u])
let low_droop = (v(xboostlow.gate)[at_100u] - v(xboostlow.gate)[last]) / (time[last] - time[at_100u])
let gate_high = v(xboosthigh.gate)[last]
let gate_low = v(xboostlow.gate)[last]
echo "boost_gate_high_v = $&gate_high"
echo "boost_droop_high_v_per_s = $&high_droop"
echo "boost_gate_low_v = $&gate_low"
echo "boost_droop_low_v_per_s = $&low_droop"
.endc
