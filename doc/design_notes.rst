Design notes
============

Each entry is a failure met while building the converter, with its cause and its fix or its state, and names the run behind its figures. Runs marked "scratch deck" were made by hand decks that the project does not keep, and they simulate every block from its schematic. A bench run simulates the gain core from its schematic unless the entry says "gain core extracted", and the other blocks always from their schematics. The ``betamult_op`` and ``startup`` benches hold no part of the gain core.

Sensor voltage 45 % high
------------------------

The first beta multiplier read 52 mV on SENSE at 50k against the 35.8 mV of U_T·ln 4. Removing the start-up injector left it unchanged, so the start-up branch was not the cause. The cause was DIBL in the thin-oxide 1:4 pair at L = 1 um, whose 1x drain sat at 0.03 to 0.1 V while the 4x drain sat at 0.65 to 0.85 V. A scratch deck of the pair alone gave a 4x/1x current ratio of 1.73 with those drains and 1.20 with equal drains, and at 1M the 1x device also left saturation. A longer thin-oxide channel did not help. The pair is now sg13_hv_nmos, w = 40 um, l = 1 um, which puts NG at 0.33 to 0.62 V. V(SENSE) reads 37.8 mV at tt and 27 C (``betamult_op`` bench).

Mirror ratio moved with the sensor
----------------------------------

With a single output cascode at I/5, the output stack ran at a different V_DS from the mirror's diode side, and IRAMP/I moved by 0.4 to 0.8 % between 50k and 1M. The output cascodes are now five unit cascodes in series, matching the five series output units, so the stack sees the V_DS of the diode side. The ratio then moved by 0.12 % at tt and 0.23 % at slow_cold (``betamult_op`` bench, read at the end of a supply ramp); see "Mirror ratio at ff and low supply" for its present figures.

Beta multiplier "second state" was a fallback snapshot
------------------------------------------------------

A plain ``.op`` of the beta multiplier with its steer load once gave V(SENSE) = 45.6 mV at 1M with VBPC high and the 1x mirror device in triode. That point breaks the current balance at SENSE by 40 nA, which the 20 pF sensor capacitor carries. With the steer dumping, RAMP has no DC path, the ``.op`` failed, and ngspice fell back to a transient operating point that stopped before the 1M sensor settled. A scan that forces NG and meters the current into the 1x drain crosses zero once, stably, at every corner and sensor, so the block has one DC solution. An ``.op`` with ``rshunt=1e12`` reaches the intended state from starved, dead and high starting guesses, and a transient started from the snapshot settles at 37.66 mV at tt (scratch decks, schematic). The circuit is unchanged.

Steering step and the ramp switch
---------------------------------

When the ramp is released, the steer's IN node falls from the dump level to RAMP and the switches inject their gate charge. The part of the step that differs between the two pulses is proportional to 0.9·V_th, so it only scales the result. Fitting t1 - t2 at 50k and 1M splits the error into a fixed part of -0.12, +0.91 and -0.57 ns at tt, slow_cold and fast_hot, against the 5 ns budget, and a scale term of -0.35 to -0.41 %. The step of each pulse (about 60 ns at 50k) cancels in t1 - t2 (scratch deck with a kit buffer on EN, schematic).

The same deck showed that at slow_cold and 50k the 0.5 um ramp switch lost its overdrive to body effect near V_th. IN rose to 1.0 V and the slope of pulse 2 fell by 15 %. The ramp switch XSO is now 4 um wide and drops 21 mV at RAMP = 0.353 V. Its leakage onto RAMP is unchanged (1.81 pA at fast_hot, ``leakage`` bench, gain core extracted). A full-size dummy switch driven by the complement cut the step of pulse 1 to a third but moved the fixed part to -3.3 ns, so it was not kept.

Gain loop not settled at the end of TRACK
-----------------------------------------

In the first whole conversions, V_th was 0.319 V at 50k against 10·V(SENSE) = 0.377 V, and the linearity error read 9.7 % (``convert`` bench at tt). Two causes were found. The hold capacitor started from the level that the operating point gave a floating node (0.73 V), and the gain loop could not pull it down within the bench's shortened WAKE. The loop itself was slow because each divider diode is about 6 Gohm at 5.7 pA, so the tap lagged VREF by milliseconds and the input gate capacitance on the tap cut the fast feedback factor to about 1/80. Every kick on C_h then left a slow tail. After the hold switch closed again at the end of the recharge clocks, V_th was 0.66 mV high at 50k and 0.38 mV low at 200k when the ramp started, and the linearity error was still 0.61 %.

The divider now has a 0.3 pF capacitor across each diode, so its fast ratio is also close to 1/10 and the loop recovers at the OTA's own speed. The gain-loop margin at tt went from 42.5 to 94 degrees (``stability`` bench; the 94 degrees were later found to be read at a wrong operating point, see "Stability deck operating point"). The convert bench starts C_h at the settled VREF, which a gain-stage operating point gives at the same sensor, code and temperature, because the bench's shortened WAKE is far shorter than the power-up settling of the hold node. With both changes, V_th at the ramp start is within 0.2 mV of the settled VREF at every resistance, and the linearity error was 0.41 % (``convert`` bench at tt). The power-up settling is in "Gain stage settles for milliseconds after power-up".

Ideal preload switch stopped the transient
------------------------------------------

A first way to start C_h at V_th was an ideal ngspice switch from VREF to C_h, opened during reset. Its jump from 1 kOhm to 1e16 ohm made the transient stop with "Too many iterations without convergence" (``convert`` bench at tt). The bench now sets ``.ic`` on C_h, RAMP and C_s instead, with the C_h value from an operating point of the gain stage.

Gain-stage operating point fails at slow_cold
---------------------------------------------

The convert bench's gain-stage operating point (a temperature sweep from 27 C to 0 C) and the stability deck's operating point both fell back to a transient operating point at slow_cold, so the ratio and the three margins had no figure there (sign-off run, gain core schematic). The nodesets and tolerances that the offset bench uses at tt were not enough at ss and 1.08 V. The repairs are in "Stability deck operating point", "Divider string stops Newton at slow_cold" and "Whole-converter operating point at slow_cold".

Orphaned ngspice runs after a failed conversion
-----------------------------------------------

When one of the three conversions failed, the convert bench exited and left the other two ngspice processes running. The bench now kills the runs that are still going when one of them fails.

Folding sinks in triode at 50k
------------------------------

Low-W/L lv NMOS sinks that reach V_GS = 0.28 V at 1M rise to 0.58 to 0.71 V at 50k, where their V_DSsat exceeds the folding-node voltage. That gave a gain of 10.7 and 2.5 mV of offset at 50k (scratch deck, tt). The sinks are now sg13_hv_nmos 8u/2u, which sit at 0.47 V at 1M while staying near weak inversion at 50k.

Cascode bias branch did not track the current range
---------------------------------------------------

An I/8 diode of 0.5u/10u set the OTA's cascode gates, and the folding nodes went from 0.12 V (1M) to 0.17 V (50k) with the sinks unsaturated at 50k. The cascodes now share the sinks' gate as two 0.5u/10u lv devices in series, which puts the folding nodes at 0.16 V (50k) and 0.23 V (1M) at tt and removes a bias branch (scratch decks).

Divider ratio scattered with long devices
-----------------------------------------

With 2u/8u divider devices (1.5 pA) the tap ratio moved by up to 0.14 % between operating points, and the operating point did not converge at reltol 1e-5. With 3u/3u devices (5.7 pA at tt) the scatter is under 1e-4 (scratch decks).

Divider current spans three decades
-----------------------------------

The string carries 0.19 pA at slow_cold and 218 to 223 pA at fast_hot, and it draws that current from OUT. The input pair supplied it as an offset that grew with R, from +0.05 mV at 50k to -0.47 mV at 1M at fast_hot, which bent the transfer into a model INL of 0.354 % FS there (``model`` bench, gain core extracted). Three lv PMOS devices of the divider's size, with gate, source and well on VDDA, now return that current into OUT. At V_SG = 0 each carries 0.39 of a divider device's channel current at every corner. The offset change from 50k to 1M is -0.043 mV at tt, +0.052 mV at fast_hot and -0.089 mV at slow_cold (scratch decks, schematic), and the model INL is 0.097, 0.080 and 0.104 % FS at tt, slow_cold and fast_hot (``model`` bench, gain core extracted). About 2.5 units would match the string better. A series pair or a narrow device as the half unit stopped the stability deck's operating point at slow_cold, so three full units are used, which return 1.3 times the string's current at fast_hot. Because ngspice draws mismatch in netlist order, the added devices shift the draws of every device after them, so a mismatch sample is no longer the circuit of the same sample in earlier records.

At 50k the folding nodes sit 3 to 8 mV apart, because the mirror node runs 0.2 to 0.3 V above OUT. That leaves +0.06 to +0.11 mV of offset at 50k, which falls to about +0.02 mV at 1M, and it sets the remaining change at slow_cold.

Operating point failed at 0 C
-----------------------------

