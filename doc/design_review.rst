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
R2   Model INL as a mean over clock phases        serious   INL from code transition levels by bisection        missing: the model is not built
R3   Buffer margin of 5 degrees with Miller out   serious   drive mode drops the first stage's gain to about 5  ``stability`` bench, pm_buffer_precharge at 50k and 1M: 63.5, 73.8 and 72.0 degrees at tt,
                                                                                                                slow_cold and fast_hot; precharge transient at the three corners (scratch deck)
R4   RAMP2 ends on an unrecovered comparator      serious   SHARE waits for a synchronised low, ERR flag        Icarus sequence test, comparator held high 0 to 8 clocks into RAMP2; ``make convert-1m``:
                                                                                                                the comparator falls 219, 240 and 232 ns after SHARE starts at tt, slow_cold and fast_hot,
                                                                                                                CODE 907, 999 and 808 without ERR (``doc/runs/convert_1m.txt``)
R5   Hold capacitor floats between conversions    serious   hold switch closed in DONE and TRACK                Icarus sequence test checks the hold switch in DONE; ``make start-states``: a 100k
                                                                                                                conversion entered with C_h 50 mV high gives CODE 91, as the settled one does (tt,
                                                                                                                ``doc/runs/start_states.txt``); at 1M the gain loop is too slow to restore C_h in TRACK
R6   PTAT trim step drifts after a 27 C trim      serious   DAC step printed at 0, 27 and 70 C; the ramp        ``offset`` bench prints the step; ``make trimmed-drift``: nominal 7.3 ppm/C, five samples
                                                            mirror's reference made of output-string copies;    -141 to +82 ppm/C, three over 100 ppm/C, mostly the divider's flat threshold mismatch
                                                            each sample trimmed on its own netlist              against its PTAT drop (listed)
R7   V_R is U_T·ln 4 with the pair's bulk on VSS  minor     numbers use 36 mV, V(SENSE) printed                 ``betamult_op`` bench at 0, 27 and 70 C, recorded in ``doc/runs/betamult_op.txt``
R8   WAKE dominates the whole-converter run       minor     WAKE_CLOCKS a parameter, resistances in parallel;   ``convert`` bench builds the controller with 64 WAKE clocks, runs three
                                                            the clock reaches the controller as a digital       ngspice processes and prints CPU seconds: 23 to 36 s a conversion at
                                                            source                                              tt, slow_cold and fast_hot
R9   ERR rejects good conversions at 1M           serious   N2 band of 4 counts plus 50 %                       Icarus sequence test: N1 = 1014 and N2 = 115 give CODE 899 without ERR, and N2 = 40 sets
                                                                                                                ERR; the model's comparator offset is not built
R10  A bootstrapped switch held closed loses its  serious   TRACK opens every bootstrapped switch for its       Icarus sequence test counts the 4 open clocks and checks the hold switch closed again;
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
F6   buffer       class-AB output thought necessary                        class-A second stage, cascoded to the mirror's V_DS       ``stability`` bench; precharge residue +0.025 mV
                                                                                                                                     (50k) and -0.031 mV (1M) at tt (scratch transient);
                                                                                                                                     fast_hot 1M and slow_cold 50k still missed (listed)
==== ============ ======================================================== ========================================================= ================================================

Findings of the whole conversion and the corner runs
----------------------------------------------------

==== ================================================ ========= ================================================= ============================================
#    Failing case                                     Severity  Fix                                               Test or run
==== ================================================ ========= ================================================= ============================================
C1   Divider tap lags VREF by milliseconds, so every  serious   0.3 pF across each divider diode; conversions     ``convert`` bench at tt; ``stability`` bench, pm_gain
     kick on C_h leaves a slow tail and the                     start with C_h at the settled VREF                85.9, 88.0 and 79.2 degrees at tt, slow_cold and
     linearity error read 0.61 % at tt                                                                            fast_hot; power-up settling fails (see C3)
C2   Gain-stage operating point fails at 0 C, so the  serious   stability deck without rshunt, switch gates tied  ``stability`` bench at slow_cold; ``convert``
     slow_cold conversion and stability runs stop               through 1 Tohm, looser solve that fails on a      bench at slow_cold (ratio 3.9924)
                                                                fallback; conversions hold the string's nodes
C3   VREF 300 mV low 512 us after power-up at tt and  serious   none found; four repairs tried and recorded in    scratch decks with every divider node recorded
     slow_cold (1M): the OTA tail kicks the tap                 the design notes; listed in ``signoff/pending``    at three corners
C4   Ramp switch starves the mirror near V_th at      serious   ramp switch widened from 0.5 to 4 um              scratch deck with a kit buffer on EN at three
     slow_cold and 50k (slope of pulse 2 15 % low)                                                                corners; ``leakage`` bench (1.81 pA at fast_hot)
C5   Hold capacitor droops 0.08 % of V_th over a 1M   minor     C_h of eight units (4.5 pF), 0.04 %               ``leakage`` bench (``make leakage``);
     conversion at fast_hot (budget 0.05 %)                                                                       ``stability`` and ``convert`` benches
C6   Comparator draws 1.38 uA at INP = INN, tt, 50k   minor     thick-oxide output inverter, 1.135 uA             DC sweep (scratch deck, schematic)
C7   IRAMP/I moves 0.324 % from 50k to 1M at ff,      minor     cascode bias of 3I/20 through a 0.3u/33u diode;   ``betamult_op`` bench at the three corners and
     1.08 V and 70 C (budget 0.3 %)                             at most 0.185 %                                   the crossing corners; ``startup`` bench
==== ================================================ ========= ================================================= ============================================
