Design notes
============

Each entry is a failure met while building the first cut, with its cause and its fix. Figures are from schematic operating points at tt, 1.2 V and 27 C with a 50k sensor (I = 0.72 uA), run by hand decks that are not kept in the project.

Beta multiplier cascode bias too high
-------------------------------------

With a w = 0.5 um, l = 10 um bias diode, VBPC sat above VBP (0.73 V against 0.33 V). The mirror devices had 36 mV across them and were in triode, so IRAMP was 0.37 uA instead of I/5. A w = 0.15 um, l = 40 um bias diode gave 0.30 V across them and IRAMP within 1.4 % of I/5.

Sensor voltage 45 % high (open)
-------------------------------

The drafted beta multiplier gives V(SENSE) = 52 mV against the 35.8 mV of U_T·ln 4, and widening the NMOS pair raised it. The 1x device's drain sits at 0.104 V, near the edge of saturation. The cause is not found yet, and every figure that depends on I waits for it.

Gain of 9.43 instead of 10 (open)
---------------------------------

The divider of ten diode-connected PMOS (w = 10 um, l = 1 um) carries only 41 pA at 36 mV a device, so leakage into its nodes moves the tap to 0.1055 of the output. A larger W/L raises the current, but the current that the divider draws from OUT also appears as an input offset of I_div/gm. At 1M, gm is about 0.53 uS, so 1 nA costs about 1.9 mV. The divider current must be supplied by a matched source, or the OTA output stage must be sized for it.

Trim DAC not monotonic (open)
-----------------------------

Setting only the MSB moves the input offset by about 10 mV in the wrong direction, while the LSB step is 0.6 mV as intended. The likely causes are the sign of the steering and the headroom of the MSB sink with the folding nodes at 0.12 V.

Inline comments on device lines
-------------------------------

A `*` comment after a device line broke ngspice's parser. Inline comments use `$`.

Comparator output high below the threshold (open)
-------------------------------------------------

The drafted two-stage comparator reads 1.08 V on OUT while RAMP is still below V_TH, and draws 0.72 uA against the 1.44 uA of its two unit currents. The second-stage current source is probably not conducting. The next step is an operating-point print of VBP, VBPC and the first-stage outputs. Two whole unit currents also exceed the 1.2 uA budget at 50k, so the second stage needs less than one unit.

Buffer precharge at 1M
----------------------

A class-A second stage sources only I = 36 nA at 1M, so charging 5 pF to 0.45 V would take about 62 us against the 16 us of PRECHARGE. The buffer needs a class-AB or adaptively biased output. This is a hand estimate, not a simulation.