The divider carries about 1 pA cold, and with the default gmin and abstol the gain stage's operating point did not converge at 0 C. ngspice then used a transient operating point, which left the divider unsettled (31.8 mV of offset in one run). The offset bench sets nodesets and ``gmin=1e-14 abstol=1e-14 itl1=500``, reaches 0 and 70 C by a temperature sweep from 27 C, and fails on any fallback to a transient operating point. The stability bench first used ``rshunt=1e12`` instead, which loaded the divider nodes with about 0.4 pA each (see "Stability deck operating point").

Trim step 0.9 mV at 50k
-----------------------

A 10u/2u hv PMOS input pair sits in moderate inversion at 50k, so its gm per current was low and the trim step grew to 0.9 mV. A 20u/1u pair and 20 reference diodes (unit I/320) give 0.54 mV at 50k and 0.51 mV at 1M at 27 C (scratch decks).

Comparator tail headroom at slow_cold
-------------------------------------

With a 1u/0.5u input pair whose bulk sat on the tail, the comparator's tail current fell 1 % below its low-input value at a common mode of 0.32 V at slow_cold, below V_th there. A 2u/0.25u pair of the same 0.5 um² gate area sits about 30 mV lower in the magnitude of V_GS and moved that point to 0.35 V (scratch deck, 50k bias). It is still the tightest margin in the comparator.

Buffer drive-mode offset from device geometry
---------------------------------------------

A 10 um long load diode and a short second-stage NMOS gave the buffer 25 mV of offset in its drive mode. Devices of different length sit at different V_GS for the same current density. The second stage and the load diode are now copies of the 0.5u/2u mirror device, four in parallel and four in series, and the precharge residue is +0.46 mV at 50k and -0.69 mV at 1M (scratch deck, tt, with a stand-in switch). This is still far over the 50 uV budget.

Buffer drive mode isolated from C_r by an unboosted switch
----------------------------------------------------------

The stability deck once gave the buffer 14.9 degrees in drive mode at 50k, with the crossover at 36 MHz. The deck's operating point left the closed precharge switch unboosted, at about 457 kOhm, which isolated C_r (see "Unboosted switches in a combined loop deck"). The deck then held each closed switch's gate 0.93·VDDA above its switched node, and the margin was 63.5 degrees at tt (``stability`` bench, gain core extracted). The gates are now held at the level a transient of the cell gives (see "Buffer precharge margin at high supply and cold").

Stability deck operating point
------------------------------

A closed bootstrapped switch leaves its boost nodes with no DC path, so every operating point fell back to a transient one. The deck first set ``option rshunt=1e12``, which loads each divider node with about as much current as the string carries when cold. At slow_cold it railed VREF to 0.91 V in a gain-loop deck, and at tt the fallback had left the 1M beta multiplier at V(SENSE) = 46.1 mV, so the first recorded margins came from a wrong operating point. The deck then tied only the closed switches' gate nets, the idle RAMP and the drive-mode Miller plate through 1 Tohm (the closed gates are now held by sources), solves its operating point at ``reltol=1e-3``, and the post fails the run on any fallback to a transient operating point (``tests/test_loop.py``; ``stability`` bench, gain core extracted).

Divider string stops Newton at slow_cold
----------------------------------------

At ss and 0 C the string carries about 0.2 pA, and Newton at reltol 1e-4 does not converge on it, even for the string alone on a source (scratch deck). One diode's I(V) is smooth down to 1e-22 A, so the solver, not the model, is the limit. The threshold solve of the convert bench retries at ``reltol=1e-3`` and fails if that falls back too. The tap ratio then scatters by up to 0.24 % between option sets. The whole-converter deck's own operating point still falls back at slow_cold, and its transient stopped with "Too many iterations without convergence" (``convert`` bench at slow_cold, gain core schematic), until the entry "Whole-converter operating point at slow_cold".

Beta multiplier loop has no break at its ports
----------------------------------------------

A loop probe in the SENSE wire read a loop gain of about 1e-10, because the positive loop closes inside the block. The block is now a wrapper around ``betamult_core``, whose 1x diode drain and gate are separate ports, and the stability bench breaks the loop there. The loop reads 40 dB at low frequency with 45 degrees of margin at 1M (``stability`` bench at tt).

ngspice variable indexing in foreach
------------------------------------

The probe sources were first switched in a ``foreach`` loop with ``alter @vtian_$case[acmag]``. ngspice read ``$case[...]`` as an index into the variable, and the current-injection run came out wrong without an error. The alters are written out one per line.

Clock edges took the CPU time of a conversion
---------------------------------------------

A conversion at 50k took 283 to 390 CPU seconds, over the 3-minute budget. The kit buffer on the 4 MHz clock made the solver resolve about 50 time points a period, and a larger maximum step changed little. The clock reaches only the controller, so it is now a digital source. The 15 bridges that carried CODE and the flags back to analog nodes, only to be recorded, are gone too, and the bench reads them from the controller's own record. A conversion now takes 23 to 36 CPU seconds, and on the same netlist the widths at 50k agree within 1.2 ns (``convert`` bench at tt, gain core extracted). The reset, the seven switch controls and the comparator still pass through kit buffers.

d_cosim ran ahead of a failed step
----------------------------------

With a digital clock and no analog time point on its edges, d_cosim cut a step short at every change of a controller output. When the shortened step then failed, the log showed "Error: time reversal ... in Icarus Shim VPI". A bridge copy of the clock onto an analog node gives the solver a point on every edge, and no conversion has shown the message since (scratch decks, and ``convert`` bench at tt with the gain core extracted).

Whole-converter operating point at slow_cold
--------------------------------------------

Even at reltol 1e-3 the whole deck's operating point fell back to a transient one 13 times at slow_cold, the comparator's bridge output did not converge, and the transient stopped. The threshold solve now writes every node of the gain stage, and the conversion deck holds the divider string, TAP and VREF at those values through its operating point, which then converges at reltol 1e-4. Any fallback to a transient operating point voids the run (``tests/test_convert.py``). ratio_200k_50k reads 3.9924 at slow_cold (``convert`` bench, gain core extracted).

Threshold scatter of the cold retry (open)
------------------------------------------

At slow_cold the relaxed threshold solve gives VREF/TAP of 9.998 to 10.023 at the three resistances, about 0.25 %, and that enters ratio_200k_50k directly (``convert`` bench at slow_cold, gain core extracted). The row holds, but the figure carries that scatter.

``rusage totaltime`` prints nothing in batch mode
-------------------------------------------------

ngspice -b printed no line for ``rusage totaltime``. The benches use ``rusage time``, which prints the total analysis time.

Inline comments on device lines
-------------------------------

A ``*`` comment after a device line broke ngspice's parser. Inline comments use ``$``.

Leakage on the high-impedance nodes
-----------------------------------

The ``leakage`` bench holds each high-impedance node at its conversion level with the 1M sensor and meters every block terminal on it (``make leakage``, recorded in ``doc/runs/leakage.txt``; gain core extracted, other blocks schematic). The table gives fast_hot, where leakage is largest. C_h and the tap sit at VREF (0.433 V) and 0.1·VREF, RAMP at half of VREF, C_s at 0 V. Currents flow out of the node.

============== ================================ ============= ===================================================
Node           Terminal                         fast_hot, pA  Against its budget
============== ================================ ============= ===================================================
SENSE          gain_ota input gate (hv)         0.0001        I is 44 nA
Tap            gain_ota input gate (hv)         0.0002        string current 218 pA
Tap string     n-well junction of one device    0.30          estimate, see below
C_h            hold switch, open                0.0013
C_h            buffer input gate (lv)           0.72
C_h            comparator INN gate (lv)         1.73          2.45 pA in all, 0.55 mV/ms on 4.5 pF
RAMP           reset switch, open               4.99
RAMP           share switch, open               4.99
RAMP           precharge switch, open           0.002
RAMP           comparator INP gate (lv)         -0.25
RAMP           steer, loss to the dump          1.81          11.5 pA in all against 20 pA (I/5 is 8.71 nA)
Boost top      closed switch, A at VREF         74 V/s        gate droop; the boost lasts about 20 ms
Boost top      closed switch, A at VSS          -27 V/s       the gate rises
DAC unit       unit current against its own off 137 / 0.42    330 times its off current
============== ================================ ============= ===================================================

With four units (2.25 pF) the hold capacitor lost 0.33 mV over a 1M conversion (about 0.3 ms from the end of TRACK to the second crossing), 0.08 % of V_th against 0.05 %, nearly all of it the gate current of the thin-oxide inputs of the buffer and the comparator. C_h is now eight units (4.5 pF), which brings the droop to 0.17 mV or 0.04 %. The gain-loop margins went up (82.8 degrees at fast_hot, ``stability`` bench) and the linearity error at tt reads 0.32 % (``convert`` bench), both with the gain core extracted. The node whose leakage has no model is the divider string. The MOS models carry no n-well junction, so the divider's wells, each tied to its own source, leak nothing in the schematic or the extraction. The kit's deep-n-well diode model gives 0.30 pA at fast_hot, 0.015 pA at tt and 0.012 pA at slow_cold for one 5 um by 6 um well at 0.4 V. That is 0.14 %, 0.26 % and 6 % of the string's current at those corners. The cold figure barely falls with temperature, so it reads like a fitted floor rather than a junction, but taken at face value the wells would bend the tap ratio when cold.

