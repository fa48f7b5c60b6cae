* BEARD divider n-well leakage

.include $ROOT/spice/divider_wells.sp

* divider with the well diodes of its nodes, and a reference copy without them
* TOP is forced to ten times V_R at the corner's temperature, and the OTA's input takes no current
* from TAP, so TOP/TAP is the stage's gain as the string sets it. The sensor does not reach the
* string, so the share is the same at every sensor.
BTOP top 0 V = 0.3747 * (temper + 273.15) / 300.15
VTOP top top_wells 0
VREFERENCE top top_reference 0
VCLEAR clear 0 0
Xwells top_wells tap 0 clear w2 w3 w4 w5 w6 w7 w8 w9 gain_divider
XWELLS tap w2 w3 w4 w5 w6 w7 w8 w9 0 divider_wells
Xreference top_reference tap_reference 0 clear r2 r3 r4 r5 r6 r7 r8 r9 gain_divider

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
let string_pa = i(vreference)*1e12
let wells_pa = (i(vtop) - i(vreference))*1e12
echo "gain_wells = $&gain_wells"
echo "gain_reference = $&gain_reference"
echo "shift_ppm = $&shift_ppm"
echo "string_pa = $&string_pa"
echo "wells_pa = $&wells_pa"

* solve again at the benches' gmin and at ngspice's default
* Every deck that holds the diodes runs at gmin 1e-16, and each puts that conductance across the
* diodes' junctions. The default of 1e-12 shows why they must.
option gmin=1e-16
op
let shift_gmin16_ppm = (v(tap_reference)/v(tap) - 1)*1e6
let wells_gmin16_pa = (i(vtop) - i(vreference))*1e12
echo "shift_gmin16_ppm = $&shift_gmin16_ppm"
echo "wells_gmin16_pa = $&wells_gmin16_pa"
option gmin=1e-12
op
let shift_gmin12_ppm = (v(tap_reference)/v(tap) - 1)*1e6
let wells_gmin12_pa = (i(vtop) - i(vreference))*1e12
echo "shift_gmin12_ppm = $&shift_gmin12_ppm"
echo "wells_gmin12_pa = $&wells_gmin12_pa"
rusage time
.endc
.end
