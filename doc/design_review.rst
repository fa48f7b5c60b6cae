Design review
=============

The plan's review found eight faults. The table keeps what covers each one. Most covering runs do not exist yet, because the converter is at its first cut.

==== ============================================== ========= ======================================================= =======================================================================================================================
#    Failing case                                   Severity  Fix                                                     Test or run
==== ============================================== ========= ======================================================= =======================================================================================================================
R1   Width rows read from CODE fail by one count    serious   t1 and t2 timed from edges, CODE within one count       pytest of edge timing on off-grid pulses (``tests/test_measure.py``); convert bench missing
R2   Model INL as a mean over clock phases          serious   INL from code transition levels by bisection            missing: no model yet
R3   Buffer margin of 5 degrees with Miller out     serious   drive mode drops the first stage's gain to about 5      missing: buffer and stability bench not built
R4   RAMP2 ends on an unrecovered comparator        serious   SHARE waits for a synchronised low, ERR flag            Icarus test ``tests/rtl/tb_beard_ctrl.sv``, comparator high 0 to 8 clocks into RAMP2; the 1M slow_cold conversion is not run
R5   Hold capacitor floats between conversions      serious   hold switch closed in DONE and TRACK                    Icarus test ``tests/rtl/tb_beard_ctrl.sv`` checks the hold switch in DONE; the 50 mV entry run is not done
R6   PTAT trim step drifts after a 27 C trim        serious   DAC step printed at 0, 27 and 70 C                      missing: offset bench not built
R7   V_R is U_T·ln 4 with the pair's bulk on VSS    minor     numbers use 36 mV, first cut prints V(SENSE)            open: draft reads 52 mV at 50k, see design notes
R8   WAKE dominates the whole-converter transient   minor     WAKE_CLOCKS a parameter, resistances in parallel        missing: controller and convert bench not built
==== ============================================== ========= ======================================================= =======================================================================================================================
