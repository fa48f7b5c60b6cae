Design notes
============

Each entry is a failure met while building the first cut, with its cause and its fix or its state. Every figure comes from a schematic simulation, and each entry names the run. Runs marked "scratch deck" were made by hand decks that the project does not keep.

Sensor voltage 45 % high
------------------------

The first beta multiplier read 52 mV on SENSE at 50k against the 35.8 mV of U_T·ln 4. Removing the start-up injector left it unchanged, so the start-up branch was not the cause. The cause was DIBL in the thin-oxide 1:4 pair at L = 1 um, whose 1x drain sat at 0.03 to 0.1 V while the 4x drain sat at 0.65 to 0.85 V. A scratch deck of the pair alone gave a 4x/1x current ratio of 1.73 with those drains and 1.20 with equal drains, and at 1M the 1x device also left saturation. A longer thin-oxide channel did not help. The pair is now sg13_hv_nmos, w = 40 um, l = 1 um, which puts NG at 0.33 to 0.62 V. V(SENSE) reads 37.8 mV at tt and 27 C (``betamult_op`` bench).

Mirror ratio moved with the sensor
----------------------------------

With a single output cascode at I/5, the output stack ran at a different V_DS from the mirror's diode side, and IRAMP/I moved by 0.4 to 0.8 % between 50k and 1M. The output cascodes are now five unit cascodes in series, matching the five series output units, so the stack sees the V_DS of the diode side. The ratio now moves by 0.12 % at tt and 0.23 % at slow_cold (``betamult_op`` bench, read at the end of a supply ramp).

Cascode bias has a second operating point (open)
------------------------------------------------

A plain ``.op`` of the beta multiplier with its steer load can land in a state where VBPC sits high and the 1x mirror device is in triode. In that state the 1x branch carries 6.4 nA while the 4x branch carries 45.6 nA, and V(SENSE) reads 45.6 mV at 1M (scratch deck). The start-up bench's dead-bias window does not catch it, because 45.6 mV lies inside it. Supply-ramp transients never reached it at the three corners. The cascode bias must be made independent of NG, or given its own start-up, before the bias is signed off.

Steering step over budget (open)
--------------------------------

When the ramp is released, the steer's IN node falls from the dump level to RAMP and the switches inject their gate charge. Together they move RAMP by 0.25 mV at 50k, which is 8.2 ns against the 5 ns budget, and by 0.18 mV at 1M (scratch deck, tt, ideal control edges). The step is not yet measured at the start of pulse 2, where it partly cancels.

Gain loop not settled at the end of TRACK
-----------------------------------------

In the first whole conversion with the draft gain stage, V_th was 0.319 V at 50k and 0.360 V at 200k against 10·V(SENSE) = 0.377 V, and VREF was still moving after the hold switch opened. The edge-timed widths were 15 % short at 50k and 3 % short at 200k, so the linearity error read 9.7 % (``convert`` bench at tt, draft gain stage). The cause was the draft OTA's slew and settling, and the gain stage was redesigned.

Comparator tail headroom at slow_cold
-------------------------------------

With a 1u/0.5u input pair whose bulk sat on the tail, the comparator's tail current fell 1 % below its low-input value at a common mode of 0.32 V at slow_cold, below V_th there. A 2u/0.25u pair of the same 0.5 um² gate area sits about 30 mV lower in |V_GS| and moved that point to 0.35 V (scratch deck, 50k bias). It is still the tightest margin in the comparator.

Buffer drive-mode offset from device geometry
---------------------------------------------

A 10 um long load diode and a short second-stage NMOS gave the buffer 25 mV of offset in its drive mode. Devices of different length sit at different V_GS for the same current density. The second stage and the load diode are now copies of the 0.5u/2u mirror device, four in parallel and four in series, and the precharge residue is +0.46 mV at 50k and -0.69 mV at 1M (scratch deck, tt, with a stand-in switch). This is still far over the 50 uV budget.

Buffer drive mode isolated from C_r by the switch (open)
--------------------------------------------------------

With the precharge switch closed, the buffer's drive-mode margin is 14.9 degrees at 50k, with the crossover at 36 MHz. The switch's on-resistance (6.7 kOhm at tt) isolates C_r at that frequency, so C_r no longer sets the dominant pole (``stability`` bench at tt). The pole 1/(2π·R_on·C_r) must lie well above the crossover, either through a lower-resistance precharge switch or a lower drive-mode crossover at 50k.

Stability deck operating point
------------------------------

A closed bootstrapped switch leaves its boost nodes with no DC path, so every operating point fell back to a transient one and the second AC run failed to find one. The stability deck sets ``option rshunt=1e12`` before ``op``.

Beta multiplier loop has no break at its ports
----------------------------------------------

A loop probe in the SENSE wire read a loop gain of about 1e-10, because the positive loop closes inside the block. The block is now a wrapper around ``betamult_core``, whose 1x diode drain and gate are separate ports, and the stability bench breaks the loop there. The loop reads 40 dB at low frequency with 45 degrees of margin at 1M (``stability`` bench at tt).

ngspice variable indexing in foreach
------------------------------------

The probe sources were first switched in a ``foreach`` loop with ``alter @vtian_$case[acmag]``. ngspice read ``$case[...]`` as an index into the variable, and the current-injection run came out wrong without an error. The alters are written out one per line.

CPU time of the whole conversion
--------------------------------

A conversion at 50k takes 283 CPU seconds and one at 200k takes 394 (``convert`` bench at tt), over the 3-minute budget. Most of it is device evaluation at every clock edge, because the kit buffers switch with sharp edges every 125 ns and each iteration evaluates about 300 PSP devices. A larger maximum time step changed little (4 min 12 s at 100 ns, 4 min 43 s at 10 ns, scratch runs at 50k).

``rusage totaltime`` prints nothing in batch mode
-------------------------------------------------

ngspice -b printed no line for ``rusage totaltime``. The benches use ``rusage time``, which prints the total analysis time.

Inline comments on device lines
-------------------------------

A ``*`` comment after a device line broke ngspice's parser. Inline comments use ``$``.
