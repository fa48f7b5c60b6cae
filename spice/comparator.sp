* BEARD comparator
.subckt comparator VDDA VSS INP INN OUT VBP VBPC

* tail source
XMT1 tail_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XMT2 tail VBPC tail_s VDDA sg13_lv_pmos w=2u l=1u

* input pair
XM1 d1 INP tail VDDA sg13_lv_pmos w=4u l=1u
XM2 d2 INN tail VDDA sg13_lv_pmos w=4u l=1u

* mirror load
XM3 d1 d1 VSS VSS sg13_lv_nmos w=1u l=2u
XM4 d2 d1 VSS VSS sg13_lv_nmos w=1u l=2u

* second stage
XMS1 s2_s VBP VDDA VDDA sg13_lv_pmos w=2u l=4u
XMS2 o2 VBPC s2_s VDDA sg13_lv_pmos w=2u l=1u
XM6 o2 d2 VSS VSS sg13_lv_nmos w=2u l=2u

* output inverter
XMIP OUT o2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XMIN OUT o2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* wire load
C1 d2 VSS 2f
C2 o2 VSS 2f
C3 tail VSS 2f
.ends comparator
