# BEARD

BEARD is a resistance-to-digital converter for a wearable skin-patch chip in IHP SG13G2. It reads a skin-electrode resistance of 50 kOhm to 1 MOhm and returns a 12-bit code proportional to it. The sensor is the degeneration resistor of a subthreshold beta multiplier, so the sensor current charges a 5 pF ramp capacitor against a threshold of ten times the sensor voltage. Two pulses are timed, the second one starting from 0.899 of the threshold after charge sharing with a 0.56 pF capacitor, and an up/down counter subtracts them. The result is 44.96·C·R, independent of supply, temperature and the comparator's offset and delay.

```
            VDDA                                   hold            V_th
 SENSE --[betamult]--I/5--[steer]--RAMP--+---------------+    +--[hold sw]--+---+
   |        |  start-up  dump            |   C_r 5 pF    |    |     C_h     |   |
  R||20p    +--bias copies--+            +--[reset sw]   +-(+)[comparator]-(-)-+  |
                            |            +--[share sw]--C_s 0.56 pF              |
 V_R --(+)[gain_ota + trim_dac]--+--V_ref+--[precharge sw]--[buffer]--(+)--------+
          (-)<--tap--[gain_divider]--+                      Miller and load switch
 TRIM[5:0]       CLK, RST_N, START --[beard_ctrl: FSM, sync, 12-bit up/down]-- CODE, DONE, OVR, UNDR, ERR
```

## Results

Every figure in the first table comes from one `signoff run signoff/beard.toml` in CI, at the corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res and cap wcs) and fast_hot (ff, 1.32 V, 70 C, res and cap bcs). The gain core (gain_ota, gain_divider, trim_dac) is simulated from its extracted layout, and the other blocks from their schematics with estimated wire loads. An empty cell is a corner that the row does not name.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| linearity | 0.5 % | 0.150 % | | | convert |
| ratio_200k_50k | 3.96 to 4.04 | 3.993 | 3.983 | 3.990 | convert |
| power_50k | 10 uW | 6.07 uW | | | convert |
| drift_100k | 100 ppm/C (stretch 40) | 7.3 ppm/C | | | drift |
| offset_trimmed, 30 samples | 0.4 mV | 0.277 mV worst | | | offset |
| pm_gain | 55 deg | 87.4 deg | 89.5 deg | 82.8 deg | stability |
| pm_buffer_idle | 55 deg | 59.5 deg | 60.7 deg | 58.3 deg | stability |
| pm_buffer_precharge | 55 deg | 61.1 deg | 60.9 deg | 72.2 deg | stability |
| startup_50k | 200 us | 11.2 us | 13.0 us | 11.0 us | startup |
| startup_1m | 200 us | 80.0 us | 71.6 us | 78.6 us | startup |
| pm_gain_core (drawn core alone) | 55 deg | 87.4 deg | 89.5 deg | 82.6 deg | gain_loop, `signoff/gain_core.toml` |
| model_inl, model_agreement | 0.25 % FS, 0.5 % | not built | | | model |
| logic and flow rows | 0 | not built | | | logic, flow |

The drawn core passes DRC and LVS, and `signoff run signoff/gain_core.toml` ends in SIGNOFF PASS. Its cells take 2678 um² (gain_ota), 5030 um² (gain_divider) and 18441 um² (trim_dac).

The convert bench gives these edge-timed widths and codes (same run):

| sensor | tt width, CODE | slow_cold width, CODE | fast_hot width, CODE |
|---|---|---|---|
| 50k | 11.399 us, 46 | 12.582 us, 50 | 10.265 us, 41 |
| 100k | 22.773 us, 91 | 25.072 us, 100 | 20.497 us, 82 |
| 200k | 45.518 us, 182 | 50.117 us, 200 | 40.955 us, 164 |

A conversion takes 38 to 57 CPU seconds in that run. The untrimmed offset of the gain stage spans -5.9 to +5.3 mV over the 30 samples, and the trim step is 0.46 to 0.52, 0.51 to 0.57 and 0.56 to 0.63 mV at 0, 27 and 70 C (offset bench at tt).

Longer runs are recorded in `doc/runs/` (see Use). At 1M the conversion gives CODE 907, 999 and 808 at tt, slow_cold and fast_hot without ERR, and the comparator falls 219 to 240 ns after SHARE starts. Every transistor row also holds at the crossing corners (ff at 1.08 V, and passives against transistors), where the linearity error reaches 0.39 % and the smallest margin is 56.3 degrees. Five trimmed mismatch samples drift by -141 to +82 ppm/C at 100k, three of them over 100 ppm/C, mostly through the divider's threshold mismatch, and the gain stage does not settle within WAKE after power-up at tt and slow_cold. Both stand in `signoff/pending` with the other open items.

## Design

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with the reason for each device size beside it. `spice/beard_afe.sp` joins them with the kit's cap_cmim capacitors: C_r is nine 0.56 pF units, C_s one unit and C_h eight units.

