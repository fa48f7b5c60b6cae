BEARD resistance-to-digital converter
=====================================

BEARD converts a skin-electrode resistance of 50 kOhm to 1 MOhm into a 12-bit code proportional to it. It is built in IHP SG13G2 for a wearable skin patch, runs from 1.08 to 1.32 V and from 0 to 70 C, and draws about 6 uW while it converts at 50k.

The electrode is the degeneration resistor of a subthreshold beta multiplier. The sensor current I = V_R/R, a fifth of it mirrored onto a 5 pF ramp capacitor C_r, charges the ramp against a threshold of ten times the sensor voltage, held on C_h. The first pulse lasts 50·C_r·R. The buffer then precharges C_r to the threshold, C_r shares its charge with a discharged 0.56 pF capacitor C_s, and the second pulse ramps from 0.899 of the threshold back to it. An up/down counter counts the first pulse up and the second down at 4 MHz, so CODE = N1 - N2 reads 44.96·C_r·R in clock periods: 45 counts at 50k and 899 at 1M. The sensor voltage, the supply, the temperature and the comparator's offset and delay cancel.

Pins
----

========== ========= ============================================================================
Pin        Direction Function
========== ========= ============================================================================
VDDA       supply    analog supply, 1.08 to 1.32 V
VDDD       supply    controller supply, 1.08 to 1.32 V
VSS        supply    common ground
SENSE      analog    sensor pin; the electrode goes from SENSE to VSS, with up to 20 pF of pad and cable
CLK        input     4 MHz conversion clock
RST_N      input     asynchronous reset, active low, safe in every state
START      input     a rising edge starts a conversion; synchronised to CLK by two flops; ignored until DONE
TRIM[5:0]  input     gain-stage offset trim, offset binary, 32 is mid-scale, about 0.5 mV a step
CODE[11:0] output    N1 - N2, valid while DONE is high; changes on the same clock edge as DONE
DONE       output    high from the end of a conversion to the next START
OVR        output    pulse 1 reached 4095 counts: a sensor far above 1 MOhm while the bias still runs
UNDR       output    pulse 1 ended under 25 counts (a sensor under about 25k, or an open electrode, which
                     stops the bias), or the short detector saw a shorted electrode (trips between 5k and
                     15k over the corners)
ERR        output    pulse 2 failed: no low on the comparator within 64 SHARE clocks (an open electrode
                     raises it with UNDR), RAMP2 timed out at 511 clocks, or N2 lies more than 4 counts
                     plus 50 % away from N1/9.93
========== ========= ============================================================================

Conversion sequence
-------------------

After RST_N is released the controller spends WAKE_CLOCKS (80000 clocks, 20 ms) in WAKE while the bias and the gain stage settle. For the first 400 clocks (100 us) of WAKE it drives CLEAR, which clamps the gain divider's tap and top to VSS, so that the string starts from its own share when the clamp lets go and does not keep the charge that the OTA's tail couples into the tap as the supply rises. The controller then runs a first conversion and waits in DONE for START. A START that follows a conversion flagged OVR or UNDR runs WAKE again, with CLEAR, before TRACK, because after an open or shorted electrode the threshold settles as after power-up. A conversion runs these states:

========== ========================== ====================================================================
State      Length                     Action
========== ========================== ====================================================================
TRACK      2048 clocks (512 us)       the first 4 clocks open every bootstrapped switch to recharge its
                                      boost capacitor; then C_h tracks the gain stage and RAMP and C_s
                                      are held at 0 V
RAMP1      until the comparator rises I/5 charges C_r from 0 V, counting up; timeout 4095 (OVR)
PRECHARGE  64 clocks                  the buffer, in its drive mode, brings C_r to the threshold
SHARE      4 clocks, then until the   C_r shares with C_s; the comparator must fall before pulse 2 starts
           comparator falls (64 max)
RAMP2      until the comparator rises I/5 charges C_r from 0.899 of the threshold, counting down;
                                      timeout 511 (ERR)
DONE       until START                CODE, OVR, UNDR and ERR are valid; C_h tracks again
========== ========================== ====================================================================

