Design review findings
======================

The design review of the architecture worked through the first plan at the corners, from the kit's model files. A second review of the plan added four cases. Each row below gives the failing case, its severity, the fix built into kumcml (or the reason there is none yet) and the test or run that covers it. A row whose test is not built yet says so.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The summing-node capacitance left out the Miller term of the threshold comparators' large side, so f-3dB fell to 2.7 to 4.8 GHz.
     - high
     - ``size latch`` prints the input capacitance at balance with Cbc times (1 + track gain) for each side. Choosing R_S from it belongs to the summer, which is not built yet.
     - Not built yet: the ac bench and the hand check of f-3dB come with the summer (signoff/pending, summing_f3db).
   * - 2
     - The ac bench measured only the lightest operating point (node at 0 mV).
     - high
     - None yet; the ac bench is not built.
     - Not built yet (signoff/pending, summing_f3db).
   * - 3
     - Offset sigma left out r_e, high injection and the hot corner, and a 30-sample estimate of a true 2.8 mV reads above 3 mV about one time in four.
     - high
     - The sizing uses the per-instance sensitivity 0.1 x (nF VT + I_c r_e + high-injection term) at every corner, separate Nx = 1 instances (3 against 24 after the threshold work below), a regenerative pair of four separate instances a side, and 40 samples at typ and slow. The bench bisects the clocked threshold.
     - tests/test_sizing.py holds the per-instance sensitivity and the sense-pair sigma against hand calculations at 27 and 85 C. The comparator bench's Monte Carlo after extraction gives offset_sigma_hi, _mid and _lo in ``signoff run``.
   * - 4
     - N = 10 misses the 11 mV threshold row at slow (80.5 mV).
     - high
     - The sizing applies nF with tnf, vbic_re, xre and rth per corner and centres the four corners. The clocked threshold of the built latch lies 5 to 6 % above the static equation, so the sizing scales it by a factor taken from the schematic-level bench and picks 3 against 24 (N = 8). The table prints both thresholds and the error at each corner before layout. The row is not met yet: see the latch findings below.
     - tests/test_sizing.py (nF VT ln N at 0, 27 and 85 C, centring within the row); the comparator bench at all four corners after extraction gives threshold_error, and ``make check`` prints the sizing prediction beside each figure.
   * - 5
     - The trim DAC's end codes break the step row and the hold.
     - high
     - None yet; the trim DAC is not built.
     - Not built yet (signoff/pending, trim_step, trim_range, soa_trim).
   * - 6
     - Kickback at track entry leaves a residue of 3 to 7 mV on the summing node.
     - medium
     - None yet; the summing node is not built.
     - Not built yet: the pattern bench's residue printout and the hysteresis bench (signoff/pending).
   * - 7
     - Vce of the XOR's unused pair and of the summer reaches 1.40 to 1.52 V at fast.
     - medium
     - For the comparators, the sizing lists the operating-point Vce of every npn13G2 against the 1.3 V design rule at every corner, and the comparator bench measures the largest Vce in its transients. The XOR bleed and the summer's input common mode come with those cells.
     - The operating-point listing of ``size latch`` (tests/test_sizing.py holds it under 1.3 V) and soa_comparator from the comparator bench at every corner. The XOR and summer cases are not built yet.
   * - 8
     - CI does not fit 60 minutes on two cores.
     - medium
     - .ci/run prints each step's wall time. The two-core repetition belongs to the first slice-level run.
     - Not built yet: the two-core run comes with the slice layout.
   * - 9
     - The loop has no margin at 7.5 GS/s.
     - medium
     - The stretch row is measured and printed and gates nothing.
     - Not built yet (signoff/pending, closure_7g5).

Findings while building the latch comparators
---------------------------------------------

These came from the comparator bench on the first built latches and are not in the design review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The slave's sense pair kicks its swing back into the master outputs through Cbc when the slave enters track, at the very moment the master decides. The threshold of cmp_zero then depended on the previous decision by 5.5 mV (schematic, typ).
     - high
     - Each master output also meets the opposite slave output through the base-collector junction of a neutralising npn13G2 (emitter on base), so the kick is common to both master outputs. The hysteresis of cmp_zero fell to 0.5 mV.
     - The comparator bench prints hyst_mid_mv at every corner; tests/test_sizing.py holds the neutralising devices' connections.
   * - L2
     - With 3 against 28 sense instances, one master output carries 28 collectors and the other 3. The heavier output settles more slowly in track, which left 10 mV of hysteresis and moved the clocked threshold of cmp_thr 10 mV below the static one (schematic, typ).
     - high
     - Devices held off (base on emitter) on the lighter output balance the collector capacitance, and the master swing is 0.4 of the output swing (120 mV), which shortens its settling. The schematic-level hysteresis of cmp_thr fell below 2 mV.
     - The comparator bench prints hyst_hi_mv and hyst_lo_mv; tests/test_sizing.py holds the balancing devices.
   * - L3
     - The operating point of three bistable latches at full supply failed at some corners and samples, and a search that ran all trials after a low decision before those after a high one saw a different self-heating history in each half.
     - medium
     - The bench ramps every source from zero, keeps one transient for the whole search (stop, alter, resume), and takes the trials after a low and after a high decision in turn.
     - The comparator bench at every corner and sample in ``signoff run``.
   * - L4
     - After extraction the wiring on the master outputs raises the hysteresis of cmp_thr at slow to 5.7 mV, and the threshold spread over the corners (VT ln N rises 31 % from 0 to 85 C) leaves no room for it: threshold_error is 11.7 mV at fast and cold_low against the 11 mV row.
     - high
     - Not fixed yet. The row stays in signoff/pending with its best figure. Shorter master-output wiring (the balancing devices inside the sense array) or a temperature-independent part of the threshold (an rppd emitter resistor on the small side) are the next steps.
     - The comparator bench after extraction in ``signoff run`` (threshold_error).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The clocked trim step is measured only between codes 0 and 1, while the largest step lies at the end codes (about 3 mV from 30 to 31 at slow).
     - high
     - The trim bench will bisect at 0, ±1, ±15, ±16, ±30 and ±31 and take step_mv from the pairs 0/1, 15/16 and 30/31 of both signs as well as from the DC sweep.
     - Not built yet (signoff/pending, trim_step).
   * - 2
     - No bench uses the second tap sign or the top tap bit, so a fault in either passes every row.
     - high
     - The pattern bench will also run with 1 - 0.5 z^-1 and the other TAPSGN state and report the worse figures, and the tap bench will check the node shift at each TAP bit and at code 31.
     - Not built yet (signoff/pending, pattern rows and the tap unit).
   * - 3
     - The trim budget leaves nothing for the summer's offset, and no row samples it.
     - high
     - The summer pair will be built from separate matched instances, its offset counted in the trim range, the calibration referred to INP/INN, and the trimmed slice thresholds sampled with mismatch at typ and slow.
     - Not built yet (signoff/pending, summer and pattern rows).
   * - 4
     - The threshold depends on the previous decision, and a bisection that always follows one decision reads the easier side.
     - medium
     - The comparator bench bisects each threshold after a low and after a high decision. The midpoint is printed as thr_hi_mv, thr_mid_mv and thr_lo_mv and feeds the sigma rows, and threshold_error_mv is the worst of the six values.
     - The comparator bench in ``signoff run``. Its use of the threshold that belongs to the previous decision for margin_ratio comes with the pattern bench (not built yet).
