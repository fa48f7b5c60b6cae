* BEARD steer
.subckt steer VDDA VSS IN OUT EN

* enable complement
XIP enable_bar EN VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u $ minimum, drives two small gates
XIN enable_bar EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum, thick oxide for pA leakage at fast_hot

* switch pair
* Thick-oxide switches keep the off leakage onto RAMP under 1 pA at fast_hot, where a
* thin-oxide NMOS of this width would leak a few nanoamps.
XSO OUT EN IN VSS sg13_hv_nmos w=0.5u l=0.45u $ small, its off leakage and gate charge land on RAMP
XSD dump enable_bar IN VSS sg13_hv_nmos w=0.5u l=0.45u $ same as XSO, so IN sees one switch charge either way

* dump load
* The dump diode holds IN low in the ramp range, so the mirror stays saturated and IN
* moves little when the current is steered.
XND dump dump VSS VSS sg13_lv_nmos w=2u l=2u $ weak inversion from 7 to 180 nA

* wire load
Cenable_bar enable_bar VSS 2f
Cdump dump VSS 2f
.ends steer
