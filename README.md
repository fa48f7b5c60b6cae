# BEARD

BEARD is a resistance-to-digital converter for a wearable skin-patch chip in IHP SG13G2. It reads a skin-electrode resistance of 50 kOhm to 1 MOhm and returns a 12-bit code proportional to it. The sensor is the degeneration resistor of a subthreshold beta multiplier, so the sensor current charges a 5 pF ramp capacitor against a threshold of ten times the sensor voltage. Two pulses are timed, the second one starting from 0.899 of the threshold after charge sharing with a 0.56 pF capacitor, and an up/down counter subtracts them. The result is 44.96·C·R, independent of supply, temperature and the comparator's offset and delay.

```
            VDDA                                   hold            V_th
 SENSE --[betamult]--I/5--[steer]--RAMP--+---------------+    +--[hold sw]--+---+
   |        |  start-up  dump            |   C_r 5 pF    |    |     C_h     |   |
  R||20p    +--bias copies--+            +--[reset sw]   +-(-)[comparator]-(+)-+  |
                            |            +--[share sw]--C_s 0.56 pF              |
 V_R --(+)[gain_ota + trim_dac]--+--V_ref+--[precharge sw]--[buffer]--(+)--------+
          (-)<--tap--[gain_divider]--+                      Miller and load switch
 TRIM[5:0]       CLK, RST_N, START --[beard_ctrl: FSM, sync, 12-bit up/down]-- CODE, DONE, OVR, UNDR, ERR
```

## Status

The design is at its first cut. The gain stage blocks (`gain_ota`, `gain_divider`, `trim_dac`), the beta multiplier and the comparator are drafted in `spice/` and do not meet their own targets yet. The controller `rtl/beard_ctrl.sv` runs its sequence test in Icarus. The steer, buffer and bootstrapped switch, the top level, the controller's d_cosim build and every bench are not built. `signoff/pending` lists each open row and part with its reason.

## Results

No row of the specification has a figure yet. The only figures so far come from single operating points of draft blocks, simulated as schematics at tt, 1.2 V and 27 C with I = 0.72 uA (a 50k sensor). They are recorded in `doc/design_notes.rst`.

| row | limit | figure | run |
|---|---|---|---|
| linearity (tt) | 0.5 % | not built | convert bench |
| ratio_200k_50k | 3.96 to 4.04 | not built | convert bench |
| power_50k (tt) | 10 uW | not built | convert bench |

## Tools

You need ngspice 45, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, because every row is still open.

## Use

Build the gm/ID tables, then run the measurement tests and the controller's sequence test:

```
make gmid
make test
```

The main job, a conversion at typical that prints CODE and the width, has no command yet because the top level is not joined.