Ramps start on a clock edge, and the comparator reaches the counter through a two-flop synchroniser whose latency is the same for both pulses. Every switch control and DONE leaves a flop, so none of them glitches at a state change. CODE and DONE change on the same clock edge, so take CODE on a clock edge while DONE is high, not on the edge of DONE itself. A conversion takes about 2200 clocks (550 us) at 50k and 3250 clocks (810 us) at 1M, most of it TRACK. TRACK is this long because the gain loop, whose load is C_h and whose feedback factor is 1/10, recovers from the recharge kick with a time constant of about 110 us at 1M and 70 C. With 256 TRACK clocks the threshold was still 2.4 mV low when pulse 1 started, which read as a gain error of 0.56 % at 1M and bent the transfer.

Operating conditions
--------------------

================================ ==================================================
Condition                        Range
================================ ==================================================
supply, VDDA and VDDD            1.08 to 1.32 V
temperature                      0 to 70 C
sensor resistance                50 kOhm to 1 MOhm, in parallel with up to 20 pF
clock                            4 MHz
trim                             set once at 27 C with a 50k sensor to the code whose offset is nearest zero
================================ ==================================================

Outside 50k to 1M the converter still counts: UNDR flags a first pulse under 25 counts or a shorted electrode, and OVR a sensor far above 1 MOhm while the bias still runs. An open electrode is neither: it stops the bias, so the comparator's output stays high, pulse 1 ends at count 0 with UNDR, the comparator never falls in SHARE, so ERR is raised too, and CODE reads 0.

Performance
-----------

Every figure below comes from one ``signoff run signoff/beard.toml`` of the project at its present state, at the three corners of the specification: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 70 C, resistors and capacitors bcs). The run is the one that ``.ci/run`` made on a fresh clone of this release. In the transistor benches the gain core (gain_ota, gain_divider, trim_dac) is its extracted layout with the kit's n-well diode on each drawn divider well, and every other block its schematic with estimated wire loads. The model's figures come from block runs made in the same way at the same corner. An empty cell is a corner that the row does not name.

====================================== =============================== ================ ========== ========== ========================================
Row                                    Limit                           tt               slow_cold  fast_hot   Bench and view
====================================== =============================== ================ ========== ========== ========================================
linearity, 50k to 200k                 at most 0.5 %                   0.070 %                                convert, transistors
ratio 200k/50k                         3.96 to 4.04                    3.9972           3.9930     4.0041     convert, transistors
power at 50k                           at most 10 uW                   6.07 uW                                convert, transistors
drift at 100k                          at most 100 ppm/C (stretch 40)  20.5 ppm/C                              drift, transistors
offset after trim, worst of 30 samples at most 0.4 mV                  0.293 mV                               offset, transistors, 30 mismatch samples
gain-loop margin                       at least 55 deg                 86.4 deg         88.6 deg   88.3 deg   stability, transistors
buffer margin, idle                    at least 55 deg                 59.5 deg         59.8 deg   58.2 deg   stability, transistors
buffer margin, precharge               at least 55 deg                 79.3 deg         64.8 deg   81.4 deg   stability, transistors
start-up at 50k                        at most 200 us                  11.7 us          14.1 us    9.7 us     startup, transistors (no gain core)
start-up at 1M                         at most 200 us                  52.9 us          50.7 us    69.5 us    startup, transistors (no gain core)
INL, 50k to 1M                         at most 0.25 % FS (stretch 0.1) 0.121 % FS       0.073 % FS 0.115 % FS model
50k width, model against transistors   at most 0.5 %                   0.44 %           0.33 %     0.34 %     model and transistors
controller bench                       0 failures                      0                                      logic, RTL around the model
reset test                             0 unknown outputs               0                                      logic, RTL and Yosys netlist
routing                                0 violations                    0                                      flow, routed layout
setup slack, slow / fast Liberty       at least 0 ns                   24.17 / 24.65 ns                       flow, routed layout, 5 % derate
hold slack, slow / fast Liberty        at least 0 ns                   0.304 / 0.098 ns                       flow, routed layout, 5 % derate
gain-loop margin, drawn core alone     at least 55 deg                 86.4 deg         88.6 deg   88.3 deg   gain_loop, extracted core alone
====================================== =============================== ================ ========== ========== ========================================

