# BEARD

BEARD is a resistance-to-digital converter for a wearable skin-patch chip in IHP SG13G2. It reads a skin-electrode resistance of 50 kOhm to 1 MOhm and returns a 12-bit code proportional to it. The sensor is the degeneration resistor of a subthreshold beta multiplier, so the sensor current charges a 5 pF ramp capacitor against a threshold of ten times the sensor voltage. Two pulses are timed, the second one starting from 0.899 of the threshold after charge sharing with a 0.56 pF capacitor, and an up/down counter subtracts them. The result is 44.96·C·R, independent of supply, temperature and the comparator's offset and delay.

```
            VDDA                                   hold            V_th
 SENSE --[betamult]--I/5--[steer]--RAMP--+---------------+    +--[hold sw]--+---+
   |        |  start-up  dump            |   C_r 5 pF    |    |     C_h     |   |
  R||20p    +--bias copies--+            +--[reset sw]   +-(+)[comparator]-(-)-+  |
                            |            +--[share sw]--C_s 0.56 pF              |
 V_R --(+)[gain_ota + trim_dac]--+--V_ref+-[12k]-[precharge sw]-[buffer]-(+)-----+
          (-)<--tap--[gain_divider]--+                      Miller and load switch
 TRIM[5:0]       CLK, RST_N, START --[beard_ctrl: FSM, sync, 12-bit up/down]-- CODE, DONE, OVR, UNDR, ERR
```

## Results

Every figure in the first table comes from one `signoff run signoff/beard.toml`, whole, at the corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res and cap wcs) and fast_hot (ff, 1.32 V, 70 C, res and cap bcs), the run of `.ci/run` on a fresh clone of this release. The transistor benches simulate the gain core (gain_ota, gain_divider, trim_dac) from its extracted layout, with the kit's n-well diode on each drawn divider well, and the other blocks from their schematics with estimated wire loads. The model's figures come from block runs made the same way at the same corner. The run ends in SIGNOFF PASS, and so does `signoff run signoff/gain_core.toml`. An empty cell is a corner that the row does not name.

| row | limit | tt | slow_cold | fast_hot | bench, view |
|---|---|---|---|---|---|
| linearity, 50k to 200k | 0.5 % | 0.070 % | | | convert, transistors |
| ratio_200k_50k | 3.96 to 4.04 | 3.9972 | 3.9930 | 4.0041 | convert, transistors |
| power_50k | 10 uW | 6.07 uW | | | convert, transistors |
| drift_100k | 100 ppm/C (stretch 40) | 20.5 ppm/C | | | drift, transistors |
| offset_trimmed, 30 samples | 0.4 mV | 0.293 mV worst | | | offset, transistors |
| pm_gain | 55 deg | 86.4 deg | 88.6 deg | 88.3 deg | stability, transistors |
| pm_buffer_idle | 55 deg | 59.5 deg | 59.8 deg | 58.2 deg | stability, transistors |
| pm_buffer_precharge | 55 deg | 79.3 deg | 64.8 deg | 81.4 deg | stability, transistors |
| startup_50k | 200 us | 11.7 us | 14.1 us | 9.7 us | startup, transistors (no gain core) |
| startup_1m | 200 us | 52.9 us | 50.7 us | 69.5 us | startup, transistors (no gain core) |
| rearm, open 50 ms with its 20 pF, 50k / 1M | 200 us | 6.7 / 56.3 us | 14.3 / 84.1 us | 5.1 / 81.4 us | rearm, transistors (no gain core) |
| rearm, attached 5 ms late with its 20 pF, 50k / 1M | 200 us | 7.0 / 56.5 us | 6.1 / 77.3 us | 5.1 / 81.2 us | rearm, transistors (no gain core) |
| model_inl | 0.25 % FS (stretch 0.1) | 0.121 % FS | 0.073 % FS | 0.115 % FS | model |
| model_agreement | 0.5 % | 0.44 % | 0.33 % | 0.34 % | model against transistors |
| logic_failures | 0 | 0 | | | logic, RTL around the model |
| logic_reset_unknowns | 0 | 0 | | | logic, RTL and Yosys netlist |
| flow_route_violations | 0 | 0 | | | flow, routed layout |
| flow setup slack, slow / fast | 0 ns | 24.17 / 24.65 ns | | | flow, routed layout, 5 % derate |
| flow hold slack, slow / fast | 0 ns | 0.304 / 0.098 ns | | | flow, routed layout, 5 % derate |
| pm_gain_core (drawn core alone) | 55 deg | 86.4 deg | 88.6 deg | 88.3 deg | gain_loop, extracted, `signoff/gain_core.toml` |