The bench's starting point is solved at ``reltol=1e-3`` with ``gmin=1e-14`` and ``abstol=1e-13``. A first run at the default gmin of 1e-12 S gave 1.4 to 1.9 pA for the same well, which was the gmin conductance across the diode's junctions and not leakage.

Gain stage settles for milliseconds after power-up (open)
---------------------------------------------------------

From a supply ramp of 10 us, VREF is 282 mV (1M) and 246 mV (50k) low at tt and 290 and 252 mV low at slow_cold 512 us after the ramp. It settles in time at fast_hot (-0.061 and -0.007 mV). At tt it is within 0.2 mV after 10.3 ms, and at slow_cold it is still 259 and 226 mV low at the end of the 20 ms record (``make power-up``, gain core extracted, reference from an operating point of the same circuit). The earlier scratch decks, with every divider node recorded on the schematic, gave 303 mV at tt and 300 mV at slow_cold (1M). At the end of the ramp the OTA's tail rises to 0.45 to 0.65 V while the string is still near 0 V, and drags the tap through the input device to 47 to 70 mV, against 33 to 38 mV settled. The OTA output then rails low. The steps above the tap stay equal, so the whole error is about 15 fC of excess charge on the tap node, and only the string's picoamps remove it, over milliseconds at tt and far longer at slow_cold. WAKE (2048 clocks, 512 us) is too short, so the first conversions after power-up use a low V_th.

Four repairs were tried at tt and 1M, each in a scratch deck, and each left VREF 119 to 319 mV low at 512 us:

#. A thick-oxide PMOS across each divider device, in that device's own well, released halfway through WAKE. With its gate at VSS it never turns on at the bottom of the string. Driven to -1 V by a stand-in source it resets the string, but its release injects unevenly and leaves VREF 119 mV low.
#. The tap held at SENSE through an hv NMOS during the first half of WAKE. The OTA has no feedback while it is held, and VREF was still 192 mV low.
#. A strong replica string switched onto the tap. At 36 mV a wide lv PMOS diode carries no more current than a 3u/3u one (2.4 pA for 100u/1u against 5.3 pA), so the replica pulled nothing. A useful one would need about a thousand unit devices per position and would draw more than the OTA can supply at fast_hot.
#. An edge through a 12.9 fF capacitor on the tap to cancel the kick. The control line's own rise at power-up puts the same charge in first.

The divider's current return into OUT does not change the picture. On the schematic at tt and 1M VREF is 303.2 mV low at 512 us with it and 303.1 mV without it (scratch runs of the ``power_up`` deck), because the tap's excess charge holds the OTA output low and the return's picoamps flow into the output stage.

VREF within 0.2 mV needs the tap's charge right to about 7 aC. The repair has to give the string far more current per unit of capacitance when cold, which the present divider cannot.

Start-up post voided a judged dead bias
---------------------------------------

A beta multiplier whose start-up capacitor sat on the wrong rail gave a current still moving at the end of the 1M record. The start-up post printed the failing figure but also exited non-zero, so signoff voided the run instead of failing the row. The post now exits non-zero only for a record it cannot read, and prints 1e9 us for a bias that it judges dead or unsettled (``tests/test_startup.py``).

Divider substrate left untied
-----------------------------

The first divider extraction had an ``untied_substrate`` node with about 6 fF to each string node, because the cell holds only PMOS in wells. In simulation that node would float. A pSD tie strip on VSS now runs under the string (``signoff extract signoff/gain_core.toml gain_divider``).

pSD around thick-oxide PMOS gates
---------------------------------

The first DRC found 12 pSD.i1 errors on the input-pair row, because a thick-oxide PMOS gate needs 0.40 um of pSD around it rather than 0.30 um. The script draws 0.45 um (``signoff run signoff/gain_core.toml --only drc``).

Short Metal3 tracks
-------------------

A net that reaches a routing channel through one stub got a 0.4 um track, under the 0.144 um² minimum area of Metal3 (one error in trim_dac). Every track is now at least 0.7 um long.

Hold switch in the gain-loop bench
----------------------------------

The bootswitch block leaves its boost nodes with no DC path, and the 1 Tohm rshunt that would give them one loads the divider. The ``gain_loop`` bench of the drawn core therefore loads VREF with the switch's own hv NMOS, its gate held at VREF + 0.93·VDDA (the boost measured in a transient), and C_h behind it.

Buffer offset from the second stage's V_DS
------------------------------------------

The drive-mode offset is the current imbalance at d2 divided by the gm of XM2. XM6 ran at V_DS = OUT while the mirror ran at d1, the switched diode load settled a few mV away from d2, and the second stage's current was 0.6 % away from twice the tail's. That left +0.44 mV at 50k and -0.72 mV at 1M at tt. XM6 now has an NMOS cascode, biased from an I/4 replica of the mirror, that holds its drain at d1, and the second stage is two copies of the tail stack. A triode device from d2 to d1, gated by the cascode bias, replaces the diode load. It carries no current at balance and stays in circuit in both modes. The residue is +0.025 mV at 50k and -0.031 mV at 1M at tt (scratch transient deck, schematic, precharge switch boosted). The buffer now draws about 2.25 I instead of 1.55 I.

Gate current of the buffer's Miller switch
------------------------------------------

The closed thin-oxide Miller switch puts tens of picoamps into d2 at 1M, which is 0.1 to 0.2 mV of offset. A copy of the switch on d1 cancels it through the mirror.
Cascode bias off by DIBL at fast_hot
------------------------------------

At 1M and fast_hot the buffer's replica cascode, a diode at V_DS = 68 mV, sat 14 mV above the second stage's cascodes at 305 mV, so XM6's drain stood above d1. XM6 runs at only 2.7 U_T of V_DS there and carried about 3 % more current, which gave -0.99 mV of residue. Cascodes of 1u/2u bring the gap to 10 mV and the residue to -0.69 mV, and a 12u by 12u Miller capacitor keeps the idle margin (scratch transient deck, schematic).

Buffer residue at the corners (open)
------------------------------------

The buffer's mirror sits at a V_GS of 79 mV at fast_hot and 1M and of 340 mV at slow_cold and 50k. The first case needs the mirror saturated or XM6's drain within about 0.7 mV of d1, and the second needs d1 under about 0.23 V below a 0.334 V output. A wider mirror mended slow_cold but gave -1.2 to -4.0 mV at fast_hot. A follower that lifts the replica cascode's drain starved the replica at slow_cold. A weaker triode load raised the first stage's gain but cut the drive-mode margin to 27 to 46 degrees (scratch decks, schematic).

The ``residue`` bench now records the residue that C_r carries into SHARE, 500 ns after the precharge switch has opened, with the real steer, switches and comparator and an ideal V_th on C_h (``make residue``, schematic). From RAMP 5 mV above V_th it reads +0.046 and +0.011 mV at tt, +0.114 and +0.109 mV at slow_cold, and -0.819 and -0.118 mV at fast_hot (1M, then 50k), and a start 5 mV below moves each by at most 0.03 mV. With the switch still closed the bench reads +0.073 mV at slow_cold and 50k and at most 0.020 mV in the other cases except fast_hot and 1M, which agrees with the earlier scratch decks. At fast_hot and 1M it reads -0.78 mV with the switch closed, because the buffer is still moving at the end of the 64 precharge clocks. A longer drive took it from -0.66 mV at 10 us to -0.83 mV at 48 us (scratch run of the same deck).

The switch's opening step adds -0.115 to +0.100 mV. The precharge switch opens on the same clock edge on which the buffer leaves drive mode, and the two steps partly cancel. With DRIVE held high through the opening, the switch alone gave -0.08 to -0.38 mV (scratch runs of the same deck), so the shared edge is kept.

Buffer supply current
---------------------

The buffer draws 1.330 uA at tt and 50k in both modes, 1.76 I, within its 1.5 uA share (scratch supply deck, transient, schematic). An earlier estimate of 2.25 I from the stage currents counted the replica branch at I instead of I/4.

Comparator crowbar at the threshold
-----------------------------------

While the buffer holds RAMP at V_th, the comparator's second-stage output rests near 0.27 V, and the lv output inverter drew 1.378 uA in all, with a 6.06 uA peak at the trip point. Thick-oxide inverter devices, whose thresholds add up to about VDDA, bring the comparator to 1.135 uA with OUT high and 1.154 uA at the peak (DC sweep, tt, 50k, scratch deck, schematic).

Unboosted switches in a combined loop deck
------------------------------------------

An operating point leaves a closed bootstrapped switch unboosted, because its boost nodes have no DC path. In the stability deck the precharge switch then read about 457 kOhm instead of a few kilohms, which isolated C_r and gave the 14.9 degrees of drive-mode margin. In a transient the switch holds its gate 0.93·VDDA above A. With the boost node held there through 1 Gohm, the unchanged buffer had 71.9 to 84.0 degrees in drive mode (scratch deck, schematic). With four bias copies in one deck, the operating point could also land the 1M beta multiplier in its starved state, so single-case decks are preferred.

