* BEARD divider n-well leakage

* divider with the well diodes of its nodes, and a reference copy without them
* TOP is forced to ten times V_R at the corner's temperature, and the OTA's input takes no current
* from TAP, so TOP/TAP is the stage's gain as the string sets it. The sensor does not reach the
* string, so the share is the same at every sensor.
BTOP top_source 0 V = 0.3747 * (temper + 273.15) / 300.15
VTOP top_source top 0
VCLEAR clear 0 0
Xwells top tap 0 clear gain_divider
Xreference top tap_reference 0 clear gain_divider

* well diodes of the divider
* Each string device has its own drawn n-well of 3.14 by 3.62 um, tied to its source, and each node
* carries the ten wells of the position above it. The kit's n-well to substrate diode stands for them.
* The wells on TOP are fed by the OTA's output and leave the share alone.
XWTAP tap 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN2 xwells.n2 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN3 xwells.n3 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN4 xwells.n4 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN5 xwells.n5 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN6 xwells.n6 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN7 xwells.n7 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN8 xwells.n8 0 ddnwpsub w=3.14u l=3.62u mf=10
XWN9 xwells.n9 0 ddnwpsub w=3.14u l=3.62u mf=10

.control
set num_threads=1
set numdgt=10

* solve both strings
* ngspice puts gmin across each junction of the kit's diodes, so it must sit far below their
* femtoamperes when cold.
option gmin=1e-20 abstol=1e-18 reltol=1e-4 itl1=2000
op
let gain_wells = v(top)/v(tap)
let gain_reference = v(top)/v(tap_reference)
let shift_ppm = (gain_wells/gain_reference - 1)*1e6
let string_pa = i(vtop)*1e12
echo "gain_wells = $&gain_wells"
echo "gain_reference = $&gain_reference"
echo "shift_ppm = $&shift_ppm"
echo "string_pa = $&string_pa"
rusage time
.endc
.end