Every row is met. The linearity, ratio, drift and INL figures, the plots and the widths and codes below are for nominal devices, with the trim at its mid-scale code 32. On a mismatched chip the trim leaves an offset that moves with the sensor current, because the trim DAC's unit follows the bias current while the input pair's gm/I and its own mismatch change with inversion, so after the trim the reading bends between 50k and 200k; the offset row is met because it is read at the trim's own sensor, 50k. The stretch INL of 0.1 % FS is missed at tt by 0.021 % FS and at fast_hot by 0.015 % FS. The stability bench holds each closed bootstrapped switch's gate at the level that a transient of the cell gives once boosted, and runs the buffer at the corner's own threshold. At every crossing of 1.08, 1.2 and 1.32 V with 0, 27 and 70 C for tt, ss and ff, with passives of the same corner, it gives the buffer at least 63.2 degrees while it precharges C_r and 57.8 degrees idle, and the gain loop at least 82.1 degrees; with ss transistors and fast passives the buffer has 59.6 and 57.1 degrees (``make margins``, gain core extracted and the other blocks schematic, ``doc/runs/margins.txt``). The margin while precharging comes from XRISO, a 12 kOhm resistor between the precharge switch and C_r, which keeps the zero of the loaded output at or below 2.7 MHz whatever the switch's boosted resistance. The last row comes from ``signoff run signoff/gain_core.toml``, which also finds the drawn core free of DRC errors and its LVS clean. The flow's slack is one figure for each Liberty corner, so it stands in the tt column.

The edge-timed widths and codes of the convert bench in the same run:

====== ==================== ==================== ====================
Sensor tt                   slow_cold            fast_hot
====== ==================== ==================== ====================
50k    11.410 us, CODE 46   12.563 us, CODE 50   10.290 us, CODE 41
100k   22.802 us, CODE 91   25.091 us, CODE 100  20.573 us, CODE 82
200k   45.609 us, CODE 182  50.165 us, CODE 201  41.201 us, CODE 165
====== ==================== ==================== ====================

.. image:: transfer.png

The model's CODE at 1M is 918, 1007 and 828 at tt, slow_cold and fast_hot. The scale of the result follows C_r at each corner, because the code counts 44.96·C_r·R in clock periods.

.. image:: inl.png

The model's INL is a sawtooth of about 0.07 % FS with a small bow. The sawtooth is the rounding of pulse 2, which is counted on its own clock grid, so it remains in every code transition level even with every analog error at zero. The bow is what is left of the analog errors that grow with R. The same rounding lets CODE step back by one as R rises. On an even sweep a quarter of a code apart the model's CODE stepped back 73 times in 3489 conversions at tt, 86 times in 3829 at slow_cold and 62 times in 3149 at fast_hot, about once in every 11 to 13 codes (``model`` bench, same run).

.. image:: drift.png

The 100k width moves by 20.5 ppm/C from 0 to 70 C on nominal devices, with the divider's well diodes in the benches. After a trim at 27 C, mismatch samples drift by far more, and that is listed below.

.. image:: startup.png

The reference current settles within 1 % in 14 us at 50k and 70 us at 1M at the slowest corner, well inside WAKE.

Layout
------

The gain core (OTA, divider string and trim DAC) is drawn by a gdstk script and signed off on its own, with DRC, LVS and its gain loop on the extracted netlist. The divider's hundred devices sit in one row of twenty n-wells, two wells of five devices a position in mirrored order about the row's centre, each well tied to its position's source.

.. image:: gain_core.png

The controller goes through the kit's OpenROAD flow on sg13g2_stdcell. It holds 1581 cells on 53900 um² of core.

.. image:: beard_ctrl_layout.png

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the comparator's input noise is an estimate from ``.noise`` at its trip point. It is 134 to 219 uV rms over the corners and both sensor ends, mostly flicker noise of the input pair. Divided by the ramp slope at each crossing and taken twice, it adds 0.063 to 0.079 % of the width rms, about 0.65 to 0.69 counts rms at 1M (noise bench, schematic, ``doc/runs/noise.txt``). Flicker noise slower than the time between the two crossings is common to both and cancels, so the figure is probably high. The noise of the ramp current is not included. Nor is the noise sampled onto C_h with the threshold, and it does not cancel: both pulses are proportional to V_th, so it scales the whole width of that conversion.

Power-up and the electrode
--------------------------

After a supply ramp the threshold is within 0.2 mV of its settled value after 0.91 ms (1M) and 0.66 ms (50k) at tt, 0.55 and 0.14 ms at fast_hot, and 18.8 and 13.7 ms at slow_cold (``make power-up``, gain core extracted, reference from the end of a 120 ms record, ``doc/runs/power_up.txt``). WAKE lasts 20 ms, which covers the slowest of these with 1.2 ms to spare. From a supply ramp at 100k and tt the first conversion gives CODE 91 with a width 0.2 ns from that of a conversion from the settled gain stage (``make first-conversion``, gain core extracted).