The rearm rows are the project's own and hold only when the sensor's 20 pF leaves and comes back with the electrode, as the bench's contact switch does; with the pad and cable capacitance left on SENSE the bias can stay off for milliseconds after contact at slow_cold, so a conversion soon after the electrode returns can read low. The linearity, ratio, drift and model figures are for nominal devices: on a mismatched chip the offset left by the trim (set at 27 C with a 50k sensor) moves with the sensor current, so the reading bends between 50k and 200k and a one-point calibration does not remove the bend. The stretch INL of 0.1 % FS is missed at tt by 0.021 % FS and at fast_hot by 0.015 % FS, most of it the rounding of pulse 2 (see the model's listed miss), and the stretch drift of 40 ppm/C is met. The four planted faults are caught: a start-up capacitor tied to the supply (startup_1m), SHARE that ignores the comparator (logic_failures), a controller that never reads the short detector (logic_failures), and a thin-oxide dump switch in the steer (model_inl at fast_hot, where it reads 4.4 % FS; at tt and slow_cold the same fault leaves the INL at 0.20 and 0.08 % FS). The layout fault of `signoff/gain_core.toml`, a divider well tied to the drain, is caught by LVS. The drawn core passes DRC and LVS, and its cells take 4974 um² (gain_ota), 10786 um² (gain_divider) and 18441 um² (trim_dac) (`signoff run signoff/gain_core.toml`).

The convert bench gives these edge-timed widths and codes (same run):

| sensor | tt width, CODE | slow_cold width, CODE | fast_hot width, CODE |
|---|---|---|---|
| 50k | 11.410 us, 46 | 12.563 us, 50 | 10.290 us, 41 |
| 100k | 22.802 us, 91 | 25.091 us, 100 | 20.573 us, 82 |
| 200k | 45.609 us, 182 | 50.165 us, 201 | 41.201 us, 165 |

A conversion takes 177 to 193 CPU seconds in that run, most of it the 2048 clocks of TRACK, and the whole of `.ci/run` took 28 minutes on 8 cores. The model gives CODE 918, 1007 and 828 at 1M. The datasheet, `doc/datasheet.rst`, has the plots and the comparator's noise.