Sensing RAMP behind the precharge switch
----------------------------------------

Feeding RAMP back through a second bootstrapped switch removes the switch resistance from the loop, and with it the phase lead of the R_on·C_r zero. It gave 58.4 degrees at tt and 50k against 83.6 for the unchanged buffer, and it puts one more switch on RAMP, so it was not adopted (scratch deck, schematic).

Mirror ratio at ff and low supply
---------------------------------

At ff, 1.08 V and 70 C, IRAMP/I moved by 0.324 % from 50k to 1M, over the 0.3 % budget (``make crossings``). Holding the IRAMP node anywhere from 0.034 to 0.5 V changed this by about 0.04 %, so the steer load was not the cause. VBP - VBPC sets the V_DS of the reference unit and the output stack: 124 mV at 1M, at the reference unit's saturation edge, and 390 mV at 50k, with its cascode in triode, and the five-unit series stack does not follow one unit's current as V_DS and current change. The cascode bias is now 3I/20 through a 0.3u/33u diode, and the change is at most 0.185 % at every corner and crossing (``betamult_op`` bench). Holding VBP - VBPC at one value for both sensors made it worse (0.5 to 0.76 %). Slow_cold and ff at low supply pull in opposite directions by about 0.35 %, and 2 um of diode length moves the ratio by about 0.07 %, so the ratio must be rechecked after any change to these two devices. The bias now draws about 2.35 I instead of 2.3 I (from the device sizes, not measured).

Start-up slowed by a long cascode-bias diode
--------------------------------------------

A 0.3u/48u cascode-bias diode at I/10 met the ratio, but start-up at slow_cold took 186 us at 1M against the 200 us limit (``startup`` bench). At 3I/20 through 0.3u/33u the same ratio starts in 94 us.

Ramp mirror ratio drift
-----------------------

A single-unit reference diode against the five-unit series output stack gave IRAMP/I = 0.2016 with +46 ppm/C from 0 to 70 C, and mismatch spread that drift by 31 ppm/C (1 sigma, 40 draws, 100k, tt, scratch deck, schematic). The reference diode is now five parallel copies of the output string, which makes the ratio 1/5 by construction: 0.1999, +1.4 ppm/C nominal and 18.7 ppm/C of spread. The drift bench's nominal figure went from 36.9 to 6.5 ppm/C and the linearity error at tt from 0.32 to 0.15 % (``make trimmed-drift``, ``convert`` bench, gain core extracted). Every bias copy now carries 0.992 I instead of I, and the mirror holds 30 unit gates instead of 6. Scaling every unit to 6u/12u gave 10.5 ppm/C of spread but raised every bias copy by 6.2 %, so it was not kept.

Trimmed samples converted on another draw
-----------------------------------------

ngspice draws the kit's mismatch one instance at a time in netlist order. One lv NMOS placed ahead of the gain stage moved a sample's threshold from 0.392 to 0.284 V, while the same device placed after every block moved it by 25 uV (scratch decks). The drift bench's trim deck (the gain stage alone) and its conversion deck therefore gave one mismatch sample two different circuits, and in the conversions V_th moved by -1.0 to +10.8 mV, input-referred, away from the trimmed solve. The front end is now the first instance of the conversion deck, and the drift bench searches the trim and solves the threshold on a deck that holds the same front end in its TRACK state (hold, ramp reset and C_s reset closed, their boost gates tied through 1 Tohm), so every sample is one circuit. On nominal devices V_th at the ramp start lies within 0.05 mV of the solve at 0, 27 and 70 C (``drift`` bench at tt, gain core extracted).

Front-end operating point needs the relaxed solve
-------------------------------------------------

With the whole front end in TRACK, gmin and source stepping failed at reltol 1e-4 on most trim codes even at tt, and the solve falls back to reltol 1e-3, which gave the same offsets as the tight solve to 0.1 uV where both converged. A temperature sweep from 27 C of the whole front end had not finished after 2.4 CPU minutes, so that deck solves each temperature directly, which takes seconds (``drift`` bench at tt, gain core extracted). The relaxed retry now sets the solve's temperature as well; before, it ran at the corner's own temperature, which only mattered for a retry at 0 or 70 C on the tt corner.

Trimmed samples drift after the trim (open)
-------------------------------------------

With each sample one circuit, five trimmed samples drift by -141, -110, -102, -62 and +82 ppm/C at 100k, against 7.3 ppm/C on nominal devices (``make trimmed-drift``, gain core extracted). The bench splits each figure into V_th/V(SENSE) at the ramp start and the rest. The gain share runs from -209 to +51 ppm/C, and the sample with the largest gain at 27 C (10.33) drifts most. The trim nulls TAP - SENSE, the pair's offset, but not the tap ratio. Each divider device drops 36 mV, proportional to temperature, plus its own threshold mismatch, which is flat, so a ratio error of a few percent at 27 C shrinks as V_R grows. The DAC's step also grows with temperature while the pair's offset does not, as the architecture's Budgets foresee. Divider devices of 6u/6u, four times the area, were drawn and tried: the samples drifted by -115 to +128 ppm/C with the gain share still at -223 to +97 ppm/C, so the divider is not the only cause, and the gain loop's operating point no longer converged at slow_cold. The 3u/3u devices were kept (``make trimmed-drift`` with the larger devices, gain core extracted).

The record was made again after the divider's current return was added to the OTA, which shifts every later mismatch draw. The five samples now drift by -667, -433, +20, +49 and +408 ppm/C, and their V_th/V(SENSE) share follows the untrimmed offset: the three worst need trim codes 18, 22 and 40, 8 to 14 codes from mid-scale. That is the drift the architecture's Budgets foresee for a PTAT trim step against a flat pair offset, about 70 ppm/C a millivolt, so the trim step rather than the divider sets these samples (``make trimmed-drift``, gain core extracted).

Buffer offset in the trimmed drift (open)
-----------------------------------------

Under mismatch the precharge residue is -7.2 to +6.1 mV. Against a V_th that rises with temperature, that is up to 76 ppm/C of width drift (``make trimmed-drift`` records, gain core extracted).

Threshold still recovering when pulse 1 starts at 1M
----------------------------------------------------

Opening the hold switch for the 4 recharge clocks at the start of TRACK kicks VREF down by about 50 mV, and closing it again pulls C_h down by 2.6 mV at 1M and fast_hot. The gain loop, loaded by C_h with a feedback factor of 1/10, recovers from that with a time constant of about 110 us at 1M, so after 256 TRACK clocks V_th was still 2.4 mV (0.56 %) low when pulse 1 started. That is a gain error that grows with R. At fast_hot the transistors' width per ohm was 1.54 % smaller at 1M than at 50k (``make convert-1m`` record, 202.145 us, against the ``convert`` bench's 10.265 us at 50k). TRACK_CLOCKS is now 2048 (512 us). The 1M width at fast_hot went to 203.023 us, 1.11 % short of the 50k width per ohm, and V_th at the ramp start sits 0.58 mV below the gain stage's own solve, where it had flattened by 400 us (``convert_1m`` bench in a scratch run folder, gain core extracted). A conversion now takes about 2200 clocks at 50k and 3300 at 1M.

Model comparator lost its pending events
----------------------------------------

The first model scheduled each comparator crossing and each output edge from a forked process that checked an event number held in an automatic variable of the task that forked it. Icarus does not keep such a variable alive once the task returns, so a stale event could fire. One conversion in a sweep of 24 ended pulse 1 at 0.10 V instead of V_th, and read CODE 42 with ERR at 238.65k (model bench at tt). Each pending event now lives in module variables, and its timer block is disabled and restarted whenever a new time is set. The same sweep has no flag, and the controller's self-checking bench still passes every check.

Zero-error INL of the transition levels
---------------------------------------

With every analog error set to zero the model's INL from 64 transition levels is 0.074 % FS at tt, not under 0.01 %. At each step of N1 the transition level carries the fractional part of pulse 2's own count, because pulse 2 is counted on its own clock grid and starts on a clock edge. That rounding is up to one count over the span of about 850 counts, and it does not average out, because the conversion is deterministic. Transition levels still halve what a mean over clock phases gave. The pytest case that asks for under 0.01 % at each corner stays in ``tests/test_model.py`` as a listed miss.

Front-end operating points of the model bench at slow_cold
----------------------------------------------------------

The model bench first solved the whole front end with its gain loop closed, RAMP and C_h held by sources. At slow_cold that operating point failed at 200k even with the relaxed tolerances, and with the buffer in its drive mode it failed at 50k and left the later AC runs on a fallback point (C_r with C_s read 7.7 pF). VREF is now held at the gain stage's own solve, the gain stage's figures come from that solve, and the buffer's offset is read in the comparator's deck on the betamult's own bias. At slow_cold the gain stage's solve needs reltol 1e-3, and its VREF/TAP then scatters between 9.991 and 10.021 over the five sensors where tt and fast_hot give 10.0000. Tighter tolerances, smaller gmin and abstol, and nodesets from the relaxed solution all fell back to a transient operating point (scratch decks, gain core extracted). The transistors' conversions start from the same solve, so the model and the transistors share that scatter.

