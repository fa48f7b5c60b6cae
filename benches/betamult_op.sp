* BEARD beta multiplier operating point at both sensor extremes

* supply ramp through the source resistance
* The point is taken at the end of a start-up transient, because a plain .op can land on
* a starved state of the cascode bias that the supply ramp never reaches.
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50
VGROUND vss 0 0

* sensor 50k, ramp current to the dump
X50K vdda vss sense50k iramp50k vbp50k vbpc50k betamult
RSENSE50K sense50k vss 50k
CSENSE50K sense50k vss 20p
VMETER50K iramp50k steer50k 0
XSTEER50K vdda vss steer50k ramp50k vss steer
XRAMP50K ramp50k vss cap_cmim w=57u l=57u
XLOAD50KA vdda vss vbp50k vbpc50k unitload
XLOAD50KB vdda vss vbp50k vbpc50k unitload
XLOAD50KC vdda vss vbp50k vbpc50k unitload

* sensor 1M
X1M vdda vss sense1m iramp1m vbp1m vbpc1m betamult
RSENSE1M sense1m vss 1meg
CSENSE1M sense1m vss 20p
VMETER1M iramp1m steer1m 0
XSTEER1M vdda vss steer1m ramp1m vss steer
XRAMP1M ramp1m vss cap_cmim w=57u l=57u
XLOAD1MA vdda vss vbp1m vbpc1m unitload
XLOAD1MB vdda vss vbp1m vbpc1m unitload
XLOAD1MC vdda vss vbp1m vbpc1m unitload

* bias load, one unit pair into an NMOS diode
.subckt unitload VDDA VSS VBP VBPC
XP source VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ bias unit
XC drain VBPC source VDDA sg13_lv_pmos w=2u l=1u $ unit cascode
XN drain drain VSS VSS sg13_lv_nmos w=2u l=2u $ stands in for the next block's input
Csource source VSS 2f
Cdrain drain VSS 2f
.ends unitload

.control
set num_threads=1
save v(sense50k) v(sense1m) v(x1m.ng) v(vbp1m) v(vbpc1m) i(vmeter50k) i(vmeter1m)
tran 200n 300u 0 400n

* take the settled point at the end
meas tran sense50k find v(sense50k) at=299u
meas tran sense1m find v(sense1m) at=299u
meas tran iramp50k find i(vmeter50k) at=299u
meas tran iramp1m find i(vmeter1m) at=299u
meas tran ng1m find v(x1m.ng) at=299u
meas tran vbp1m find v(vbp1m) at=299u
meas tran vbpc1m find v(vbpc1m) at=299u

* print the sensor voltage, current and mirror ratio
let sense_50k_mv = sense50k*1e3
let sense_1m_mv = sense1m*1e3
let current_50k_na = sense50k/50k*1e9
let current_1m_na = sense1m/1meg*1e9
let ratio_50k = iramp50k/(sense50k/50k)
let ratio_1m = iramp1m/(sense1m/1meg)
let ratio_change_pct = abs(ratio_1m/ratio_50k - 1)*100
let vds_1x_1m_mv = ng1m*1e3
let vbp_minus_vbpc_1m_mv = (vbp1m - vbpc1m)*1e3
print sense_50k_mv sense_1m_mv current_50k_na current_1m_na
print ratio_50k ratio_1m ratio_change_pct vds_1x_1m_mv vbp_minus_vbpc_1m_mv
rusage time
.endc
.end