Longer runs are recorded in `doc/runs/` (see Use). They simulate the gain core from its extracted layout and the other blocks from their schematics, unless a sentence says otherwise. At 1M the transistors give CODE 914, 1003 and 825 at tt, slow_cold and fast_hot without ERR, and the comparator falls 218 to 240 ns after SHARE starts (`make convert-1m`). After a supply ramp the threshold settles within 0.2 mV after 0.91 ms at tt, 0.55 ms at fast_hot and 18.8 ms at slow_cold (`make power-up`, 1M, the slower end, reference from the end of a 120 ms record), inside the 20 ms WAKE. The first conversion after a supply ramp at 100k and tt gives CODE 91, as a settled one does, with V_th 0.001 mV from the settled start (`make first-conversion`). A shorted electrode of 1 ohm or 1 kOhm ends the conversion with UNDR and CODE 0 at every corner, because the short detector raises SHORT within 3.1 us, and the detector trips between 5k and 15k (`make short`). The short still draws 51 uA at tt, 33 uA at slow_cold and 75 uA at fast_hot, against twice the 50k figure of 10.1, 8.9 and 11.9 uA. With the kit's n-well diode of each drawn divider well, now in every bench that holds the divider, V_th/V_R rises by 568 ppm at tt and 70 C, about 8 ppm/C on the drift, and by 144 ppm at fast_hot (`make wells`, divider extracted); the slow_cold operating point of that bench still fails. Five mismatch samples trimmed at 27 C drift by -431 to +116 ppm/C at 100k, four of them over 100 ppm/C (`make trimmed-drift`). The buffer's precharge residue reaches -0.86 mV at fast_hot and 1M and +0.08 mV at slow_cold, against 50 uV (`make residue`, schematic). The stability bench at every crossing of 1.08, 1.2 and 1.32 V with 0, 27 and 70 C for tt, ss and ff gives the buffer at least 63.2 degrees while it precharges C_r and 57.8 degrees idle, and the gain loop at least 82.1 degrees; with ss transistors and fast passives the buffer has 59.6 and 57.1 degrees (`make margins`, each closed switch's gate held at its boosted level). These and the listed miss of the zero-error INL stand in `signoff/pending`. The convert-1m, trimmed-drift, residue and margins records were run on the present circuit. The power-up, first-conversion, short, wells and leakage records were made before XRISO was added between the precharge switch and RAMP and were not run again: power-up, short and leakage hold that switch open, where XRISO adds only its few femtofarads to RAMP, wells holds no RAMP, and first-conversion runs a whole conversion through it. The crossings, noise, start-states, trim-unit and betamult-op records are older still, made before the divider's, the beta multiplier's and the short detector's changes, and were not run again.

## Design

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with the reason for each device size beside it. `spice/beard_afe.sp` joins them with the kit's cap_cmim capacitors (C_r is nine 0.56 pF units, C_s one unit and C_h eight units) and with XRISO, a 12 kOhm rppd between the precharge switch and RAMP. With the Miller capacitor out, C_r is the buffer's output pole, and XRISO sets the zero that holds the buffer's margin while it precharges C_r, which the switch's boosted resistance alone lost at a high supply with cold transistors.

| block | circuit | view in the benches |
|---|---|---|
| betamult | sg13_hv_nmos 1:4 pair, cascoded lv PMOS mirror, thick-oxide start-up injector with a gate-leakage pull-down that arms it again whenever the current stops, five series unit pairs for I/5 | schematic |
| steer | two sg13_hv_nmos switches (4 um to RAMP, 0.5 um to the dump), I/5 to RAMP or to an lv NMOS diode | schematic |
| gain_ota | folded cascode, sg13_hv_pmos input pair, hv NMOS folding sinks, self-biased cascodes, 23 3u/0.5u and one 0.4u/0.5u V_SG = 0 lv PMOS that return the divider's own current into OUT | extracted layout |
| gain_divider | ten positions of ten source-tied 3u/0.5u lv PMOS diodes, two n-wells of five a position tied to its source, a 0.3 pF capacitor across each position, balance capacitors to TOP, and a thick-oxide clamp of TAP and TOP driven by CLEAR | extracted layout |
| trim_dac | 6-bit current DAC of hv NMOS units (I/320) steered into the folding nodes | extracted layout |
| divider_wells | the kit's n-well diode to the substrate of each drawn divider well, on TAP and the string's inner nodes | the drawn wells' sizes |
| short_detect | I/16 bias copy against a 0.15u/80u lv NMOS sink, two thick-oxide inverters; SHORT rises when a shorted electrode collapses VBP | schematic |
| comparator | two stages, PMOS input, I/2 second stage, thick-oxide output inverter | schematic |
| buffer | two stages, class-A output cascoded to the mirror's V_DS, Miller capacitor switched by DRIVE, triode load from d2 to d1 | schematic |
| bootswitch | bootstrapped sg13_hv_nmos switch with a 0.1 pF boost capacitor, all thick-oxide | schematic |

The gain-stage core (gain_ota, gain_divider and trim_dac) is drawn by `layout/gain_core.py`, a gdstk script that `make layout` runs into `build/layout/`. The hundred divider devices sit in one row of twenty n-wells, two of five devices a position in mirrored order about the row's centre, each well tied to its position's source, the routing channels carry the string's nodes in string order, the OTA's input pair is common-centroid with dummies, and the DAC's 84 units form a common-centroid array. `signoff/gain_core.toml` signs the drawn core off on its own (DRC, LVS and the gain loop on the extracted netlist), and every bench of `signoff/beard.toml` simulates the extracted core. `make layout-png` renders `doc/gain_core.png`.

![gain core layout](doc/gain_core.png)

The controller `rtl/beard_ctrl.sv` is synthesisable SystemVerilog. It runs WAKE (80000 clocks, 20 ms, whose first 400 drive CLEAR), TRACK (2048 clocks, whose first 4 open every bootstrapped switch to recharge it), RAMP1, PRECHARGE, SHARE until a synchronised low, RAMP2 and DONE. CLEAR clamps the divider's tap and top to VSS while the bias starts, so that the string starts from its own share and not from the kick of the OTA's tail. The short detector's SHORT passes a two-flop synchroniser too, and a high SHORT in RAMP1 ends the conversion at once with UNDR and CODE 0, because a shorted electrode lifts the threshold above the ramp's reach. A START after a conversion that ended with OVR or UNDR runs WAKE again, because the threshold settles as after power-up once the electrode is back. ERR is raised when N2 differs from N1/9.93 by more than 4 counts plus 50 %. START passes a two-flop synchroniser with an edge detect, the state register keeps its binary encoding and decodes its one illegal value back to WAKE, and every switch control and DONE is the output of a flop, so none of them can glitch. In the transistor benches the controller runs in Icarus through ngspice's d_cosim, and its outputs and the comparator pass through sg13g2_stdcell buffers at transistor level. The benches build it with 64 WAKE clocks and 16 CLEAR clocks, start from an operating point in which the bias and the divider string are already settled, and hold CLEAR low so that the clamp does not undo that start. The `first_conversion` bench (`make first-conversion`) runs the product's WAKE and CLEAR from a supply ramp instead.

TRACK is 2048 clocks long because the gain loop, loaded by C_h with a feedback factor of 1/10, recovers from the recharge kick with a time constant of about 110 us at 1M. The controller's own testbench (`tests/rtl/tb_logic.sv`, the `logic` bench) runs it around the real-number model and checks conversions from 50k to 1M against 44.96·C_r·R, comparator offsets of ±15 mV at 1M, a comparator held high into RAMP2, the recharge clocks, a 1 Tohm sensor, which the model keeps biased and so ends with OVR (the transistors stop their bias with an open electrode and end with UNDR and ERR), shorted sensors (the model's short raises SHORT, lifts V_th to 0.90 V and stops RAMP at 0.70 V, as the transistors do), and the WAKE that follows either, a 1 kOhm sensor, CLEAR, START in every state and held through DONE, and RST_N in every state. On the Yosys netlist with the kit's cell models it forces the illegal state and checks the return to WAKE, and it traces every switch control and DONE back to a flop. The reset test (`tests/rtl/tb_reset.sv`) starts every flop unknown and counts unknown outputs after RST_N, on the RTL and on the Yosys netlist with the kit's cell models. `flow/run.sh` takes the controller through the kit's OpenROAD flow at 4 MHz with a 5 % derate and times it at the slow and fast Liberty.