Planted circuit fault for the model
-----------------------------------

A ramp-mirror slip was wanted, one whose ratio moves with R. One unit cascode in place of the five in series starved the mirror at 1M (ratio 0.056), and the gain stage's operating point failed, so the model bench gave no figure and the fault was not counted as caught. A cascode-bias diode drawn 2 um long instead of 33 um moved the ratio by 3 % from 50k to 1M, but it also moved the gain stage's offset the same way, and the INL stayed at 0.24 % FS at tt and 0.18 % at fast_hot (scratch copies of the project, ``model`` bench). The fault kept is a thin-oxide dump switch in the steer, whose off current is lost from I/5 while the ramp runs. It reads 4.51 % FS at fast_hot, but only 0.18 and 0.08 % FS at tt and slow_cold, where thin-oxide leakage is small, so the INL row catches it at fast_hot alone.

Controller reset test sees X only before the first clock
--------------------------------------------------------

In the RTL, the ``default`` branch of the state ``case`` moves an unknown state to WAKE at the first clock edge even with RST_N high. A first reset test that sampled after 4 clocks saw only 15 of 23 outputs unknown before reset. The test now samples before the first edge, where all 23 are unknown, and it also runs on the Yosys netlist with the kit's cell models, where an unknown state persists. After RST_N no output is unknown in either view (``logic`` bench).

Comparator input left untimed in the flow
-----------------------------------------

A maximum delay alone on the ``comp`` port gave it no clock, so ``check_setup`` reported a missing input delay and the synchroniser's first flop as an unconstrained endpoint. With the 50 ns input budget of the other ports added, the 25 ns bound was missed by 25.4 ns, because OpenSTA counts the input delay inside the bound. ``comp`` now has a zero input delay, the 25 ns maximum delay and no hold check, and ``check_setup`` is clean at both Liberty corners (``flow`` bench). With ``CTS_BUF_DISTANCE`` at 100 um the clock root also drove 16 leaf buffers against the Liberty's fanout limit of 8; at 50 um the tree has 27 buffers and no slew, capacitance or fanout violation.

Comparator noise estimate
-------------------------

A DC servo that held the comparator's output at mid-supply (a gain of 10 from OUT to INP through 1e12 H) worked at tt, but at slow_cold every operating point fell back to a transient one. The noise bench now finds the trip point by bisection over 30 plain operating points, and OUT lands within 0.3 mV of mid-supply at all three corners. The 2u/0.25u input pair makes 56 to 94 % of the output noise as flicker noise (``noise`` bench, schematic).

State register re-encoded one-hot
---------------------------------

Yosys recognised the controller's state register and re-encoded it one-hot in seven flops, so the RTL's ``default`` branch gave no way out of a state with every bit low. START also reached the state and timer flops without a synchroniser, so an edge that one flop caught and another missed could leave the controller in that state, with DONE low and the hold switch open. START now passes a two-flop synchroniser with an edge detect, and the state register keeps its binary encoding (``fsm_encoding = "none"``), whose one illegal value, 7, decodes back to WAKE. The ``logic`` bench forces 7 onto the D inputs of the three state flops of the Yosys netlist, simulated with the kit's cell models, and sees WAKE from the next clock, CLEAR for the first 200 of 80000 WAKE clocks, and CODE 180 against 179.84 at 200k from the model. In scratch copies of the controller, removing the attribute brought back the one-hot flops and the bench stopped without its figure, and removing the ``default`` branch left the forced state stuck until the bench timed out.

Zero-delay netlist glitches under the model
-------------------------------------------

The first gate-level run around the model read CODE 0 with ERR at 200k, even in the first conversion after reset. The zero-delay netlist glitched its switch controls when SHARE gave way to RAMP2 (RESET_SW, HOLD_SW and DONE rose for no time at all), and the event-driven model acted on each glitch, so the ramp was reset and charge was shared again. The gate-level bench then handed the model the switches as they stood at each falling clock edge. The cause was in the controller, whose switch controls were decoded from the state and the timer without an output register, so in silicon they could glitch for a gate delay at the same edges.

Every switch control and DONE is now the output of a flop. The controller decodes them from the next state and the next timer value, so they change at the same clock edge as before, and their reset values are those of the first WAKE clock. The kit's one flop with a set input is a dont_use scan cell, and Yosys built the four outputs that reset high (RESET_SW, SHARE_RESET_SW, HOLD_SW and CLEAR) from a reset flop and an inverter. A flop map, used by the logic bench and the flow alike, takes them from Q_N of sg13g2_dfrbp_1 instead. The logic bench traces each of the nine ports of the Yosys netlist back to a flop, and the gate-level bench now connects the model to the netlist directly and counts pulses of no width on the nine outputs.

====================================== =================== ==================
Gate-level netlist, 200k               previous controller registered outputs
====================================== =================== ==================
ports driven straight by a flop        0 of 9              9 of 9
pulses of no width on the nine outputs 24                  0
CODE after reset and after state 7     180, 180, 180       180, 180, 180
====================================== =================== ==================

