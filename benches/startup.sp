* BEARD start-up from a supply ramp at both sensor extremes

* supply ramp through the source resistance
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vdda 50
VGROUND vss 0 0

* sensor 50k
X50K vdda vss sense50k iramp50k vbp50k vbpc50k betamult
RSENSE50K sense50k vss 50k
CSENSE50K sense50k vss 20p

* ramp path 50k, current steered to the dump
XSTEER50K vdda vss iramp50k ramp50k vss steer
XRAMP50K ramp50k vss cap_cmim w=57u l=57u
XLOAD50KA vdda vss vbp50k vbpc50k unitload
XLOAD50KB vdda vss vbp50k vbpc50k unitload
XLOAD50KC vdda vss vbp50k vbpc50k unitload

* sensor 1M
X1M vdda vss sense1m iramp1m vbp1m vbpc1m betamult
RSENSE1M sense1m vss 1meg
CSENSE1M sense1m vss 20p

* ramp path 1M
XSTEER1M vdda vss iramp1m ramp1m vss steer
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
save v(sense50k) v(sense1m)
tran 100n 400u 0 200n

* write the sensor currents
let current50k = v(sense50k)/50k
let current1m = v(sense1m)/1meg
wrdata startup_50k.txt current50k v(sense50k)
wrdata startup_1m.txt current1m v(sense1m)

rusage time
.endc
.end