![routed controller](doc/beard_ctrl_layout.png)

The real-number model `model/beard_afe.sv` stands in for the analog in Icarus. It reads like the converter's equations: I = V_R/R, a ramp current of I/5 times the mirror ratio's error at that R, V_th = G·(V_R + offset), C_r, C_s and C_h, the leakage on RAMP and C_h, the buffer's offset, and the comparator's offset, delay and recovery. Each crossing time comes from the ramp equation. The `model` bench (`beard/model.py`) makes block runs at five sensors from 50k to 1M at the corner, writes the model's figures, runs the transistors' 50k conversion, and then runs the controller around the model. It prints the INL from 64 code transition levels and the 50k width against the transistors, and it fails on any conversion that raises a flag. Each transition level is the first crossing of its code, found by bisection and then a scan back over one code's width in steps of an eighth, because pulse 2 is rounded on its own clock grid and CODE can step back by one as R rises. The bench counts those steps back on an even sweep a quarter of a code apart. V(SENSE) and the mirror ratio come from one front-end solve, so V(SENSE) cancels in the model as in the circuit.

The convert and drift benches start each conversion with C_h at the settled output of the gain stage, found by an operating point of the gain stage alone at the same sensor, code and temperature. From power-up the gain stage settles within 0.2 mV after 0.70 ms at tt, 0.65 ms at fast_hot and 15.1 ms at slow_cold (1M, the slower end), inside the product's 20 ms WAKE (`make power-up`, gain core extracted). From a supply ramp at 100k and tt, with no settled start and the product's WAKE, the whole converter's first conversion gives CODE 91 with a width of 22.7786 us, against CODE 91 and 22.7782 us from the settled gain stage, and its threshold lies 0.005 mV from the settled one (`make first-conversion`, gain core extracted).