The figures come from the ``logic`` bench (zero-delay netlist with the kit's cell models), the previous controller's from the same bench on a scratch copy. With today's synthesis the previous netlist gave the right codes even when connected directly, so the glitches are no longer what broke the first run, but they were still there. DONE now leaves its flop at the same clock edge as CODE, where before it followed the state flops through gates. A reader should therefore take CODE on a clock edge while DONE is high, not on DONE's own rising edge.

Through the OpenROAD flow the block keeps positive slack at both Liberty corners with the 5 % derate, with 0 route and 0 electrical violations, and its final netlist passes the same trace with one output buffer after each flop (``flow/run.sh``). The hold slack at the fast Liberty is 0.0999 ns, against 0.1099 ns before.

The ``convert`` bench at tt records the same waveforms before and after the change, sample for sample, with CODE 46, 91 and 182 and widths of 11.3988, 22.7763 and 45.5523 us at 50k, 100k and 200k (``convert`` bench, gain core extracted and the other blocks schematic, the previous controller's run on a scratch copy).

Bias stayed off after the electrode came back
---------------------------------------------

Once the bias ran, XSA held the start-up node at VDDA, and only the picoamp off leakage of XSB could pull it down again. An electrode lifted while the bias ran and put back 50 ms later, or attached after power-up, left the bias off for milliseconds, 28.3 ms at slow_cold and 50k (scratch deck with the sensor through a switch, schematic). XSG, a thin-oxide NMOS of 1.5 by 1.5 um used as a gate leak, now pulls the node down permanently. With the node at VDDA it draws 0.13 nA at slow_cold, 1.1 nA at tt and 9.2 nA at fast_hot (scratch deck, operating point of the device alone), under a quarter of XSA's 43 nA at 1M and fast_hot, so XSA still wins while the bias runs. Its 12 nW at fast_hot is lost in the supply's 7.7 uW. When the current stops, the node falls to 0.40 V at slow_cold and 0.49 V at tt within the 50 ms open, and XSI restarts the loop on contact. The ``rearm`` bench (schematic) times the reference current from contact to within 1 % of its final value.

======================================== ====== ============= ============
Case                                     tt, us slow_cold, us fast_hot, us
======================================== ====== ============= ============
50k, lifted for 50 ms                    5.6    12.3          5.0
1M, lifted for 50 ms                     75.0   90.2          71.7
50k, attached 5 ms after the supply ramp 5.9    4.2           5.0
1M, attached 5 ms after the supply ramp  76.7   75.8          71.7
======================================== ====== ============= ============

The planted fault that ties the start-up capacitor to VDDA is still caught, now because XSG needs hundreds of microseconds to pull the node down: the reference current settles after 225.8 us at 50k and 290.4 us at 1M at tt, and does not start within the 400 us record at slow_cold (``startup`` bench on a patched copy, schematic).

The contact in the bench is an ngspice switch with a smooth change over the 1 us edge of its control. Its first steps reach 5 fs, which the default six digits of ``wrdata`` print as equal times, so the deck prints 15 digits.

Start-up bench carried a tenth of the bias load
-----------------------------------------------

The ``startup`` bench loaded VBP and VBPC with three unit pairs each, while the converter hangs 38 unit gates on VBP and 10 cascode gates on VBPC outside the beta multiplier (gain_ota 9 and 3, trim_dac 16 and 1, comparator 3 and 2, buffer 10 and 4). The bench now carries the converter's strings, each a series stack of units and a cascode into an NMOS diode. With that load and XSG the reference current settles within 11.3, 12.1 and 10.9 us at 50k and 67.1, 66.9 and 66.7 us at 1M (tt, slow_cold, fast_hot, ``startup`` bench, schematic).

Shorted electrode draws thirteen times the 50k current
------------------------------------------------------

With the sensor shorted the beta multiplier has no degeneration, so its loop gain of four holds until the 4x pair leaves saturation, and every copy of VBP follows. In TRACK the analog supply draws 64.4 uA at tt, 44.6 uA at slow_cold and 77.8 uA at fast_hot with a 1 ohm short, and 63.3, 43.8 and 76.4 uA with 1 kOhm, against twice the 50k figure of 9.98, 8.83 and 11.69 uA (``make short``, gain core extracted and the other blocks schematic). The bias current in the short is 8 to 14 uA. When the short goes, the reference current is back within 1 % after 4.6 to 4.8 us at 50k and 90.3 to 91.0 us at 1M. In the short, V(SENSE) is 0.016 to 0.029 mV with 1 ohm and 7.7 to 14.1 mV with 1 kOhm, and V_th sits at 384, 645 and 905 mV at slow_cold, tt and fast_hot, because the gain stage cannot follow an input near VSS.

No limit is in the circuit yet. A limit has to hold the gate voltage of every copy, and it must stay out of the way at 50k while it stops the current below twice the 50k figure, a window of less than 2 in current at each corner. Two ways were weighed on paper, not simulated. A resistor in the 4x drain cannot do it alone, since the headroom it works against moves with the supply from 1.08 to 1.32 V. An on-chip resistor in series with the 4x source keeps V(SENSE)/I equal to R, but it lowers V(SENSE) by R/(R + R_int), so a gain-stage offset would then bend the transfer, by about 0.4 % from 50k to 200k at 0.3 mV for R_int = 30 kOhm. A short detector that compares a 1x replica of the pair, with its source on SENSE, against a half-unit copy of I, and switches an on-chip resistor into the source only while V(SENSE) is under about U_T·ln 2, would keep the normal range untouched. Any limit also lengthens pulse 1 in the short, so UNDR then depends on V_th staying high there.

The ``short`` bench first stopped at slow_cold and 1 kOhm with a timestep too small on NG during the supply ramp. A maximum step of 0.5 us instead of 2 us runs every case.

Power-up settling of the divider string
---------------------------------------

After a supply ramp the tail's rise kicks the tap through the input gate, and the string's capacitors then relax through the diodes' own picoamperes. CLEAR now holds TAP and TOP at VSS until 100 us into WAKE (400 clocks), and each string position is five 3u/1u devices instead of one 3u/3u, which carries 13 times the current at every corner. At tt and fast_hot V_th is then within 0.2 mV after 0.16 to 1.43 ms at 50k and 1M (``make power-up``, gain core extracted). At slow_cold the string still relaxes with a time constant of about 5 ms, and the extracted core leaves V_th 68 mV low at 512 us and 1.15 mV low at 20 ms at 1M, where the schematic gives -8 mV and +0.39 mV, because the wiring of the drawn string loads its nodes unequally and the capacitive share at release is further from the diodes' share. At abstol 1e-16 the operating point at slow_cold needs reltol 3e-3 and still falls back to a transient one in some runs, which voids them. The stronger string draws 2.9 nA at fast_hot and 1M, and each 3u/1u return unit in gain_ota moves V_th/V_R there by 0.88 %, so twelve units and a 1u/1u fine step keep V_th/V_R at 1M within 0.05 % of 50k (power_up bench, fast_hot, extracted).

Divider capacitive share after the redraw
-----------------------------------------

The extracted divider of the five-device string coupled non-adjacent nodes by 20 to 25 fF each (TAP to TOP, TAP to n4, n3 to n6, n5 to n8, n7 to TOP), because the routing channels took their tracks in the order in which the devices reached them, and the clamp channel ran the TAP and TOP tracks side by side across the cell. At CLEAR's release the tap then took 26 % more than its diode share, which left VREF 68 mV low at slow_cold. Every channel now takes its tracks in string order, and VSS and CLEAR run between TAP and TOP in the clamp channel. The wells and wiring still load each inner node with 16 to 21 fF to VSS, which alone put the middle of the string 35 % below its share. A balance capacitor from each of n3 to n8 to TOP, and a larger XCC10 for n9, each sized to k/(10 - k) times its node's extracted load, bring every node within 1.5 % of its diode share (operating on the extracted capacitances alone, at the kit's typical MIM; the cap corners move the MIM by 10 % against the wiring).

Each position is now ten 3u/1u devices and the current return 24 units and a 1.5u/1u fine step. With the extracted core V_th settles to 0.2 mV after 0.71 and 0.63 ms at tt (1M and 50k) and 0.64 and 0.14 ms at fast_hot, and is 4.8 mV and 0.9 mV low at 1M at the end of WAKE (``power_up`` bench, tt and fast_hot, extracted). VREF/V(SENSE) at fast_hot reads 10.035 at 1M and 10.022 at 50k, from the same runs' operating points.

At slow_cold the operating point at abstol 1e-16 is still not robust. With reltol 3e-3 the 1M point fell back to a transient one; with reltol 1e-2 the 1M point converges and the 50k point falls back. In the 50k run at 3e-3, V_th was 10.8 mV high at 512 us and within 0.07 mV at 10 ms, but then wandered up to 0.24 mV at 25 ms. In the 1M run at 1e-2, V_th was 9.2 mV low at 512 us, crossed zero at 2.5 ms, came back down to 1.2 mV low at 6 ms and was still 0.39 mV low at 25 ms. It is not yet known whether that tail is a slow mode of the string or the looser operating point (``power_up`` bench, slow_cold, extracted, trtol 1 in the transient).

Settled reference of the power-up bench
---------------------------------------

With a reference taken from the transient, the slow_cold tail of the last entry is small enough to meet the 20 ms target. The ``power_up`` bench no longer solves an operating point for its reference. It takes the settled VREF, C_h and tap from the end of a 60 ms record, and it prints the slope of VREF and C_h over the last 12 ms, so that a record still moving by more than 0.05 mV there counts as unsettled. The earlier reference was an operating point at reltol 1e-2, good to a few millivolts, and this run did not solve it again.

Part of the tail is real. V_th at slow_cold and 1M falls from 0.76 mV high at 2 ms to 0.83 mV low near 6 ms and comes back with a time constant of about 6 ms, the string's slowest mode. A scratch run of the same deck at reltol 1e-6 and vntol 1e-10 follows the reltol 1e-5 record within 0.02 mV up to 25 ms (slow_cold, 1M, extracted). Between 30 and 45 ms V_th moves by up to 0.16 mV about its final value and then stays within 0.005 mV to 60 ms. That later motion was not checked at the tighter tolerance. It stays inside the 0.2 mV window, so no circuit change was made.

With the new reference, V_th stays within 0.2 mV of its settled value after 0.70 and 0.64 ms at tt (1M and 50k), 15.1 and 12.5 ms at slow_cold and 0.65 and 0.14 ms at fast_hot. The worst case is 60561 clocks of 250 ns. The end slopes are 4.0 uV over the last 12 ms or less, and no operating point fell back (``make power-up``, gain core extracted).

Well leakage bench from a supply ramp
-------------------------------------

The ``wells`` bench first held the whole front end twice, with and without the divider's well diodes, and compared them 12 ms after a supply ramp at gmin 1e-20. One corner's three sensors had not finished after 17 CPU minutes each, so the run was stopped. The bench now holds the divider alone, twice, with TOP forced to ten times V_R at the corner's temperature. The OTA's input draws no current from TAP, so TOP/TAP is the stage's gain as the string sets it. The kit's n-well diode on each node, ten wells of 3.14 by 3.62 um, raises V_th/V_R by 2854 ppm at tt and 70 C and by 727 ppm at fast_hot, against 90 ppm at 27 C. At 0 C the figure is 230 ppm, but the copy without diodes itself reads 10.003 there, so that is the solver's floor and not leakage. The 70 C share alone moves the 100k drift at tt by about 37 to 41 ppm/C, which is more than a tenth of the drift row's 100 ppm/C. The slow_cold operating point fell back to a transient one (``make wells``, divider extracted).

No repair has been made. Each device keeps its own source-tied well, so the wells cannot be merged, and more devices a position would raise the string's current at fast_hot that the OTA's return must carry. The diodes are in no bench of the converter yet.

Short limit attempts
--------------------

The ``short`` bench now drives the gain stage's CLEAR input as the controller does, high for the first 100 us. With the circuit unchanged, the analog supply in TRACK then reads 51.0, 33.2 and 74.2 uA with a 1 ohm short at tt, slow_cold and fast_hot, against twice the 50k figure of 9.98, 8.83 and 11.70 uA, and V_th sits at 901, 821 and 983 mV (``make short``, gain core extracted and the other blocks schematic).

Three ways of limiting the bias current into a shorted electrode were simulated, and none is in the circuit. Each put an rppd resistor of about 33k in series with the 4x source, bypassed by a 40u thick-oxide switch in normal operation, and opened the bypass from a detector: a series stack of 1u/1u hv NMOS with their gates on NG and the stack's source on SENSE, a replica of the pair, pulling a detect node down against a small PMOS copy of I. Four in series take about I/400 from SENSE in normal operation, which lowers IRAMP/I by 0.3 %. The figures come from a scratch deck of the beta multiplier with the converter's bias load (schematic) unless a bench is named.

The replica carries more than its share of width. Two 1u/1u devices in series carry 1.54 to 1.71 times their share over the corners, and four carry about I/100 with SENSE at VSS. The first two references were set by the width share and missed. Nine lv PMOS of 1u/32u in series left the detector set at 50k after power-up, with V(SENSE) at 22.3 mV and the bias limited. Six of them outran the replica even with SENSE at VSS (12.9 nA against 11.4 nA at the limited short's bias, tt), so a short applied at 50k in normal operation ran away to 79.8 uA. An NMOS from the detect node to VBP, meant to catch that runaway, conducted from VBP into the detect node whenever the node was low, and was removed.

Six lv PMOS of 1u/64u in series put the trip at 17.4, 16.7 and 18.9 mV (tt, slow_cold, fast_hot, DC scratch deck at 0.75 uA), and this version limits the short. With a 1 ohm and a 1 kOhm short the analog supply in TRACK reads 7.49 and 7.27 uA at tt, 6.03 and 5.87 uA at slow_cold and 9.68 and 9.37 uA at fast_hot, against twice the 50k figure of 9.92, 8.77 and 11.62 uA (``short`` bench, gain core extracted and the other blocks schematic, maximum step 0.2 us, since at 0.5 us the short cases stopped on NG with a timestep too small at 12.3 us). V_th sits at 154, 118 and 229 mV in the short and IRAMP at 0.18 to 0.29 uA, so pulse 1 would last about 3.3 to 4.0 us, under the 6.25 us of UNDR (estimate from the two figures, no conversion run). When the short goes, the reference current is back within 1 % after 4.5 to 4.8 us at 50k and 119 to 128 us at 1M. The start-up, however, slowed to 88.0 and 159.7 us at tt and 105.0 and 175.8 us at slow_cold (50k and 1M, ``startup`` bench, schematic), from 11 to 13 and about 67 us. The 320 um of channel in the reference stack take tens of microseconds to charge after each start, the fast replica sets the detector meanwhile, and the bias starts in the limit until the reference has caught up.

Holding the detect node high from the start-up node, with five devices in the reference, brought the start-up to 52 to 66 us at tt and slow_cold, but the ``startup`` bench at fast_hot and the ``rearm`` bench at every corner stopped with a timestep too small on VDDA where the inverters snapped the bypass switch. With the switch's gate on the detect node itself and the hold taken from the reference stack, the start-up read 19.1 and 53.1 us at tt, 38.1 and 191.9 us at slow_cold and 15.0 and 55.2 us at fast_hot, but the ``short`` bench stopped in 10 of 18 cases with the same fault, the limit did not engage at fast_hot with 50k and a 1 ohm short (73.8 uA), and ``rearm`` stopped at tt 8 us after the late contact. Narrow references, which would charge faster, were no way out: 0.3u and 0.5u lv PMOS ran far over their share of width, so the replica tripped at 2 mV or not at all, and a single 0.15u/45u device tripped at 5.8 mV at tt, 11.2 mV at slow_cold and not at all at fast_hot.

A detector of this kind needs a reference of about I/150 that settles within microseconds and tracks the replica over the corners, for example a fraction taken from wide devices through a mirror. The remedy the review named for the controller, powering the bias down after UNDR until the next START, would avoid the detector altogether.

A shorted electrode reads as an open one
----------------------------------------

With a 1 ohm sensor the whole converter does not raise UNDR. In the short the gain stage's output sits at 0.90 V at tt, far above ten times V(SENSE), and RAMP stops at 0.70 V, where the ramp mirror's output stack runs out of headroom. The comparator therefore never trips, pulse 1 runs on, and the conversion would end with OVR after 4095 clocks, as for an open sensor (scratch run of the conversion deck from a supply ramp at tt with the bench's 64 WAKE clocks, gain core extracted and the other blocks schematic, stopped at 700 us with RAMP1 still running). The model's V_th follows ten times V(SENSE) into the short, so the ``logic`` bench's shorted sensor raises UNDR there but not on transistors. No repair has been made. A limit on the bias current in the short would lower V_th only if the gain stage then follows its input near VSS, which has not been shown.

Shared divider wells
--------------------

Ten separate wells a position left the divider's well leakage at 2854 ppm of V_th/V_R at tt and 70 C. The devices of one position share their source, so they can share a well. Each position is now ten 3u/0.5u devices in two wells of five, 6.16 by 3.62 um each, with the two wells of a position mirrored about the row's centre. In scratch decks (schematic string with the kit's diode on each node, TOP forced to ten times V_R) one well of ten 3u/0.5u devices a position gave 414 ppm at tt and 70 C and 106 ppm at fast_hot, and the two mirrored wells 542 and 139 ppm. The mirrored pair was kept, because the string stays interdigitated and both meet a tenth of the drift row. With the drawn divider the wells raise V_th/V_R by 568 ppm at tt and 70 C, 144 ppm at fast_hot, 13 ppm at tt and 27 C and 42 ppm at tt and 0 C. The string draws 2.35 nA at tt and 70 C and 9.23 nA at fast_hot (``make wells``, divider extracted). The slow_cold operating point still falls back to a transient one and gives no figure. Neither a start from each node's share, vntol 1e-9 with itl1 5000, nor abstol 1e-16 made Newton, gmin or source stepping converge there (scratch runs of the same bench).

The internal nodes are now ports of the divider, and the kit's n-well diode of each well sits on them in a separate subcircuit, because the extraction has no well junction. ngspice puts its gmin across each junction of these diodes. At tt and 0 C the diodes then draw 0.037 pA at gmin 1e-14 and 7.7 pA at the default 1e-12, against 0.005 pA at 1e-20 and a string of 44 pA, and the shift of V_th/V_R becomes 582 ppm and 6.6 % instead of 42 ppm. At tt and 27 C the default gmin still gives 1.3 % (``make wells``, divider extracted). The conversion decks run at the default gmin, so the diodes are only in the benches that solve at gmin 1e-14 or less without a conversion behind them: the stability and gain loop benches, the leakage bench and the wells bench. The gain-stage solves that start a conversion leave them out too, so that C_h starts where the conversion's own string settles.

The balance capacitors were fitted again to the extracted couplings of the new drawing and to the wells' junction capacitance, about 29 fF a node from the kit's diode model. They now run from 8 fF on n2 to 164 fF on n8, and the capacitor from n9 to TOP grew to 21.57 um a side. The current return in the OTA is 23 units of 3u/0.5u and a 1.5u/0.5u fine step. At fast_hot and 70 C one 3u/0.5u unit carries 418 pA at V_SD = 0.89 V against 240 pA for a 3u/1u unit, and the string 9.23 nA against 5.53 nA, so that count keeps the return's share of the string where the 24.5 units of 3u/1u put it (scratch deck, schematic). The stability bench's operating points give VREF/V(SENSE) of 10.0267 at 50k and 10.0628 at 1M at fast_hot, 0.36 % apart, where the 3u/1u string with its return gave 10.022 and 10.035, and 10.0192 and 10.0193 at tt (``stability`` bench, gain core extracted), so the return's fine step still has to be set again. The gain loop's margin is 86.4, 88.5 and 88.3 deg at tt, slow_cold and fast_hot (``signoff run signoff/gain_core.toml``, extracted, with the diodes).

Shorted-electrode detector
--------------------------

The front end now raises SHORT, for the controller's UNDR, when VBP collapses. A copy of I/16, sixteen bias units in series, works against an lv NMOS sink of 0.15u/80u with its gate on VDDA, and two thick-oxide inverters follow the node between them. The sink carries 0.22 to 0.27 uA at 0.6 V over tt, slow_cold, fast_hot and ff_low_supply, against 0.58 to 1.04 uA from the copy with VBP at 30 mV (scratch operating point of the devices alone). In a short VBP sits at 13 to 35 mV, so the copy outruns the sink at every corner.

In the ``short`` bench, which now applies the short at 0.4 ms to a running bias and releases it at 1 ms, SHORT rises 0.64 to 0.90 us after the contact at 50k and 2.6 to 3.1 us at 1M, and falls 1.5 to 1.9 us after the release at both sensors, at tt, slow_cold and fast_hot with 1 ohm and 1 kOhm. Without a short SHORT stays under 1e-7 of VDDA at 50k and 1M from 0.2 ms to the end (``make short``, gain core extracted and the other blocks schematic). The ``short_trip`` bench gives SHORT high at 5k at every corner and at 10k at slow_cold and fast_hot, and low from 10k up at tt and from 20k up at every corner, where the detector's node sits under a quarter of VDDA (same view).

The detector adds 54 nA to the 50k supply at tt, 41 nA at slow_cold and 116 nA at fast_hot, and 79 nA at fast_hot and 1M, where the sink's gate tunnelling of about 40 nA is the larger part. A thick-oxide sink would avoid that current, but its saturation current spreads by about four times over the corners (0.3u/40u, 49 to 191 nA), which would put the trip near 25k at slow_cold. The whole converter at tt gives CODE 46, 91 and 182 with the detector, as without it. The widths at 50k, 100k and 200k grow by 0.018, 0.025 and 0.032 %, the linearity error reads 0.068 % against 0.081 %, and the 50k power 6.071 uW against 6.006 uW (``convert`` bench on both circuits, gain core extracted and the other blocks schematic).

Well diodes in every bench
--------------------------

The divider's well diodes are now in the front end itself and in the gain-stage solve that starts each conversion, and every deck that holds them solves and runs at gmin 1e-16. At gmin 1e-14 the diodes' gmin alone moved V_th/V_R at tt and 0 C by 540 ppm over their own leakage, and the gmin current scales with gmin, so 1e-16 should leave about 5 ppm (estimate, the wells bench was not run at 1e-16). The solve's string nodes are now held by name in the conversion's initial state. With the diodes, the short detector and the return of the next entry, the convert bench gives a linearity of 0.0666 %, a ratio of 3.9973 and 6.071 uW at tt, and 142 to 158 CPU seconds a conversion. At slow_cold and fast_hot the ratio is 3.9930 and 4.0042 and the 50k power 4.83 and 7.90 uW, and no operating point fell back. Before the detector and with the earlier return it gave 0.0745 %, 3.997 and 6.006 uW, as without the diodes. The stability bench's operating points converge at tt, slow_cold and fast_hot at the lower gmin, and so do the model bench's block runs at slow_cold (model INL 0.073 % FS, agreement with the transistors 0.32 %). These runs used the gain core extracted and the other blocks schematic.

Current return's fine step
--------------------------

With the 3u/0.5u divider the return of 23 units and a 1.5u/0.5u fine step over-returned at fast_hot, and VREF/V(SENSE) read 10.0267 at 50k and 10.0628 at 1M, 0.36 % apart. One whole unit less (22 units and 1.5u) moved the 1M figure by 1.0 % to 9.947, 0.65 % under 50k. A 0.75u fine step left 1M 0.135 % over 50k. A 0.4u/0.5u fine step with 23 units gives 10.0219 and 10.0242, 0.023 % apart. At tt the two sensors now read 10.0176 and 10.0155, and at slow_cold 10.0271 and 10.0100, where the 1.5u step gave 10.0179 and 10.0179 at tt and 10.0301 and 10.0072 at slow_cold (``stability`` bench at each corner, gain core extracted). The gain loop's own figures at fast_hot are 10.0218 at 50k and 10.0249 at 1M, and its margin is 86.44, 88.55 and 88.30 deg at tt, slow_cold and fast_hot (``signoff run signoff/gain_core.toml``, extracted, SIGNOFF PASS).

Power-up record at slow_cold
----------------------------

With the shared divider wells and every deck at gmin 1e-16, the 60 ms ``power_up`` record at slow_cold and 1M still moved by 0.070 mV over its last 12 ms, so its end was no settled reference and the bench printed no settle time. V_th was 0.18 mV below the record's end at 20 ms. The record now runs 120 ms, and its last 24 ms serve as the reference. In that record VREF moves by 0.003 mV over the last fifth and is within 0.2 mV of its end after 18.8 ms, inside the 20 ms WAKE (``power_up`` bench, slow_cold and 1M, gain core extracted and the other blocks schematic). At gmin 1e-14 the same corner had settled after 15.1 ms, partly because gmin across the string's picoampere nodes sped its slowest mode. The margin to WAKE is now 1.2 ms, so the datasheet's first-conversion time still holds, with little to spare.

Drift with the well diodes in the benches
-----------------------------------------

The nominal 100k drift at tt read 20.2 ppm/C in the first sign-off run with the well diodes (20.5 ppm/C since XRISO), against 6.8 ppm/C before the divider's wells were shared and their diodes put in the benches. The width is flat from 0 to 27 C within 0.006 % and rises by 0.146 % from 27 to 70 C (``drift`` bench, gain core extracted with the well diodes, the other blocks schematic). The bench splits it into +7.6 ppm/C of V_th/V(SENSE) at the ramp start, which the wells' 568 ppm at tt and 70 C (``make wells``) accounts for, and +12.6 ppm/C from the rest of the path. That rest was not traced to a block in this release. It stays inside the row's 100 ppm/C and the stretch of 40 ppm/C.

A shorted conversion has no operating point
-------------------------------------------

The conversion deck started from its operating point with a 1 ohm sensor did not converge: Newton, gmin and source stepping failed and ngspice fell back to a transient operating point, which the bench refuses because it leaves the controller's latches wherever it stopped (``short_conversion`` bench at tt, gain core extracted and the other blocks schematic). The shorted conversions now start from a supply ramp with no operating point, as the first conversion after power-up does, with the bench's 64 WAKE clocks.

A planted fault that stopped the model bench
--------------------------------------------

With the thin-oxide dump switch planted in the steer, the model bench's block runs at slow_cold found no operating point of the front end, even in the relaxed solve, and the bench exited with an error. The sign-off then read the model row as giving no value rather than failing, and the fault counted as not caught (first CI run of this release's start). A circuit whose blocks cannot be solved leaves no model, so the bench now prints a failing INL of 100 % FS with a FAIL line naming the solve, as it does for a flagged conversion. In the next whole run the fault's slow_cold block runs solved and read 0.073 % FS, and the fault was caught at fast_hot (4.4 % FS).

Buffer precharge margin at high supply and cold
-----------------------------------------------

The stability bench ran at tt, slow_cold and fast_hot only, and held each closed switch's gate through 1 Tohm at 0.93 VDDA above its node. At 70 C that tie let the precharge switch's gate leak from its boosted level to about 1.30 V, which read the switch too resistive and gave 72.2 degrees at fast_hot. The bench now holds each closed gate with a source at the level that ``benches/boost.sp``, a transient of the cell onto its own load, gives once boosted, sets the buffer pieces at the corner's own threshold, and carries the steer, the comparator's input and the short detector on their nodes. ``make margins`` runs it at every crossing of 1.08, 1.2 and 1.32 V with 0, 27 and 70 C for tt, ss and ff. On the buffer as it was, the precharge margin at 50k read 49.3 degrees at ss, 1.32 V, 0 C, 51.8 at ss, 1.32 V, 27 C and at tt, 1.32 V, 0 C, 53.1 at tt, 1.32 V, 27 C and 56.5 at fast_hot (``make margins`` on the commit that added the bench, gain core extracted and the other blocks schematic; at tt, 1.2 V, 0 C its first operating point fell back and gave no value).

Cause: with the Miller capacitor out, C_r behind the closed switch is the output pole, and the series resistance ahead of C_r sets the zero that holds the margin. A higher VDDA boosts the switch's gate higher and cold transistors turn it on harder, so the zero moved up, further above the 2.4 MHz crossing at 50k, and gave less phase there. A scratch deck with the gate boosted by 1.0 V in place of 1.25 V gave 68.5 degrees at ss, 1.32 V, 0 C.

Attempts: (1) a 12 kOhm rppd inside the buffer, between its output and the precharge switch, with the feedback taken ahead of it. The margin rose to at least 78 degrees at 50k and 63 degrees at 1M over the 27 crossings (scratch deck), but the switch's opening step on C_r grew, and the precharge residue at fast_hot and 1M went from -0.819 to -1.061 mV (``residue`` bench, schematic), worse by more than a tenth, so it was not kept. (2) The same resistor between the switch and RAMP, XRISO in ``beard_afe``. The residue at fast_hot and 1M reads -0.861 mV, 5 % worse, at 50k -0.132 against -0.118 mV, and it fell at tt and slow_cold (``make residue``, schematic). The precharge margin is at least 63.2 degrees over the 27 crossings and 59.6 degrees with ss transistors and fast passives (``make margins``). Kept. A scratch sweep of the resistor over seven crossings gave 66 to 78 degrees at 5k, 76 to 83 at 10k, 75 to 89 at 20k and 64 to 78 at 40k, where the 50k crossing rose to 10 MHz.

The boost levels first came from a transient inside the stability deck, whose operating point then failed at every 70 C corner. A boost deck of its own that carried beta multipliers, or whose loads started at ground, still fell back to a transient operating point at tt, 1.32 V, 70 C. The thresholds now come from the stability deck's own first operating point, and the boost deck's loads start at their switched node through 1 Meg, as C_r does at the end of RAMP1; each of the three runs has one operating point.

The drawn gain core's post lost its run folder
----------------------------------------------

When the stability bench became a command bench, its probe reader began to take the run folder as an argument, but ``beard.gain_loop``, the post of ``signoff/gain_core.toml``, still called it without one. The first fresh-clone CI run of the precharge fix signed ``signoff/beard.toml`` off and stopped the gain_loop bench with a TypeError at every corner, so that configuration failed. The post now passes the folder from SIGNOFF_DIR, and ``tests/test_loop.py`` runs that post on probe data of a known margin and on a missing probe file; ``signoff run signoff/gain_core.toml`` then passed.
