* BEARD comparator
.subckt comparator VDDA VSS INP INN OUT VBP VBPC

* tail, one unit
XMT1 tail_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ frozen bias unit, I
XMT2 tail VBPC tail_s VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode

* input pair
* Bulk on the tail lowers |VGS| by the body effect, which buys the tail its margin at 1.08 V.
XM1 d1 INP tail tail sg13_lv_pmos w=2u l=0.25u $ 0.5 um2 keeps gate current on RAMP near 2 pA, W/L of 8 lowers |VGS|
XM2 d2 INN tail tail sg13_lv_pmos w=2u l=0.25u $ same on the hold capacitor

* mirror load
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u $ long L, weak inversion at I/2
XM4 d2 d1 VSS VSS sg13_lv_nmos w=1u l=2u $ matches XM3

* second stage, I/2
XMS1 s2_a VBP VDDA VDDA sg13_lv_pmos w=2u l=4u $ two units in series give I/2
XMS2 s2_b VBP s2_a VDDA sg13_lv_pmos w=2u l=4u $ second unit of the series pair
XMS3 o2 VBPC s2_b VDDA sg13_lv_pmos w=2u l=1u $ frozen unit cascode
XM6 o2 d2 VSS VSS sg13_lv_nmos w=1u l=2u $ equal to XM4, so I/2 balances at the trip point

* output inverter
* o2 rests near 0.3 V while the buffer holds RAMP at the threshold. Thick-oxide devices,
* whose thresholds add up to about VDDA, keep the crowbar current small there.
XMIP OUT o2 VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ threshold near 0.6 V
XMIN OUT o2 VSS VSS sg13_hv_nmos w=0.3u l=1u $ off at o2 of 0.3 V

* wire load
Cd1 d1 VSS 2f
Cd2 d2 VSS 2f
Co2 o2 VSS 2f
Ctail tail VSS 2f
Cs2 s2_b VSS 1f
COUT OUT VSS 2f
.ends comparator