Design failures met on the way are in `doc/design_notes.rst`, and the findings of the reviews with the runs that cover them in `doc/design_review.rst`.

## Tools

You need ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` with KLayout, Python 3 with pytest and gdstk (the klayout module for `make layout-png` and `make flow-png`, and matplotlib for `scripts/plots.py`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Both `signoff/beard.toml` and `signoff/gain_core.toml` end in SIGNOFF PASS today. `signoff/pending` still lists the project's own open items (the precharge residue, the drift after a trim, the current into a shorted electrode, the divider's well leakage at slow_cold, the stretch INL, one test case that is a listed miss, and the beta multiplier, buffer and ramp path that are not drawn yet), which no locked row judges.

## Use

Run the main job, a set of conversions at 50k, 100k and 200k at typical, which prints each width and CODE. Like `make test`, it first installs Icarus and the Python packages it needs where they are missing, and builds the controller and the gain core's layout:

```
make convert
```

Run the tests (the pytest cases of the measurement code, the model's transfer and the flow's and logic bench's parsers, and the controller's Icarus sequence test):

```
make test
```

`make model` runs the model bench at typical, `make logic` the controller's bench around the model with the reset test, and `make flow` the OpenROAD flow of the controller (`make flow-png` then renders `doc/beard_ctrl_layout.png`). After a whole sign-off run, `python3 scripts/plots.py build/signoff/beard/spec doc` draws the datasheet's plots from its run folders.

`make gmid` builds the gm/ID tables in `build/gmid`, and `make layout` writes the gain core's GDS. The whole sign-off is `signoff run signoff/beard.toml` (about 30 minutes on 8 cores) and `signoff run signoff/gain_core.toml` (about 2 minutes).

Longer runs stay out of CI. Each is a make target that records its output, failures included, in `doc/runs/`, using `benches/recorded.toml` (the converter's configuration with the crossing corners added):

| target | run | record |
|---|---|---|
| `make betamult-op` | beta multiplier operating point at 0, 27 and 70 C | `doc/runs/betamult_op.txt` |
| `make leakage` | current on each high-impedance node at 1M and 50k, three corners | `doc/runs/leakage.txt` |
| `make crossings` | start-up, beta multiplier, loop margins, leakage and the 50k to 200k conversions at ss with 1.08 V and 0 C, ff with 1.08 V and 70 C, and passives against transistors | `doc/runs/crossings.txt` |
| `make convert-1m` | the whole conversion at 1M at each corner, with the comparator's recovery after sharing | `doc/runs/convert_1m.txt` |
| `make trimmed-drift` | five mismatch samples trimmed at 27 C, then 100k at 0 and 70 C | `doc/runs/trimmed_drift.txt` |
| `make start-states` | 100k conversions entered with every boost capacitor drained during WAKE or with C_h 50 mV high, against a settled one | `doc/runs/start_states.txt` |
| `make noise` | comparator input noise at 50k and 1M at each corner, an estimate from `.noise` | `doc/runs/noise.txt` |
| `make residue` | the buffer's precharge residue on C_r at 50k and 1M at each corner, schematic with an ideal V_th | `doc/runs/residue.txt` |
| `make power-up` | V_th against its settled level over 120 ms from a supply ramp with CLEAR, 50k and 1M at each corner | `doc/runs/power_up.txt` |
| `make first-conversion` | the whole converter from a supply ramp at 100k and tt with the product's WAKE and CLEAR, against a conversion from the settled gain stage | `doc/runs/first_conversion.txt` |
| `make short` | analog supply current and the short detector's output with the sensor shorted by 1 ohm and 1 kOhm in TRACK, the bias after the short goes, the detector's trip resistance, and whole conversions with a short from a supply ramp, at each corner | `doc/runs/short.txt` |
| `make wells` | V_th/V_R with and without the kit's n-well diodes on the divider nodes, 0 to 70 C | `doc/runs/wells.txt` |
| `make margins` | the stability bench at every crossing of 1.08, 1.2 and 1.32 V with 0, 27 and 70 C for tt, ss and ff, and at the two crossings of passives | `doc/runs/margins.txt` |
| `make trim-unit` | a trim DAC unit against a V_GS = 0 copy at 1M and fast_hot | `doc/runs/trim_unit.txt` |