| block | circuit | view in the benches |
|---|---|---|
| betamult | sg13_hv_nmos 1:4 pair, cascoded lv PMOS mirror, thick-oxide start-up injector, five series unit pairs for I/5 | schematic |
| steer | two sg13_hv_nmos switches (4 um to RAMP, 0.5 um to the dump), I/5 to RAMP or to an lv NMOS diode | schematic |
| gain_ota | folded cascode, sg13_hv_pmos input pair, hv NMOS folding sinks, self-biased cascodes | extracted layout |
| gain_divider | ten source-tied lv PMOS diodes, each in its own n-well, with a 0.3 pF capacitor across each | extracted layout |
| trim_dac | 6-bit current DAC of hv NMOS units (I/320) steered into the folding nodes | extracted layout |
| comparator | two stages, PMOS input, I/2 second stage, thick-oxide output inverter | schematic |
| buffer | two stages, class-A output cascoded to the mirror's V_DS, Miller capacitor switched by DRIVE, triode load from d2 to d1 | schematic |
| bootswitch | bootstrapped sg13_hv_nmos switch with a 0.1 pF boost capacitor, all thick-oxide | schematic |

The gain-stage core (gain_ota, gain_divider and trim_dac) is drawn by `layout/gain_core.py`, a gdstk script that `make layout` runs into `build/layout/`. The ten divider devices sit interdigitated in one row, each in its own n-well tied to its source, the OTA's input pair is common-centroid with dummies, and the DAC's 84 units form a common-centroid array. `signoff/gain_core.toml` signs the drawn core off on its own (DRC, LVS and the gain loop on the extracted netlist), and every bench of `signoff/beard.toml` simulates the extracted core. `make layout-png` renders `doc/gain_core.png`.

![gain core layout](doc/gain_core.png)

The controller `rtl/beard_ctrl.sv` is synthesisable SystemVerilog. It runs WAKE, TRACK (whose first 4 clocks open every bootstrapped switch to recharge it), RAMP1, PRECHARGE, SHARE until a synchronised low, RAMP2 and DONE. ERR is raised when N2 differs from N1/9.93 by more than 4 counts plus 50 %. In the transistor benches it runs in Icarus through ngspice's d_cosim, and its outputs and the comparator pass through sg13g2_stdcell buffers at transistor level. The benches build it with 64 WAKE clocks (16 us) instead of 2048. They start from an operating point in which the bias is already settled, so WAKE does not have to cover the start-up there. From a supply ramp the reference current needs up to 13.2 us at 50k and 80.3 us at 1M over the corners and crossings (startup bench in CI and `make crossings`, schematic; the bench holds no part of the gain core).

The convert and drift benches start each conversion with C_h at the settled output of the gain stage, found by an operating point of the gain stage alone at the same sensor, code and temperature. From power-up the gain stage does not settle within the product's WAKE at tt and slow_cold (see `signoff/pending` and the design notes).

Design failures met on the way are in `doc/design_notes.rst`, and the findings of the reviews with the runs that cover them in `doc/design_review.rst`.

## Tools

You need ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest and gdstk (and the klayout module for `make layout-png`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today `signoff/beard.toml` ends in SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

## Use

Run the main job, a set of conversions at 50k, 100k and 200k at typical, which prints each width and CODE:

```
make convert
```

Run the tests (the measurement code's pytest cases and the controller's Icarus sequence test):

```
make test
```

`make gmid` builds the gm/ID tables in `build/gmid`, and `make layout` writes the gain core's GDS. The whole sign-off is `signoff run signoff/beard.toml` (about 6 minutes on 8 cores) and `signoff run signoff/gain_core.toml` (about 2 minutes).

Longer runs stay out of CI. Each is a make target that records its output, failures included, in `doc/runs/`, using `benches/recorded.toml` (the converter's configuration with the crossing corners added):

| target | run | record |
|---|---|---|
| `make betamult-op` | beta multiplier operating point at 0, 27 and 70 C | `doc/runs/betamult_op.txt` |
| `make leakage` | current on each high-impedance node at 1M and 50k, three corners | `doc/runs/leakage.txt` |
| `make crossings` | start-up, beta multiplier, loop margins, leakage and the 50k to 200k conversions at ss with 1.08 V and 0 C, ff with 1.08 V and 70 C, and passives against transistors | `doc/runs/crossings.txt` |
| `make convert-1m` | the whole conversion at 1M at each corner, with the comparator's recovery after sharing | `doc/runs/convert_1m.txt` |
| `make trimmed-drift` | five mismatch samples trimmed at 27 C, then 100k at 0 and 70 C | `doc/runs/trimmed_drift.txt` |
| `make start-states` | 100k conversions entered with every boost capacitor drained during WAKE or with C_h 50 mV high, against a settled one | `doc/runs/start_states.txt` |
