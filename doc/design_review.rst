Design review
=============

The plan was reviewed before design work, and the first block drafts were reviewed by simulation. This table keeps each finding with the test or run that covers it. A run named as a bench is one of the ``signoff/beard.toml`` benches, and a make target records a run of ``benches/recorded.toml``. Both simulate the gain core from its extracted layout and the other blocks from their schematics; scratch decks are schematic throughout. Where the covering run does not exist yet, the table says so.

Plan review
-----------

==== ============================================ ========= =================================================== ==========================================================================================
#    Failing case                                 Severity  Fix                                                 Test or run
==== ============================================ ========= =================================================== ==========================================================================================
R1   Width rows read from CODE fail by one count  serious   t1 and t2 timed from edges, CODE within one count   ``convert`` bench times both pulses from the ramp release to the comparator edge and fails
                                                                                                                when CODE differs from the width by more than one count; pytest of the edge timing on
                                                                                                                off-grid pulses (``tests/test_measure.py``)
R2   Model INL as a mean over clock phases        serious   INL from code transition levels by bisection        ``model`` bench: 64 transition levels by bisection in the model at each corner; pytest of
                                                                                                                the INL code on a known bow, in both orders, with bad levels (``tests/test_model.py``);
                                                                                                                with every analog error at zero the INL is 0.074 % FS at tt, not under 0.01 %, because
                                                                                                                pulse 2's own count rounding stays in the levels (listed miss, see M3)
R3   Buffer margin of 5 degrees with Miller out   serious   drive mode drops the first stage's gain to about 5  ``stability`` bench, pm_buffer_precharge at 50k and 1M: 79.3, 64.8 and 81.4 degrees at tt,
                                                                                                                slow_cold and fast_hot; ``make margins``: every crossing (G10); ``make residue``: residue
                                                                                                                at the three corners (listed)
R4   RAMP2 ends on an unrecovered comparator      serious   SHARE waits for a synchronised low, ERR flag        ``logic`` bench: comparator held high 0 to 8 clocks past the start of RAMP2 at 50k and 1M
                                                                                                                gives the right code without ERR, past the SHARE timeout ERR; planted fault
                                                                                                                ``share_ignores_comparator`` is caught there; ``make convert-1m``:
                                                                                                                the comparator falls 218, 240 and 231 ns after SHARE starts at tt, slow_cold and fast_hot,
                                                                                                                CODE 914, 1003 and 825 without ERR (``doc/runs/convert_1m.txt``)
