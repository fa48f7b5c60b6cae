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

Every figure below comes from one `signoff run signoff/beard.toml` on the schematic (kit devices, estimated wire loads, no extracted layout), at the corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, res and cap wcs) and fast_hot (ff, 1.32 V, 70 C, res and cap bcs). A dash means that the row is not measured there, and `signoff/pending` gives the reason.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| linearity | 0.5 % | 0.41 % | | | convert |
| ratio_200k_50k | 3.96 to 4.04 | 3.981 | - | 3.969 | convert |
| power_50k | 10 uW | 5.91 uW | | | convert |
| drift_100k | 100 ppm/C | 54.7 ppm/C | | | drift |
| offset_trimmed, 30 samples | 0.4 mV | 0.248 mV worst | | | offset |
| pm_gain | 55 deg | 94.0 deg | - | 90.6 deg | stability |
| pm_buffer_idle | 55 deg | 57.5 deg | - | 55.3 deg | stability |
| pm_buffer_precharge | 55 deg | 14.9 deg (missed) | - | 85.5 deg | stability |
| startup_50k | 200 us | 17.4 us | 33.1 us | 13.4 us | startup |
| startup_1m | 200 us | 95.0 us | 111.5 us | 91.6 us | startup |
| model_inl, model_agreement | 0.25 % FS, 0.5 % | not built | | | model |
| logic and flow rows | 0 | not built | | | logic, flow |

At tt the three conversions give these edge-timed widths and codes (convert bench):

| sensor | t1 | t2 | width | CODE |
|---|---|---|---|---|
| 50k | 12.749 us | 1.423 us | 11.325 us | 46 |
| 100k | 25.419 us | 2.828 us | 22.591 us | 90 |
| 200k | 50.726 us | 5.641 us | 45.086 us | 180 |

The untrimmed offset of the gain stage spans -7.8 to +3.4 mV over the 30 samples, and the drift bench's trim search at 27 C picks code 32. The trim step is 0.49, 0.54 and 0.60 mV at 0, 27 and 70 C at 50k, so it rises with temperature (offset bench at tt, nominal devices). A conversion takes 283 to 480 CPU seconds when the convert bench runs alone (signoff sim at tt), and up to 715 during a whole sign-off run, over the 3-minute budget.

## Design

The blocks are hand-written SPICE subcircuits in `spice/`, one a file, with the reason for each device size beside it. `spice/beard_afe.sp` joins them with the kit's cap_cmim capacitors: C_r is nine 0.56 pF units, C_s one unit and C_h four units.

| block | circuit |
|---|---|
| betamult | sg13_hv_nmos 1:4 pair, cascoded lv PMOS mirror, thick-oxide start-up injector, five series unit pairs for I/5 |
| steer | two sg13_hv_nmos switches, I/5 to RAMP or to an lv NMOS diode |
| gain_ota | folded cascode, sg13_hv_pmos input pair, hv NMOS folding sinks, self-biased cascodes |
| gain_divider | ten source-tied lv PMOS diodes with a 0.3 pF capacitor across each |
| trim_dac | 6-bit current DAC of hv NMOS units (I/320) steered into the folding nodes |
| comparator | two stages, PMOS input, I/2 second stage, output inverter |
| buffer | two stages, class-A output, Miller capacitor and drive-mode load switched by DRIVE |
| bootswitch | bootstrapped sg13_hv_nmos switch with a 0.1 pF boost capacitor, all thick-oxide |

The controller `rtl/beard_ctrl.sv` is synthesisable SystemVerilog. It runs WAKE, TRACK (whose first 4 clocks open every bootstrapped switch to recharge it), RAMP1, PRECHARGE, SHARE until a synchronised low, RAMP2 and DONE. ERR is raised when N2 differs from N1/9.93 by more than 4 counts plus 50 %. In the transistor benches it runs in Icarus through ngspice's d_cosim, and its outputs, the clock and the comparator pass through sg13g2_stdcell buffers at transistor level. The benches build it with 64 WAKE clocks (16 us) instead of 2048. They start from an operating point in which the bias is already settled, so WAKE does not have to cover the start-up there. From a supply ramp the reference current needs up to 33 us at 50k and 112 us at 1M (startup bench), which 64 clocks would not cover.

The convert and drift benches start each conversion with C_h at the settled output of the gain stage, found by an operating point of the gain stage alone at the same sensor, code and temperature. The settling of C_h from power-up within the full WAKE is not simulated yet.

Design failures met on the way are in `doc/design_notes.rst`, and the findings of the reviews with the runs that cover them in `doc/design_review.rst`.

## Tools

You need ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, because the rows in `signoff/pending` are still open.

## Use

Run the main job, a set of conversions at 50k, 100k and 200k at typical, which prints each width and CODE:

```
make convert
```

Run the tests (the measurement code's pytest cases and the controller's Icarus sequence test):

```
make test
```

`make gmid` builds the gm/ID tables in `build/gmid`, and `make betamult-op` records the beta multiplier's operating point at 0, 27 and 70 C in `doc/runs/betamult_op.txt`. The whole sign-off is `signoff run signoff/beard.toml`, which takes about 12 minutes on 8 cores.
