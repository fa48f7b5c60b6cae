* BEARD steer
.subckt steer VDDA VSS IN OUT EN

* enable complement
XIP enable_bar EN VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u $ minimum, drives two small gates
XIN enable_bar EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum, thick oxide for pA leakage at fast_hot

* switch pair
* Thick-oxide switches keep the off leakage in picoamps at fast_hot, where thin-oxide
* NMOS of these widths would leak nanoamps.
* XSO must pass I/5 with RAMP at V_th at ss, 1.08 V and 0 C, where the body effect leaves a
* 0.5 um device under 0.1 V of overdrive and the mirror output ran out of headroom.
XSO OUT EN IN VSS sg13_hv_nmos w=4u l=0.45u $ passes 134 nA with under 25 mV across it up to RAMP = 0.35 V at slow_cold
XSD dump enable_bar IN VSS sg13_hv_nmos w=0.5u l=0.45u $ small, its off leakage is the ramp current lost to the dump

* dump load
* The dump diode holds IN low in the ramp range, so the mirror stays saturated and IN
* moves little when the current is steered.
XND dump dump VSS VSS sg13_lv_nmos w=2u l=2u $ weak inversion from 7 to 180 nA

* wire load
Cenable_bar enable_bar VSS 2f
Cdump dump VSS 2f
.ends steer