R5   Hold capacitor floats between conversions    serious   hold switch closed in DONE and TRACK; TRACK of      ``logic`` bench checks the hold switch through DONE; ``make start-states``: a 100k
                                                                                                                conversion entered with C_h 50 mV high gives CODE 91, as the settled one does (tt,
                                                            2048 clocks from the gain loop's time constant at   ``doc/runs/start_states.txt``); TRACK length: see M1
                                                            1M (see M1)
R6   PTAT trim step drifts after a 27 C trim      serious   DAC step printed at 0, 27 and 70 C; the ramp        ``offset`` bench prints the step; ``make trimmed-drift``: nominal 4.9 ppm/C, five samples
                                                            mirror's reference made of output-string copies;    -667 to +408 ppm/C, three over 100 ppm/C, following the untrimmed offset
                                                            each sample trimmed on its own netlist              against the PTAT trim step (listed)
R7   V_R is U_T·ln 4 with the pair's bulk on VSS  minor     numbers use 36 mV, V(SENSE) printed                 ``betamult_op`` bench at 0, 27 and 70 C, recorded in ``doc/runs/betamult_op.txt``
R8   WAKE dominates the whole-converter run       minor     WAKE_CLOCKS a parameter, resistances in parallel;   ``convert`` bench builds the controller with 64 WAKE clocks, runs three
                                                            the clock reaches the controller as a digital       ngspice processes and prints CPU seconds: 125 to 181 s a conversion at
                                                            source                                              tt, slow_cold and fast_hot in the sign-off run; the longest is 1 s
                                                                                                                over the plan's 3 minutes since TRACK became 2048 clocks
R9   ERR rejects good conversions at 1M           serious   N2 band of 4 counts plus 50 %                       ``logic`` bench: a model comparator offset of +15 and -15 mV at 1M gives CODE 899 and 900
                                                                                                                without ERR; a 1.68 pF C_s sets ERR; Icarus sequence test: N1 = 1014 and N2 = 40 sets ERR
R10  A bootstrapped switch held closed loses its  serious   TRACK opens every bootstrapped switch for its       ``logic`` bench counts exactly 4 open clocks of reset_sw, share_reset_sw and hold_sw in every
                                                                                                                TRACK and checks them closed again and the hold switch closed through DONE;
     boost                                                  first 4 clocks                                      ``make start-states``: a 100k conversion whose boost capacitors are drained during
                                                                                                                WAKE gives CODE 91, as the settled one does (tt, gain core extracted,
                                                                                                                ``doc/runs/start_states.txt``)
R11  A dead bias passes the start-up row          serious   settled only with V(SENSE) within 0.75 to 1.5 times ``startup`` bench; pytest of the rule on a dead-bias waveform, a current still moving
                                                            U_T·ln 4 and a flat last fifth                      and truncated or garbled records (``tests/test_startup.py``)
==== ============================================ ========= =================================================== ==========================================================================================

Review of the first drafts
--------------------------

==== ============ ======================================================== ========================================================= ================================================
#    Block        Failing case                                             Fix                                                       Test or run
==== ============ ======================================================== ========================================================= ================================================
F1   betamult     V(SENSE) 52 mV, 1x device unsaturated at 1M              sg13_hv_nmos pair, NG at 0.33 to 0.62 V; ratio held by    ``betamult_op`` bench (recorded at 0, 27, 70 C; ratio
                                                                           series output cascodes and a reference of five copies     change 0.02 to 0.09 % at tt); ``make crossings``;
                                                                           of the output string                                      ``startup`` bench
F2   gain_ota     gate current of the thin-oxide input loads the tap       sg13_hv_pmos input pair, under 1e-16 A into the tap       ``convert`` bench; ``leakage`` bench (tap 0.001 pA);
                                                                                                                                     ``offset`` bench
F3   gain_ota     folding sinks and cascodes unsaturated at 1M             hv NMOS sinks, cascodes on the sinks' gate; folding       ``leakage`` bench (``make leakage``) prints FOLDP:
                                                                           nodes at 0.16 V (50k) and 0.23 V (1M) at tt               0.20 to 0.25 V at 1M and 0.11 to 0.18 V at 50k over
                                                                                                                                     the corners, 0.11 V at fast_hot and 50k is the least
F4   trim_dac     units below their off current at 1M and 70 C             hv NMOS units of I/320 and hv switches                    ``offset`` bench prints the step at 0, 27, 70 C;
                                                                                                                                     ``leakage`` bench: unit 140 pA against 0.42 pA off
                                                                                                                                     at fast_hot and 1M
                                                                                                                                     (0.49, 0.54, 0.60 mV at tt)
F5   comparator   RAMP on the wrong input, second stage over budget        RAMP on INP, I/2 second stage; thick-oxide output         ``convert`` bench (OUT rises at both crossings);
                                                                           inverter against the crowbar at the threshold             DC sweep at tt and 50k, 1.135 uA with OUT high
                                                                                                                                     (scratch deck); delay at 1M not rerun
F6   buffer       class-AB output thought necessary                        class-A second stage, cascoded to the mirror's V_DS       ``stability`` bench; ``make residue``: +0.011 mV
                                                                                                                                     (50k) and +0.046 mV (1M) at tt; slow_cold and
                                                                                                                                     fast_hot missed, to -0.82 mV (listed)
==== ============ ======================================================== ========================================================= ================================================

Findings of the whole conversion and the corner runs
----------------------------------------------------

==== ================================================ ========= ================================================= ============================================
#    Failing case                                     Severity  Fix                                               Test or run
==== ================================================ ========= ================================================= ============================================
C1   Divider tap lags VREF by milliseconds, so every  serious   0.3 pF across each divider diode; conversions     ``convert`` bench at tt; ``stability`` bench, pm_gain
     kick on C_h leaves a slow tail and the                     start with C_h at the settled VREF                87.4, 89.4 and 83.0 degrees at tt, slow_cold and
     linearity error read 0.61 % at tt                                                                            fast_hot; power-up settling fails (see C3)
C2   Gain-stage operating point fails at 0 C, so the  serious   stability deck without rshunt, switch gates tied  ``stability`` bench at slow_cold; ``convert``
     slow_cold conversion and stability runs stop               through 1 Tohm, looser solve that fails on a      bench at slow_cold (ratio 3.9971)
                                                                fallback; conversions hold the string's nodes
C3   VREF 300 mV low 512 us after power-up at tt and  serious   four repairs failed (design notes); then the      ``make power-up`` at the three corners, 50k
     slow_cold (1M): the OTA tail kicks the tap                 CLEAR clamp, a faster string and balance          and 1M: settled within 15.14 ms at worst
                                                                capacitors, with a WAKE of 20 ms (see G1)         (slow_cold, 1M), see G1
C4   Ramp switch starves the mirror near V_th at      serious   ramp switch widened from 0.5 to 4 um              scratch deck with a kit buffer on EN at three
     slow_cold and 50k (slope of pulse 2 15 % low)                                                                corners; ``leakage`` bench (1.81 pA at fast_hot)
C5   Hold capacitor droops 0.08 % of V_th over a 1M   minor     C_h of eight units (4.5 pF), 0.04 %               ``leakage`` bench (``make leakage``);
     conversion at fast_hot (budget 0.05 %)                                                                       ``stability`` and ``convert`` benches
C6   Comparator draws 1.38 uA at INP = INN, tt, 50k   minor     thick-oxide output inverter, 1.135 uA             DC sweep (scratch deck, schematic)
C7   IRAMP/I moves 0.324 % from 50k to 1M at ff,      minor     cascode bias of 3I/20 through a 0.3u/33u diode;   ``betamult_op`` bench at the three corners and
     1.08 V and 70 C (budget 0.3 %)                             at most 0.185 %                                   the crossing corners; ``startup`` bench
==== ================================================ ========= ================================================= ============================================

Findings of the model, the controller and the flow
--------------------------------------------------

==== ================================================ ========= ================================================= ============================================
#    Failing case                                     Severity  Fix                                               Test or run
==== ================================================ ========= ================================================= ============================================
M1   After the 4 recharge clocks of a 256-clock       serious   TRACK_CLOCKS 2048, from the gain loop's time      ``convert_1m`` bench in a scratch run folder at
     TRACK, V_th at 1M and fast_hot is still 2.4 mV             constant of about 110 us at 1M                    fast_hot (203.023 us against 202.145 us);
     low when pulse 1 starts, a gain error that                                                                   ``make convert-1m`` at the three corners
     grows with R
M2   The divider's own current, 218 pA at fast_hot,   serious   three V_SG = 0 lv PMOS of the divider's size      ``model`` bench at the three corners, gain core
     is supplied by the input pair, so the offset               return the string's current into OUT               extracted; ``signoff/gain_core.toml``
     moves by -0.52 mV from 50k to 1M and the model
     INL reads 0.354 % FS at fast_hot
M3   With every analog error at zero the model's      minor     none: pulse 2 is counted on its own clock grid,   ``tests/test_model.py``, listed miss in
     INL from transition levels is 0.074 % FS, not              so its rounding of up to one count stays in each  ``signoff/pending``
     under 0.01 %                                               transition level
M4   A comparator high for 1 to 8 clocks at the       minor     none: the ERR band must pass 15 mV of offset at   scratch bench around the model (CODE 50
     start of RAMP2 at 50k gives CODE 50 against 45             1M, and at 50k an N2 of 1 lies inside it          against 44.96); at 500k the same glitch
     without ERR                                                                                                  raises ERR in the ``logic`` bench
M5   The model's comparator lost pending events in    serious   pending events in module variables, timers        ``model`` bench sweep at tt: no flag over
     Icarus and read CODE 42 with ERR at 238.65k                disabled and restarted                            24 sensors; ``logic`` bench
M6   At slow_cold the gain stage's solve needs        minor     none found; the model and the transistors start   ``model`` bench prints VREF/TAP at each
     reltol 1e-3, and its VREF/TAP scatters from                from the same solve, so they share the scatter;   sensor; divider-alone deck (scratch,
     9.976 to 10.021 over the five sensors                      the divider alone reads 9.99997                   transient operating point)
L1   The clock root drove 16 leaf buffers against     minor     CTS_BUF_DISTANCE 50                               ``flow`` bench: no slew, capacitance or
     the Liberty's fanout limit of 8                                                                              fanout violation
L2   The comparator input was left untimed            minor     zero input delay, 25 ns maximum delay, no hold    ``flow`` bench, check_setup clean at both
                                                                check on the asynchronous input                   Liberty corners
L3   The switch controls and DONE were decoded from   serious   every switch control and DONE computed from the   ``logic`` bench: every one of the nine ports
     the state and the timer, and the zero-delay                next state and registered, with reset values      traced back to a flop's output through at most
     netlist glitched RESET_SW, HOLD_SW and DONE as             equal to WAKE's, so the sequence keeps its        one buffer, no pulse of no width on them, and
     SHARE gave way to RAMP2                                    timing                                            the model driven by the netlist directly
==== ================================================ ========= ================================================= ============================================

Review of the signed-off converter
----------------------------------

==== ================================================ ========= ================================================= ============================================
#    Failing case                                     Severity  Fix                                               Test or run
==== ================================================ ========= ================================================= ============================================
G1   After a supply ramp VREF is 250 to 300 mV low at serious   CLEAR clamps TAP and TOP to VSS for the first 400 ``make power-up`` (gain core extracted, gmin
     the end of WAKE and settles only after about 10            WAKE clocks; ten 3u/0.5u devices a position carry 1e-16): within 0.2 mV after 0.91 / 0.66 ms
     ms (tt) to 0.3 s (slow_cold)                               far more than one 3u/3u and cut r·C; capacitors   at tt, 18.79 / 13.67 ms at slow_cold and
                                                                from each node to TOP balance the extracted       0.55 / 0.14 ms at fast_hot (1M / 50k),
                                                                loads, so every node starts at its diode share;   reference from the end of a 120 ms record;
                                                                WAKE of 80000 clocks (20 ms)                      ``make first-conversion``: CODE 91 at 100k
                                                                                                                  and tt, as from the settled start, V_th
                                                                                                                  0.001 mV apart
G2   An electrode lifted and put back, or attached    serious   XSG, a thin-oxide NMOS on the start-up node whose ``rearm`` bench in ``signoff/beard.toml`` (four
     after power-up, leaves the bias off for 6 to               gate leakage pulls the node low once the bias     rows at 200 us): 6.7 / 14.3 / 5.1 us at 50k
     28 ms, because nothing pulls the start-up node             stops, under a quarter of XSA's current while it  and 56.3 / 84.1 / 81.4 us at 1M after a 50 ms
     low again                                                  runs; the controller wakes again after OVR or     open (tt / slow_cold / fast_hot, schematic),
                                                                UNDR, and an open electrode ends with UNDR and    with the 20 pF lifted with the electrode; pad
                                                                ERR                                               capacitance left on SENSE is not covered;
                                                                                                                  ``logic`` bench: the model's 1 Tohm sensor
                                                                                                                  gives OVR, then CLEAR and the full WAKE
                                                                                                                  before the next conversion
G3   A shorted electrode draws 51 to 75 uA with       serious   a short detector (short_detect: an I/16 bias copy ``make short``: SHORT within 3.1 us of the
     nothing to limit it, and reads as an open one:             against a long lv NMOS sink, two thick-oxide      short and low within 1.9 us of its release,
     V_th rises to 0.90 V above the ramp's reach, so            inverters) raises SHORT when VBP collapses, and   trip between 5k and 15k; short_conversion:
     the conversion ends with OVR                               the controller ends pulse 1 with UNDR on it; the  UNDR, code 0, at 1 ohm and 1 kOhm; ``logic``
                                                                current limit is not built: three detectors that  bench with a 1 ohm and a 1 kOhm sensor;
                                                                switch a resistor into the 4x source each broke   fault short_detector_ignored; supply 51.3 /
                                                                the start-up or the re-arm (design notes), listed 33.4 / 75.0 uA in the short, listed
                                                                in ``signoff/pending``
G4   START reaches the state flops unsynchronised,    serious   two-flop synchroniser and edge detect on START;   ``logic`` bench: START in every state, held
     and the one-hot state register has no way out              binary state register kept by                     through DONE, and state 7 forced on the
     of an illegal state                                        ``fsm_encoding = "none"``, state 7 decodes to     Yosys netlist with the kit's cell models;
                                                                WAKE; START constrained like the comparator       ``flow`` bench fails on slew, capacitance or
                                                                                                                  fanout violations (none)
G5   CODE steps back by one about once in ten codes,  minor     each transition level is the first crossing       ``model`` bench prints the reversals of an even
     and bisection lands on either crossing                     (bisection, then a scan back over one code's      sweep a quarter of a code apart at each corner;
                                                                width in eighths); the datasheet states how       pytest of the log reader
                                                                often CODE steps back
G6   The model bench signs off an INL from            serious   the bench fails on any sweep or bisection         ``model`` bench; ``tests/test_model.py`` with
     conversions that the controller flagged                    conversion that raises a flag                     flagged points and a flagged count
G7   The divider's n-wells have no junction to the    serious   the devices of a position share two source-tied   ``make wells`` (divider extracted, gmin
     substrate in any netlist                                   wells and are 3u/0.5u, so the wells leak a fifth  1e-20): V_th/V_R +568 ppm at tt and 70 C
                                                                as much for 1.7 times the string's current; the   (about 8 ppm/C of drift), +144 ppm at
                                                                kit's n-well diode of each drawn well             fast_hot, +13 ppm at tt and 27 C; slow_cold
                                                                (spice/divider_wells.sp) sits in beard_afe and in gives no figure, listed
                                                                every bench that holds the divider, solved at
                                                                gmin 1e-16
G8   Trimmed mismatch samples drift by up to 667      serious   none yet; the chopped pair of the modes is the    ``make trimmed-drift`` (listed in
     ppm/C at 100k                                              planned repair                                    ``signoff/pending``)
G9   The ``startup`` bench loads VBP with 3 unit      minor     the bench carries the converter's own unit gates, ``startup`` bench at tt: 11.7 us at 50k and
     gates and VBPC with 3 against 38 and 10                    38 on VBP and 10 on VBPC, and the short           52.9 us at 1M (schematic);
                                                                detector's sixteen                                ``signoff/beard.toml`` at every corner
G10  Precharge margin 49.3 deg at ss, 1.32 V, 0 C;    minor     12 kOhm rppd between precharge switch and RAMP;   ``make margins``: 63.2 deg or more, 27
     1 Tohm gate tie read fast_hot high                         gates held at boosted level                       crossings
==== ================================================ ========= ================================================= ============================================

Smaller points of the same review, each fixed: the ngspice runs print their own user and system time instead of ngspice's elapsed analysis time; the model's fallback front-end solve says in its figure line that VREF is held by an ideal source; the model takes V(SENSE) for both the ramp current and the threshold from the front-end solve; the comments of the buffer's XM3/XM4 and of the trim DAC's units give their measured margin over their own off current; the gain-stage solves live in ``beard/gain_stage.py``; ``make convert`` and ``make test`` build the layout, the controller and the Python packages they need.