When the electrode is lifted while the bias runs and put back 50 ms later, or attached 5 ms after the supply ramp, and its 20 pF of pad and cable capacitance leaves and comes back with it, the reference current is back within 1 % after 5.1 to 14.3 us at 50k and 56.3 to 84.1 us at 1M over the three corners (``rearm`` bench, schematic, same run as the performance table; its contact switch sits between SENSE and the sensor with its capacitance). These figures hold only under that condition. The pad and cable capacitance stays on SENSE when only the skin contact is lost, and then the bias can stay off for milliseconds after contact at slow_cold, so a conversion soon after the electrode returns can read low. A conversion started while the electrode is off ends with UNDR, ERR and CODE 0, and the next START then runs WAKE again, 20 ms, before its conversion counts.

A shorted electrode raises UNDR. In a short the beta multiplier runs away, the gain stage's output rises to 0.90 V and RAMP stops at 0.70 V below it, so the comparator alone would let the conversion run on to OVR. The short detector compares a sixteenth of the bias current with a fixed sink and raises SHORT once VBP collapses, within 3.1 us of the short and low again within 1.9 us of its release, and the controller then ends pulse 1 at once with UNDR and CODE 0. The detector trips between 5k and 10k at tt and between 10k and 15k at slow_cold and fast_hot, and stays low from 15k up at every corner. Whole conversions from a supply ramp with a 1 ohm and a 1 kOhm sensor end with UNDR and CODE 0 at every corner. It adds 54 nA to the 50k supply at tt and 116 nA at fast_hot (``make short``, gain core extracted and the other blocks schematic).

A shorted electrode is not limited. With the sensor under 1 kOhm the analog supply draws 51 uA at tt, 33 uA at slow_cold and 75 uA at fast_hot, against about 5 uA during a 50k conversion (``make short``). The bias is back within 5 us at 50k and about 95 us at 1M when the short goes.

Open items
----------

These items are not met and stay listed in ``signoff/pending`` with the attempts made on each:

- Precharge residue: the buffer leaves C_r -0.013 and -0.027 mV off V_th at tt, +0.076 and +0.072 mV at slow_cold and -0.861 and -0.132 mV at fast_hot (1M, then 50k), against 50 uV (``make residue``, schematic, ideal V_th). At fast_hot and 1M the buffer is still moving at the end of the precharge. The model carries the buffer's offset at each sensor, so the INL above includes it.
- Drift after a 27 C trim: five mismatch samples trimmed at 27 C drift by -431 to +116 ppm/C at 100k, four of them over 100 ppm/C (``make trimmed-drift``, gain core extracted and the other blocks schematic). The trim DAC's step is proportional to temperature while the input pair's offset is not, so a sample drifts by about 70 ppm/C for each millivolt its trim removes (``doc/runs/trimmed_drift.txt``).
- Short limit: the supply current into a shorted electrode, above.
- The divider's well leakage at slow_cold has no figure, because the operating point of the ``wells`` bench falls back to a transient one there. The kit's n-well diode of each drawn divider well is in every bench that holds the divider, solved at gmin 1e-16. With them V_th/V_R rises by 568 ppm at tt and 70 C, about 8 ppm/C on the drift, and by 144 ppm at fast_hot (``make wells``, divider extracted).
- With every analog error at zero the model's INL is 0.088 % FS at tt, not under 0.01 %, because of pulse 2's own rounding.
- Only the gain core is drawn. The beta multiplier, the buffer, the comparator, the switches and the capacitors are simulated from their schematics with estimated wire loads.

Use
---

You set TRIM once at 27 C, with a 50k sensor, to the code whose offset is nearest zero, as the offset bench's search does. Hold RST_N low while the supplies come up, release it, and wait for DONE, which rises about 20.8 ms later with the first valid conversion. A rising edge on START begins a conversion, and START is ignored until DONE. Read CODE while DONE is high, and treat it as valid only with OVR, UNDR and ERR low. CODE converts to resistance as R = CODE·T_clk/(44.96·C_r). Because C_r varies by about ±10 % with process, you will need a one-point calibration against a known resistor to set the scale. That formula and calibration hold for nominal devices. On a mismatched chip the offset left by the trim changes with the sensor current, so the reading bends between 50k and 200k, and a one-point calibration does not remove the bend.
