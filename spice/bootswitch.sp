* BEARD bootswitch
.subckt bootswitch VDDA VSS EN A B

* enable complement
XIP enable_bar EN VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u $ pulls enable_bar up against three gates
XIN enable_bar EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum

* boost capacitor
* Every device on top and gate is thick-oxide, because both reach V(A) + VDDA
* (up to 1.8 V at fast_hot with A at 0.45 V).
XCB top bottom cap_cmim w=8u l=8u $ about 100 fF, puts 93 % of VDDA onto the gate at tt

* recharge while open
XCH VDDA gate top top sg13_hv_pmos w=0.6u l=0.45u $ charges top to VDDA within a clock
XBR bottom enable_bar VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ holds bottom at VSS
XGR gate enable_bar VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds the switch gate at VSS

* boost while closed
XTG gate enable_bar top top sg13_hv_pmos w=0.6u l=0.45u $ moves the boost onto the switch gate
XBA bottom gate A VSS sg13_hv_nmos w=0.6u l=0.45u $ ties bottom to A, so the gate tracks A

* switch
XSW A gate B VSS sg13_hv_nmos w=1u l=0.45u $ 7 to 12 kOhm at 0.45 V, 3.4 pA off at fast_hot

* wire load
Cenable_bar enable_bar VSS 2f
Ctop top VSS 2f
Cbottom bottom VSS 2f
Cgate gate VSS 2f
.ends bootswitch
