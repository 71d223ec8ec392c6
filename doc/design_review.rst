Design review findings
======================

The design review of the architecture worked through the first plan at the corners, from the kit's model files. A second review of the plan added four cases, and a review of the measured comparators added findings 10 to 13, which put a clock-free preamplifier ahead of each latch. That change went to an independent review of its sizing before it was built (V1 to V6), and building it found P1 to P8; reading its thresholds once the cells had warmed up found P9. The bench-cost change found B1 to B6, and building the summing node S1 to S6. Each row below gives the failing case, its severity, the fix built into kumcml (or the reason there is none yet) and the test or run that covers it. A row whose test is not built yet says so. The findings L1 to L14, the review of the threshold scheme and the attempts on the offset and trim rows concern the comparators without a preamplifier (up to 901ab53) and are kept as the record that led to the change.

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
     - ``size dfe`` builds the node's admittance from the sized comparators: each side's Cbc times 1 + A / (1 + j omega tau), with A the preamplifier's gain at the node level and tau the pole of the output that side's collectors drive, and the Cbe share that the input swing crosses, with the summer's and tap units' collectors and a 30 fF wiring allowance. Each side's Cbe counts 2 (1 - s) for its share s of the tail, and a fitted 205 fF a side stands for the cells' own wiring and what the model leaves out (S1). It chooses R_S for 6 GHz at the worst corner and level (28.2 ohm at typ, from a worst 6.01 GHz at cold_low and +66.7 mV) and prints C_S at 6 GHz on each side (904 and 518 fF at typ), the Miller conductance, 1 / (2 pi R_S C_S) and the f-3dB that the admittance gives (Summing node, summer and tap). The slice costs 91 to 101 mW at that R_S, over the 80 mW row (V2, S2).
     - tests/test_dfe_sizing.py holds the bandwidth of a plain node to 1 / (2 pi R C) (10.1 GHz for 45 ohm and 350 fF), a balanced comparator side to Cbc (1 + A) + Cbe / 2 from the tables by hand at cold_low, and the predicted f-3dB between 0.7 and 1 times 1 / (2 pi R_S C_S). The ac bench on the extracted cells at every corner gives summing_f3db (7.55, 6.58, 8.96 and 6.14 GHz at typ, slow, fast and cold_low in ``signoff sim signoff/dfe_slice.toml ac`` on the extracted cells of this change, 2026-12-21), and ``make check`` lists the sizing's f-3dB beside it at every corner.
   * - 2
     - The ac bench measured only the lightest operating point (node at 0 mV).
     - high
     - The ac bench (benches/ac.sp) biases the node at 0, ±33.3 and ±66.7 mV, with TAP = 0 and at the nominal code 15, the clock held with every master in track and each slave holding the decision that the level gives; f3db_ghz is the lowest of the ten responses.
     - tests/test_ac_bench.py (the lowest response first in one case and last in another, a single pole found within 1 %, a response that never falls 3 dB and a level off target fail); the ac bench in ``signoff run`` at every corner (7.55, 6.58, 8.96 and 6.14 GHz at typ, slow, fast and cold_low in ``signoff sim signoff/dfe_slice.toml ac`` on the extracted cells of this change, 2026-12-21).
   * - 3
     - Offset sigma left out r_e, high injection and the hot corner, and a 30-sample estimate of a true 2.8 mV reads above 3 mV about one time in four.
     - high
     - The sizing uses the per-instance sensitivity 0.1 x (nF VT + I_c r_e + high-injection term) at every corner, separate Nx = 1 instances and 40 samples at typ and slow. Since the preamplifier change the preamplifier's pair (6 against 51 in cmp_thr, 8 against 8 in cmp_zero) carries the threshold, and the latch's terms are divided by the preamplifier's gain (findings 10 and 12). The rows are met (finding 12).
     - tests/test_sizing.py holds the per-instance sensitivity and each offset term against hand calculations at 27 and 85 C. The comparator bench's Monte Carlo after extraction gives offset_sigma_hi, _mid and _lo in ``signoff run``; ``python3 -m kumcml.benches.contributors`` splits the sigma by device group (Offset budget of the comparators).
   * - 4
     - N = 10 misses the 11 mV threshold row at slow (80.5 mV).
     - high
     - The sizing applies nF with tnf, vbic_re, xre and rth per corner to the preamplifier's pair, and picks the plan whose worse of threshold error and offset sigma, each against its design target, is least. The preamplifier is not clocked, so its static threshold is the clocked one. Before it warmed up (P9) the extracted comparator bench read 0.4 to 1.5 mV above the static prediction; read warm, cmp_hi's thresholds lie 0.0 to 0.45 mV above it, with up to 2.1 mV of hysteresis at slow. The Makefile therefore sizes cmp_thr with ``--sense 6:51`` (N = 8.5), which centred the thresholds that the bench read before it warmed up, where the sizing alone picks 6 against 55. Read once the self-heating has settled, the row misses at fast by 0.65 mV and is met at the other corners (P9, P8 and the attempts on the threshold row; signoff/pending).
     - tests/test_sizing.py (nF VT ln N and the r_e term at 27 and 85 C, centring); the comparator bench at all four corners after extraction gives threshold_error (4.67 mV at typ, 9.16 at slow, 11.65 at fast and 9.62 at cold_low in the ``signoff run`` of the warm comparator bench (2026-12-22)), and ``make check`` prints the sizing prediction beside each figure. On the comparators without a preamplifier: 10.51 mV at slow, 10.24 at fast, 6.99 at cold_low and 3.28 at typ in the clean-clone CI run of c71050e.
   * - 5
     - The trim DAC's end codes break the step row and the hold.
     - high
     - The trim DAC injects a static current into one preamplifier load (finding 10), so no latch ever holds against it and no node of it is clocked. The unit current is the largest whose end-code step at slow stays under the target, with full scale under half the preamplifier tail: 34.3 uA in cmp_thr, 1.06 mA at code 31, under a 1.2 mV end-step target at slow (P7). Both methods meet both rows at every corner (trim_step 1.33 (typ), 1.93 (slow), 1.29 (fast) and 1.23 mV (cold_low), trim_range 26.5, 31.7, 23.7 and 25.1 mV, in ``signoff run`` on the cells of this change, 2026-12-21). On the comparators without a preamplifier the clocked method missed both rows (findings L10 and L12).
     - The trim bench at every corner after extraction in ``signoff run``: the DC walk over all 63 codes and clocked bisection at 0, ±1, ±16, ±30 and ±31, each search failing unless both decisions occur, on cmp_hi and cmp_mid. Figures in Offset-trim DAC, Figures.
   * - 6
     - Kickback at track entry leaves a residue of 3 to 7 mV on the summing node.
     - medium
     - None yet; the summing node is not built.
     - Not built yet: the pattern bench's residue printout and the hysteresis bench (signoff/pending).
   * - 7
     - Vce of the XOR's unused pair and of the summer reaches 1.40 to 1.52 V at fast.
     - medium
     - The XOR sinks a 20 uA bleed from each upper common emitter, so the idle pair's emitter sits a Vbe at 20 uA below the decision's high level, and the summer's input common mode is VDD - 0.40 V in every bench. ``size dfe`` lists the operating-point Vce of every npn13G2 of the comparators, the summer, the XOR and the tap unit at every corner against the 1.3 V design rule: the XOR's lower pair reaches 0.98 V at cold_low (its idle side, in either sign state), the summer 1.221 V at fast at the input extremes, the largest of all 1.221 V. For the comparators the comparator and trim benches measure the largest Vce in their transients.
     - tests/test_dfe_sizing.py (the listing holds every device of the three cells, the idle upper emitter lies a bleed Vbe below VDD, every corner under 1.3 V, the largest picked in either order); soa_comparator and soa_trim from the benches at every corner. A transient Vce of the new cells comes with the slice's pattern bench (signoff/pending, soa_pattern and the safe-operating check).
   * - 8
     - CI does not fit 60 minutes on two cores.
     - medium
     - .ci/run prints each step's wall time. Since the bench-cost change (2026-12-21) both benches search inside the transient: the bisection runs in the circuit (benches/bisect.spice), the comparator bench's clocked transient runs without a stop and the trim bench's stops once a code, each input changes in 1 ps between two time points, and ngspice uses its KLU solver. One extracted comparator run at typ took 43.7 s of CPU against 73.1 s for the deck before, one trim run 197.5 s against 296.2 s (Comparator bench cost, One transient a search). The warm operating point of P9 raised the comparator run at typ to 56.8 s from 42.1 s, both measured on the same machine and cells (Comparator bench cost, Warm operating point). Before it the comparator bench had been cut to 0.46 of its CPU time by a 5 ps largest step and clock phases without breakpoints, and both benches had come to search about static thresholds (finding L14).
     - With the warm comparator bench (P9), the clean-clone .ci/run of ce9eac9 held to two cores (``taskset -c 0,1``, empty HOME, CI=true, a read-only copy of shared/ beside it, 2026-12-22) passed in 65 min 30 s: install 6 s, make 32 s, check 3892 s (pytest 43 s, drc 16 s, lvs 17 s, pex 17 s, spec 3495 s over 96 runs, faults 287 s with three of the four counted as caught and ratio_one open in signoff/pending, then the preamplifiers' step bench and the miss list), 128.9 CPU-minutes in all (user 7680 s, system 54 s, by ``/usr/bin/time -v``), ending SIGNOFF OPEN with figures equal to the eight-core ``signoff run`` to the last digit. Its 84 comparator runs took 47 to 76 s each (median 59 s), two at a time, against 35 to 107 s (median 53 s) in the CI run of b6d51a9, since the warm operating point replaces the gmin-stepped one that made some sampled runs slow (B6). Before it, with the summing node's cells and benches, the clean-clone .ci/run of 6e49869 held to two cores (``taskset -c 0,1``, empty HOME, CI=true, a read-only copy of shared/ beside it, 2026-12-21) passed in 69 min 9 s: install 8 s, make 44 s, check 4098 s (pytest 52 s, drc 21 s, lvs 19 s, pex 18 s, spec 3681 s over 96 runs, faults 281 s with all four caught, then the preamplifiers' step bench and the miss list), 135.6 CPU-minutes in all (user 8076 s, system 58 s, by ``/usr/bin/time -v``), ending SIGNOFF OPEN. The four ac runs took 4 min 2 s to 4 min 58 s each and the four tap runs 41 to 48 s, two at a time, about 21 CPU-minutes together; about 44 CPU-minutes of the two-core 180 remain for the pattern, hysteresis and pattern_fast benches and the slice's faults, against the 42 that the plan's CI section gives them. Before it, The clean-clone .ci/run of b6d51a9 held to two cores (``taskset -c 0,1``, empty HOME, CI=true, a read-only copy of shared/ beside it, 2026-12-21) passed in 53 min 14 s: install 9 s, make 29 s, check 3156 s (pytest 46 s, layout matching, rebuilt and lock, drc 71 s, lvs 4 s, pex 4 s, spec 2811 s, faults 207 s with both caught, then the preamplifiers' step bench and the miss list), 101.2 CPU-minutes in all (user 6033 s, system 41 s, by ``/usr/bin/time -v``), ending SIGNOFF OPEN. Two cores give 180 CPU-minutes in 90 minutes, which leaves about 79 CPU-minutes for the slice benches, against the 62 that the plan's CI section gives the ac, hysteresis, pattern and pattern_fast benches and the slice's faults; the wall-clock margin is about 37 minutes. Its spec step ran 88 runs with 0.9 % of its core-seconds idle: the 80 sampled comparator runs first (35 to 107 s each, median 53 s, two at a time), then the four trim runs (212 to 236 s), then the comparator's four corners (about 70 s each). Its figures equal those of ``signoff run --only spec`` on eight cores to the last digit. Before it on two cores: the clean-clone run of ee1af56 (input changes of 5 ps without time points) took 47 min 17 s and 88.0 CPU-minutes and failed, 8 of the 40 samples at slow stopping at a delay preset (B2); that of 56be3cd took 53 min 54 s and 101.5 CPU-minutes with the spec step open, and failed on the dummy_removed fault's build (B4). On eight cores signoff starts the four trim runs after the 80 sampled comparator runs, though signoff/dfe_slice.toml lists the trim bench first, so the longest runs start last: in ``signoff run signoff/dfe_slice.toml --only spec`` with the benches of 56be3cd on eight cores the spec step took 653 s, the trim runs (180 to 202 s) started at 443 to 451 s, from about 530 s only they ran, and 12.4 % of the step's core-seconds were idle, about 80 s of the step; in the clean-clone CI run of 9647f58 on eight cores the same tail left 4 of 8 cores idle for about 5 minutes, 10.5 % of its 1425 s spec step. Signoff's order of runs is its own. The runs before the bench-cost change: A clean-clone .ci/run of f2848dd held to two cores (``taskset -c 0,1``, empty HOME, 2026-12-20): install 10 s, make 17 s, check 2765 s (pytest 23 s, drc 90 s, the comparator benches 2740 s), 2792 s in all, ending SIGNOFF OPEN. The same run of 0134935, whose cells and benches are f2848dd's, on six cores (``taskset -c 2-7``): 1023 s. Two cores leave about 13 minutes of the 60 for the slice's benches, so the pattern benches must still meet the 3 CPU-minute budget of the plan. With the trim DAC and its bench, the clean-clone CI run of 0b11cc1 on eight cores took 57 min 47 s (install 11 s, make 24 s, the rest in check: the comparator bench's 84 runs, now with a 12-step search and larger cells, then the trim bench's four runs of about 20 minutes each, then both faults in 124 s), ending SIGNOFF FAIL on offset_sigma_mid (3.009 mV at slow), which then went into signoff/pending. It leaves no room on eight cores, and two cores are out of reach; the trim bench's clocked search (about 430 cycles a corner) is the first place to save. With both benches searching about static thresholds (finding L14), the clean-clone CI run of c71050e on eight cores (empty HOME, 2026-12-21) took 45 min 54 s: install 12 s, make 38 s (the npn13G2 tables included), check 2704 s (pytest 56 s, drc, lvs and pex 34 s, spec 2536 s: the 80 sampled comparator runs of 167 to 197 s each, then the trim bench's four runs of about 10 minutes beside the comparator's four corners; faults 109 s), ending SIGNOFF OPEN. The margin is some 14 minutes on eight cores, and two cores remain out of reach. With the preamplified comparators, the clean-clone CI run of 9647f58 on eight cores (empty HOME, a copy of shared/ beside it, 2026-12-21) took 26 min 38 s: install 7 s, make 24 s, check 1567 s (pytest 37 s, drc, lvs and pex 17 s, spec 1429 s, faults 69 s, then the preamplifiers' step bench and the miss list), 178 CPU-minutes in all, ending SIGNOFF OPEN. On two cores that is about 89 minutes of simulation alone, before any slice bench, so two cores remain out of reach; that is the bench-cost issue.
   * - 9
     - The loop has no margin at 7.5 GS/s.
     - medium
     - The stretch row is measured and printed and gates nothing.
     - Not built yet (signoff/pending, closure_7g5).

Findings 10 to 13: the preamplifier
-----------------------------------

The review of the measured comparators found that the bare master-slave latch on the summing node could not hold offset, trim and threshold together, and an independent review of the change that followed gave findings 11 to 13. Each comparator now has a clock-free CML preamplifier (2.5 mA, rppd loads of 93 ohm at typ, an unequal sense pair of separate Nx = 1 instances) ahead of a master and a slave at 1 mA each, and its trim DAC injects a static current into one preamplifier load.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - After extraction the bare latches measured offset sigma 3.1 to 5.3 mV at slow, a clocked trim step of 2.1 to 2.7 mV at the sign change and a clocked range of 15 to 22 mV, with threshold_error passing by 0.5 mV (L6, L7, L12).
     - high
     - The preamplifier holds the threshold ratio (6 against 51 in cmp_thr, 8 against 8 in cmp_zero), divides every latch term by its gain, and takes the static trim DAC into its loads.
     - ``signoff run`` after extraction: offset rows typ 1.55 / 2.01 / 1.97 mV and slow 2.07 / 2.51 / 2.61 mV (cmp_hi / cmp_mid / cmp_lo, 40 samples each, in the ``signoff run`` of the warm comparator bench (2026-12-22)); trim rows trim_step 1.33 (typ), 1.93 (slow), 1.29 (fast) and 1.23 mV (cold_low), trim_range 26.5, 31.7, 23.7 and 25.1 mV, in ``signoff run`` on the cells of this change, 2026-12-21; threshold_error 4.67 mV at typ, 9.16 at slow, 11.65 at fast (missed) and 9.62 at cold_low in the ``signoff run`` of the warm comparator bench (2026-12-22). The contributor study on the new cells is in Offset budget of the comparators.
   * - 11
     - A 1 mA preamplifier is a 41 to 56 ps pole inside the first-tap loop.
     - high
     - The sizing chooses R_P for a gain of 3.5 at slow and refuses tau_P over 25 ps at slow (scaled with the rate) or a gain under 3.4. At 2.5 mA the loads are 93 ohm at typ (103 ohm at slow).
     - The preamp step bench (benches/preamp.sp) on the extracted cells at every corner: tau_P of cmp_hi 20.9 ps at slow and 20.7 ps at cold_low, of cmp_mid 10.1 and 9.8 ps, against 25 ps (``signoff sim signoff/dfe_slice.toml preamp``, 2026-12-21, cells of 2 mA and 6 against 57 before the change to 2.5 mA: see P1; on the cells as built, the step bench that ``make check`` runs on signoff's extracted netlists gives tau_P of cmp_hi 19.7 ps at slow and 20.2 ps at cold_low with gains of 3.62 and 4.68, and of cmp_mid 9.8 and 9.6 ps with 3.41 and 4.27). ``make check`` fails when the sizing's gain or tau_P at slow or cold_low lies more than 1.5 times from the bench, and lists every corner on the miss list. The margin at the decision point in the pattern bench is not built yet (signoff/pending, kumcml:checks:decision_margin).
   * - 12
     - At 1 mA no preamplifier gain meets both the loop and the 2.5 mV offset target.
     - high
     - 2.5 mA with a gain of 3.5 at slow; the latch term uses a referral of 1.3 for the regenerative pair (the middle of the measured 1.1 to 1.5). The sizing predicts 2.38 mV for cmp_thr and 2.42 mV for cmp_zero at slow.
     - The 40-sample offset rows at typ and slow (typ 1.55 / 2.01 / 1.97 mV and slow 2.07 / 2.51 / 2.61 mV, cmp_hi / cmp_mid / cmp_lo, 40 samples each, in the ``signoff run`` of the warm comparator bench (2026-12-22)); a fresh draw at slow with seed 1001 (2.29 / 2.11 / 2.32 mV over 39 of 40 other samples, one left a trial of cmp_mid undecided; ``signoff sim signoff/dfe_slice.toml comparator --corner slow --seed 1001`` of the warm bench, 2026-12-22, a review run and not a CI gate); the contributor study at slow on the extracted cells (Offset budget of the comparators).
   * - 13
     - The CI budget was set before the benches were measured.
     - medium
     - The cost of one extracted comparator run and one trim run at typ is measured by phase before and after each change (Comparator bench cost), and the bench-cost change brought CI within 90 minutes on two cores (finding 8).
     - One extracted comparator run at typ took 94 s of CPU against 103 s for the comparators of 901ab53, and one trim run 374 s against 280 s, each deck run under ``/usr/bin/time`` with other simulations beside it (Comparator bench cost, Preamplified comparators). After the bench-cost change, 43.7 s and 197.5 s, two runs at a time each on a core of its own and nothing else running (Comparator bench cost, One transient a search); the clean-clone CI run of b6d51a9 on two cores took 53 min 14 s and 101.2 CPU-minutes (finding 8). Sampled comparator runs cost more than the corner run (B6). With the warm operating point (P9), 56.8 s against 42.1 s for the deck before, five runs at once each on a core of its own (Comparator bench cost, Warm operating point).

Independent review of the preamplifier sizing
---------------------------------------------

Before the cells were laid out, the requirements and the sizing of the change (6 against 57 at 2 mA, R_P 113 ohm, 40 fF of wiring a output, the predictions of ``size latch``) went to an independent review by a helper that had no part in the design, to break them at the worst corner. The helper ran its own decks on the schematic netlists with the kit's models, DC sweeps, AC runs and a clocked transient at slow, and checked the offset terms by hand calculation. Its findings, and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or outcome
     - Run
   * - V1
     - The static threshold of cmp_thr at slow is 77.55 mV on the schematic (+10.85 mV) and the clocked one 77.75 to 78.05 mV, against the 11 mV row; the spread over the corners is 20.24 mV, centred at 67.43 mV. nF VT ln N alone moves 16.8 mV from 0 to 85 C. The sizing measured its error against the command line's 67 mV rather than 66.7 mV.
     - high
     - P1's and P8's changes, 2.5 mA and 6 against 51, put the extracted clocked thresholds of cmp_hi at 74.8 mV (slow) and 55.5 mV (fast), read once the cells have warmed up (P9): threshold_error 9.16 mV at slow, met, and 11.65 mV at fast, missed. The sizing still takes the target from ``--threshold`` as given (+67m); the 0.3 mV is inside the centring that the Makefile sets from the bench.
     - The review's DC sweep and clocked transient on the schematic at slow; the comparator bench after extraction (P1).
   * - V2
     - The large side of cmp_thr loads the summing node with 485 fF and 12.4 mS at 6 GHz at cold_low (431 fF and 10.8 mS at slow). A node deck with two cmp_thr, a cmp_zero and 100 fF a side gave 4.68 GHz with the 42.4 ohm that the sizing implied at cold_low, and needs about 33.5 ohm for 6 GHz, some 99 mW for the slice at fast against the 80 mW row. The sizing dropped the Miller conductance and counted no trim current in the slice.
     - high
     - Not fixed: it belongs to the summer issue, which chooses R_S and the node budget. ``size latch`` prints the large side's capacitance at 6 GHz, the R_S it implies and the slice power it costs (97 mW at fast for the cells as built), so the conflict is visible. A cascode on the preamplifier's large side (headroom to be checked), a Cbc neutralisation of the large side, or a lower gain with a faster latch are the candidates.
     - The review's AC run of the schematic and its node deck at cold_low; the summing_f3db row and the power row stay in signoff/pending.
   * - V3
     - tau_P at slow is 23.4 ps on the schematic with 40 fF a output, against 19.9 ps predicted, and the large side's own pole R_P C_large is 29.4 ps, which the differential figure hides.
     - medium
     - The large side's slow pole is what left the hysteresis of P1; the change to 2.5 mA cut R_P by a fifth. The sizing's wiring now grows with the collectors on each output, fitted to the extracted layouts, and the step bench measures tau_P on the extracted cells.
     - The preamp step bench after extraction (finding 11).
   * - V4
     - The master's kickback at track entry swings PP - PN by 16 to 20 mV in the unequal preamplifier outputs and leaves 2.2 to 3.1 mV at the sampling edge, moving the clocked threshold by 0.2 to 0.5 mV; it returns to the input through the large side's Cbc (0.28 mV left at sampling with a 34 ohm source).
     - medium
     - Not changed: the shift is inside the measured thresholds that the Makefile's centring uses. Balancing devices on PN would slow the small side's output and raise the hysteresis of P1.
     - The comparator bench after extraction; the node residue comes with the pattern bench (not built).
   * - V5
     - The trim moves the preamplifier's pair off balance, so its gain falls to 2.73 at slow at code ±31 (3.33 at ±16), and the latch term referred to the input rises from 1.60 to 2.06 mV at the large codes.
     - low
     - No row fails, since the offset rows are untrimmed. Recorded for the trimmed slice thresholds, which the pattern bench will sample with mismatch.
     - The review's DC sweeps at codes 0, ±16, ±30 and ±31.
   * - V6
     - Estimate only: the small side heats 1.67 K at balance with a thermal time constant of about 5 ns (25 symbols), so runs of one level in the data move the threshold by about -1 to +1.8 mV against the bisection's figure.
     - low
     - Not simulated yet. The pattern bench with long runs of one level will show it.
     - Not built yet (signoff/pending, pattern rows).

The review found no problem with the Vce of any device at fast and slow with inputs of ±150 mV at codes 0 and ±31 (1.098 V at most, against the 1.3 V rule), with the trim step and range in DC, with the off side of the sign pair, with the output common mode at code ±31 (62 mV lower at slow, no upset of the master), or with the offset arithmetic, whose terms its hand calculation reproduced within 3 %.

Findings of the bench-cost change
---------------------------------

The bench-cost change (finding 8) measured the comparator and trim benches by phase and moved their searches inside the transient. Building it found B1 to B6.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - Each ``resume`` of a stopped ngspice transient sets up every compact-model instance again, 0.6 to 1.1 s of CPU on these cells; the old comparator deck stopped 36 times and the old trim deck 326 times.
     - medium
     - The bisection runs in the circuit (benches/bisect.spice): the comparator bench's clocked transient runs without a stop, the trim bench's stops once a code, and its staircase runs in one transient.
     - Twenty resumes of 0.5 ps took 22.4 s, and ``perf record`` put 30 % of that run's samples in psp103's set-up (Comparator bench cost, One transient a search); the phase tables there.
   * - B2
     - Input changes of 5 ps inside the transient, without time points at their ends, stopped 8 of the 40 samples at slow at a 0.5 V change of the delay presets (time step too small in the preamplifier's pair); with time points at those presets only, one of the eight stopped at a 0.25 V change of a search.
     - high
     - Each input changes in 1 ps between time points that VBRK sets at each cycle's start, as a stop of the transient did before.
     - The clean-clone CI run of ee1af56 on two cores (SIGNOFF FAIL); none of the 88 runs of ``signoff run --only spec`` with the benches of 56be3cd stopped, nor of the CI runs of 56be3cd and b6d51a9 (finding 8).
   * - B3
     - A pulse source whose width is 0 sets its corners in its first period only, in this ngspice, so such a VBRK put no time points after the search's first cycle.
     - low
     - VBRK has a width of 198 ps and 1 ps edges, and the control sets its delay before the clocked transient.
     - A deck of a pulse source and one resistor, whose time points were listed with widths of 0 and of 50 ps (2026-12-21); not kept as a test.
   * - B4
     - The kit's PCell library writes some of its modules to TMPDIR as NAME_pre.py, imports and deletes them, so two klayout runs at once can delete each other's: in the clean-clone CI run of 56be3cd on two cores the dummy_removed fault's build failed with via_stack_code.py reported missing.
     - medium
     - ``emit gds`` runs klayout with a temporary folder of its own.
     - tests/test_layout.py (each run's TMPDIR its own and removed after it; two cells drawn at once). Six pairs of concurrent runs without the fix all passed, so the race was found by reading the library's source, not reproduced.
   * - B5
     - After the change cmp_mid's thresholds after a low and after a high decision lie 0.14 and 0.15 mV further apart on average over the 80 samples (its hysteresis 0.29 mV larger), and thr_mid_after_low_mv at slow reads 0.25 mV above the old deck, beyond the 0.2 mV that the bench-cost issue asked; every other threshold figure at typ and slow lies within one bisection step.
     - low
     - None: the thresholds that the rows take (the midpoints of both searches) stay within a step in every run, and the offset sigmas within 0.016 mV. Changes of 5 ps and of 10 ps, with and without time points, moved other figures by as much or more (Comparator bench cost, Settings tried and dropped).
     - ``signoff run signoff/dfe_slice.toml --only spec`` with the benches of 56be3cd against the clean-clone CI run of 9647f58, on the same cells (Comparator bench cost, Side by side).
   * - B6
     - The sampled comparator runs cost more than the corner run at the same number of time points: in the two-core CI run of b6d51a9 they took 35 to 107 s each (median 53 s), and the four slowest, run again two at a time on cores of their own, took 62 to 99 s of CPU (typ samples 6, 19, 8 and 9), against 43.7 s for the typ corner and the 60 s that the bench-cost issue asked of a run; typ sample 6 took 2335 time points against 2329 for the corner.
     - low
     - None yet. ``rusage all`` after typ sample 6 puts the difference in the clocked transient's operating point: 18.5 s of its 56.7 s of analysis, against 2.2 s of 43.1 s at the typ corner, with the same iterations (8316 against 8270) and time points in the transient itself; the operating point with mismatch needs longer gmin stepping. Skipping it (``uic``) moved thresholds by up to 0.69 mV. Since P9 the clocked transient starts from the warm operating point, a transient of its own without gmin stepping; in the clean-clone CI run of ce9eac9 on two cores the 84 comparator runs took 47 to 76 s each (finding 8). The whole CI stays within its two-core budget (finding 8).
     - The two-core CI run of b6d51a9, the runs again of its four slowest samples, and ``rusage all`` of typ sample 6 and of the typ corner (2026-12-21).

Findings while building the summing node
----------------------------------------

Building the summer, the XOR, the tap unit, ``size dfe`` and the ac and tap benches found S1 to S6.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The first node model read 7.57 GHz at typ for R_S = 44.7 ohm where the ac bench read 5.74 GHz on the schematic cells and 4.73 GHz on the extracted ones (3.86 GHz at cold_low, under the 5 GHz row at three corners). It counted each comparator side's Cbe at half where the pair's common emitter leaves a balanced side all of its node's swing and an idle side twice it, counted the summer's Cbc once where its base moves opposite to its collector, and had no term for the cells' own wiring.
     - high
     - The model counts Cbe times 2 (1 - s) and the summer's Cbc twice, which leaves 77 fF a side unexplained on the schematic at typ, and a fitted 205 fF a side (191 to 212 fF at the four corners on the extracted cells at 44.7 ohm) stands for that and the cells' wiring. R_S fell to 28.2 ohm at typ, the summer to 12.8 mA and 14 instances a side, the tap LSB rose to 39.4 uA.
     - The ac bench on the extracted cells of the 44.7 ohm sizing (``signoff sim signoff/dfe_slice.toml ac``, four corners, 2026-12-21) gave the fit; on the cells of this change the same bench reads 7.55, 6.58, 8.96 and 6.14 GHz against the sizing's 7.28, 6.24, 8.86 and 6.01 GHz. ``make check`` lists the sizing's f-3dB beside the bench at every corner. That agreement (within 5 %) is not independent of the bench, since the fitted term came from it; the hand checks in tests/test_dfe_sizing.py hold the model's equations, not its fit.
   * - S2
     - At R_S = 28.2 ohm the sized slice draws 38.3 mA, 95.8 mW at typ and 100.6 mW at fast, over the 80 mW row, of which the summer takes 12.8 mA and the taps 1.8 mA.
     - high
     - None yet. The power row stays open with the slice; the candidates of V2 (a cascode or neutralisation of the preamplifier's large side, which carries most of the node's load) stand, and a node sized for the 5 GHz row rather than 6 GHz would save about a sixth of the summer's current.
     - The slice power in ``size dfe`` at every corner; the power row in signoff/pending.
   * - S3
     - The operating point of the cells at full supply fails in ngspice: plain Newton, gmin stepping, source stepping and the transient operating point failed or converged at random over corners and node levels (NaN in the npn13G2 self-heating, singular matrices at shorted dummies), and where it converged the slave latches sat metastable.
     - medium
     - The tap bench ramps the supply within a DC sweep and walks every point from the one before; the ac bench powers up in a transient, holds each slave's decision with a push that is off once the decision is held (under 1 nA), and measures the node's response to a 1 mV input step, transformed to magnitude against frequency. On the schematic at typ it agreed with ngspice's AC analysis within 1 % at the three points where that converged.
     - The ac and tap benches at every corner; tests/test_ac_bench.py and tests/test_tap_bench.py.
   * - S4
     - Every tap shift reads above the DAC's equation by the same share: 5.2 % at typ and 7.8 % at fast with the 3.98 um unit of the first sizing, 2.4 % and 4.2 % with the 6.31 um unit now. A narrow single-finger unit carries more current than the width ratio to the two 8 um fingers of the reference predicts (1.5 to 3.9 % for 3.98 um, measured on one unit), and the unit drains sit 0.2 to 0.6 V above VBN.
     - low
     - None: the tap code is set for the ISI in any case, and the tap_weight row keeps 5.8 points of margin at fast.
     - The tap bench on the extracted cells of both sizings (``signoff sim signoff/dfe_slice.toml tap``, four corners, 2026-12-21): 2.36, 0.32, 4.23 and 1.24 % now (typ, slow, fast, cold_low).
   * - S5
     - Wires are drawn at signal width (0.28 to 0.5 um) whatever they carry, up to the summer's 12.8 mA tail and 6.4 mA a load side, and signoff extracts no wire resistance ("c"), so neither the current density nor the drop along those wires is checked.
     - medium
     - None yet; the floorplan draws every net at one width. It is no row, cell, view or fault, so it stands here and in the closing note rather than in signoff/pending.
     - None.
   * - S6
     - A sizing that refused a design whose trim range fell short of its threshold error and offsets made the ratio_one fault's build fail, which signoff counts as no catch.
     - low
     - ``size dfe`` notes a shortfall and writes the cells, so that the comparator bench judges the threshold.
     - The ratio_one fault in ``signoff run``, which signoff counts as catching nothing while threshold_error fails at fast without it (signoff/pending), though the fault's run reads 66.57 to 66.70 mV at all four corners; tests/test_fault_ratio_one.py (the patch on a copy moves the sizing's threshold error past 55 mV at every corner); tests/test_dfe_sizing.py.

Findings while building the preamplified comparators
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With 6 against 57 at 2 mA, R_P 113 ohm, the extracted cmp_hi kept 7.25 mV of hysteresis at slow (5.75 at cold_low, 0.5 at fast) and threshold_error was 13.9 mV at slow. The large side's output PP carries 52 to 57 collectors and 66 fF of wiring, about 260 fF, and settles with about 33 ps; after a preset that switches the preamplifier fully, the residue at the sampling edge 110 ps later depends on the previous decision. A schematic deck of the preamplifier alone with 70 fF of wiring gave 4.3 mV of this hysteresis at slow, 1.96 mV at 2.5 mA and 0.97 mV at 3 mA; the rest comes from the latch (cmp_mid, whose preamplifier is fast, kept 2.6 mV at slow).
     - high
     - The preamplifier runs at 2.5 mA with R_P for the same gain (93 ohm at typ), so its poles are a fifth shorter, and cmp_thr took 6 against 52, which centred the measured thresholds. Extracted, and read before the bench warmed up (P9): hysteresis 1.5 mV at slow, threshold_error 9.91 mV (slow), 9.93 (fast), 8.38 (cold_low) and 3.22 (typ); the later changes of the trim DAC moved cmp_lo (P8), and cmp_thr now takes 6 against 51 (its warm figures are in the attempts below). The cost is 0.5 mA a comparator.
     - ``signoff sim signoff/dfe_slice.toml comparator --samples 0`` on the extracted cells of each variant (2026-12-21); see Attempts on the threshold row with the preamplifier.
   * - P2
     - The trim bench's servo check allowed 0.2 mV between the master's outputs, which through the preamplifier's gain is 2.7 times stricter at the input than before; at slow and cold_low codes with many bits turning over failed it (0.21 to 0.72 mV), and -16 to -15, which turns over every bit, was held only 1 ns.
     - medium
     - The check allows 0.5 mV, about 0.09 mV at the input as before, and -16 to -15 is held 2 ns like +15 to +16.
     - tests/test_trim_bench.py holds the check just past 0.5 mV in both directions; the trim bench at every corner.
   * - P3
     - The planner drew a Metal2 stub whose pin lay at its track's height with 0.102 um², under M2.d's 0.144 um², in the trim array of cmp_zero.
     - medium
     - A stub shorter than Metal2's least area is lengthened about its middle.
     - signoff's drc of both cells.
   * - P4
     - The clock-to-output prediction missed the bench by 1.7 to 2.5 times, because it timed only the slave's own output. At the CKP edge the slave is in track and follows the master as it regenerates, so the master's output time constant belongs in the delay too (design review L13).
     - medium
     - The prediction adds ln 2 R_M C_M of the master's outputs (its own pairs, the slave's sense pair and the neutralising junctions) and the transit time of the master's regenerative pair, with the wiring of both latches' outputs fitted to the extracted layouts. It lies within 10 % of the extracted bench at every corner (19.8 against 20.9 ps for cmp_thr at typ, 37.8 against 41.2 ps for cmp_zero at slow, in the ``signoff run`` of the warm comparator bench, 2026-12-22).
     - The comparator bench's delay_*_ps after extraction beside the sizing on the miss list of ``make check``; tests/test_delay_second_simulation.py holds the bench's typ schematic delay (14.52 ps) to a plain transient timed by .meas (14.53 ps).
   * - P5
     - At code 0 no bit of the trim DAC conducts, so the sign pair's common emitter TRK floated. With the sign pair's bases lowered (P6) it drifted down during the benches' 1 ns supply ramp, and the sign pair saw 1.51 to 1.60 V in the comparator bench and up to 1.58 V in the trim bench, against the 1.5 V row; the threshold at code 0 also depended on the last code's history.
     - high
     - MTK keeps a sixteenth of a unit in the conducting side at every code, and the base levels carry three units, so that their resistors follow the ramp (with one unit the conducting base lagged VDD by 0.7 V at the end of the ramp). Every code then carries a sixteenth of a unit of its sign, and the step from 0 to -1 is 1.125 units.
     - soa_comparator and soa_trim (1.36 V at most in the comparator bench, at cold_low on the first clock edge after the operating point's held clock, in the ``signoff run`` of the warm comparator bench (2026-12-22); 1.38 V in the trim bench, cold_low, ``signoff run`` of 2026-12-21); ``signoff sim`` of both benches on the variants (2026-12-21).
   * - P6
     - With the sign pair's bases on VDD, the conducting side's base-collector junction was forward biased by up to 0.3 V whenever its preamplifier output swung low, and the clocked trim step from 0 to -1 of cmp_hi at fast was 2.10 mV against 0.85 mV in DC.
     - high
     - A common rppd RSC puts both bases 0.35 V below VDD. The clocked step at fast fell to 1.02 mV (short trim bench, codes 0 and ±1, extracted).
     - The trim bench in ``signoff run`` (step_clocked_*).
   * - P7
     - The clocked trim moves the threshold 5 to 8 % further than the DC walk at slow, and code 0, searched first in a transient that starts from a new power-up, read 0.5 to 0.7 mV above the DC walk at typ and fast while the codes searched later did not (the instances' thermal time constant is about 5 ns). With a 1.3 mV end-step target the clocked step from 0 to -1 at slow was 1.98 mV.
     - medium
     - The trim bench warms up 14 ns before its first search, and the end-step target at slow is 1.2 mV, which leaves 0.8 mV of the 2 mV row for the clocked method.
     - The trim bench in ``signoff run`` (trim_step 1.33 (typ), 1.93 (slow), 1.29 (fast) and 1.23 mV (cold_low), trim_range 26.5, 31.7, 23.7 and 25.1 mV, in ``signoff run`` on the cells of this change, 2026-12-21).
   * - P8
     - The mirrored threshold comparators differ at slow: cmp_lo, which is cmp_thr with its inputs and outputs swapped, kept 2.25 to 2.5 mV of hysteresis where cmp_hi kept 1.4 to 1.6 mV, and with 6 against 52 its threshold after a high decision, -77.76 mV, missed the row by 0.06 mV. Without mismatch the two see the same inputs in the cell's own frame, two cycles apart in the bench's interleaved search; the cause was not found.
     - medium
     - cmp_thr takes 6 against 51, which balanced the worst errors at slow and fast as the bench read them before it warmed up. Read warm (P9), threshold_error is 9.16 mV at slow and 11.65 mV at fast, the latter cmp_lo's after a high decision, in the ``signoff run`` of the warm comparator bench (2026-12-22).
     - The comparator bench after extraction (threshold_error); see Attempts on the threshold row with the preamplifier.
   * - P9
     - Thresholds were read 2 to 8 ns after power-up, before the sense pairs' self-heating settled: cmp_hi about 1 mV high at fast.
     - high
     - A 60 ns warm operating point precedes the search; threshold_error misses at fast.
     - ``signoff run``, 2026-12-22.

Attempts on the threshold row with the preamplifier
---------------------------------------------------

Each attempt is the extracted comparator bench without mismatch (``signoff sim signoff/dfe_slice.toml comparator --samples 0``). Every row but the last was read on 2026-12-21 by the bench before P9, 2 to 8 ns after a power-up; the last row is read warm, the ``signoff run`` of the warm comparator bench (2026-12-22). cmp_hi's thresholds after a low and after a high decision are in mV.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Change
     - Figures
     - Result
   * - 2 mA, 6 against 57, R_P 113 ohm, master 1 mA with 120 mV
     - slow 80.61 / 73.36 (hysteresis 7.25), fast 58.12 / 57.62, cold_low 62.31 / 56.56, typ 65.10 / 62.85; threshold_error 13.91 (slow)
     - missed at slow
   * - 2.5 mA, 6 against 55, R_P 93 ohm
     - slow 78.46 / 76.58 (1.88), fast 58.15 / 58.53, cold_low 61.35 / 59.48, typ 65.39 / 64.76; threshold_error 11.76 (slow)
     - missed at slow by centring
   * - 3 mA, master 80 mV swing, master 2 mA (each alone, on 6 against 57 at 2 mA except the first)
     - each run at slow stopped when a latch did not hold the first preset (held 0.06 to 0.09 V against 0.1 V)
     - not pursued
   * - 2.5 mA, 6 against 52, R_P 93 ohm, the trim DAC's sign pair with its bases on VDD
     - slow 76.61 / 75.11 (1.5), fast 56.77 / 57.14, cold_low 59.95 / 58.32, typ 63.73 / 63.48; threshold_error 9.91 (slow), 9.93 (fast)
     - met, 1.07 mV to spare; the trim bench then missed trim_step (P6, P7)
   * - The same with the sign pair's bases 0.35 V under VDD and its standing current (P5, P6)
     - cmp_hi slow 76.63 / 75.26 (1.38), fast 56.59 / 57.34; cmp_lo slow -75.26 / -77.76 (2.5); threshold_error 11.06 (slow, cmp_lo), 10.11 (fast), 8.32 (cold_low), 3.17 (typ)
     - missed at slow by 0.06 mV (P8)
   * - As built: 6 against 51, read warm
     - cmp_hi slow 75.86 / 73.73 (2.13), fast 55.17 / 55.80, cold_low 58.95 / 57.20, typ 62.28 / 62.16; cmp_lo slow -73.73 / -75.86 (2.13), fast -55.80 / -55.05; threshold_error 9.16 (slow), 11.65 (fast, cmp_lo), 9.62 (cold_low), 4.67 (typ)
     - missed at fast by 0.65 mV (P9)

Findings while building the latch comparators
---------------------------------------------

These came from the comparator bench on the first built latches, without a preamplifier, and are not in the design review.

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
     - The bench ramps every source from zero, keeps one transient for the whole search, and takes the trials after a low and after a high decision in turn. Since the bench-cost change the bisection runs in the circuit and the transient is not stopped (Comparator bench cost, One transient a search); before it, each trial was set at a stop of the transient (stop, alter, resume).
     - The comparator bench at every corner and sample in ``signoff run``.
   * - L4
     - After extraction the wiring on the master outputs raises the hysteresis of cmp_thr at slow to 5.7 mV, and the threshold spread over the corners (VT ln N rises 31 % from 0 to 85 C) leaves no room for it: threshold_error is 11.7 mV at fast and cold_low against the 11 mV row.
     - high
     - The master's track settling decides the hysteresis, so the master tail is now twice the slave's (2 mA, 60 ohm for the same 120 mV), the balancing devices no longer load the common emitter (L5), and the sense pair is 4 against 38. The extracted hysteresis of cmp_thr at slow fell to 2.7 mV and threshold_error is met at every corner (10.69 mV worst, at slow). The extracted wiring still triples the schematic hysteresis at slow.
     - The comparator bench after extraction in ``signoff run`` (threshold_error and hyst_hi_mv).
   * - L5
     - The balancing devices of cmp_thr had base and emitter on the sense pair's common emitter, so their Cbc coupled its step at every track entry into one master output only. It added 4 to 6 mV to the clocked threshold, most at slow, and widened the corner spread: schematic 3 against 24 at slow and fast read 76.8 and 56.4 mV, against 70.7 and 52.3 mV with base and emitter on VDD (spread 20.5 against 18.3 mV).
     - high
     - Base and emitter of every balancing device on VDD. The clocked factor of the sizing fell from 1.058 to about 1.
     - The comparator bench at slow and fast on the schematic (both variants) and after extraction in ``signoff run``; tests/test_sizing.py holds the balancing devices' pins.
   * - L6
     - The regenerative pair's offset reaches the input almost undivided, where the equations divided it by the track gain (about 1.9). With mismatch on the regenerative pair alone, 12 fixed seeds at slow on the schematic cells of cdf513a gave 3.17, 3.01 and 3.84 mV (cmp_hi, cmp_mid, cmp_lo) against 1.38 mV predicted, that is 1.0 to 1.3 times the pair's own Vbe sigma (3.02 mV). The master's held difference decays while the clock pair hands the tail over, and the regenerative pair's offset current acts in that window. This was the term missing from cmp_zero's prediction.
     - high
     - The sizing refers the regenerative pair's sigma to the input with a factor of 1.1 in place of 1 / track gain. It now predicts 3.76 and 3.45 mV at slow for the cdf513a cells (80 extracted samples: 3.46 and 3.95 mV).
     - ``python3 -m kumcml.benches.contributors`` (Offset budget of the comparators); ``make check`` prints the offset predictions beside the sign-off figures.
   * - L7
     - More regenerative instances lower that term but raise the master's hysteresis at slow steeply. Schematic, 1 mA master, slow: 4 a side 1.05 mV, 6 a side 3.9 mV, 8 a side 8 to 10 mV, 12 a side 23 mV, 16 a side 40 mV. A 25 uA bleed on the regenerative pair's common emitter did not help (10.1 against 9.7 mV at 8 a side). A faster master does: 1.5 mA with 6 a side gave 0.94 mV and 2 mA with 8 a side 0.23 mV on the schematic, but 8 a side at 2 mA still gave 8.7 mV after extraction.
     - high
     - The master tail is twice the slave's. cmp_thr keeps 4 regenerative instances a side, where the threshold row is met; cmp_zero, whose hysteresis counts only half against its 0 mV target, has 8 a side and 12 against 12.
     - The comparator bench (hyst_hi_mv, hyst_mid_mv) at every corner after extraction in ``signoff run``.
   * - L8
     - The layout of cmp_zero runs the regenerative pair's common emitter ERM beside MP only (12.5 fF) and the slave's ERS beside OUTP only (11.2 fF), so the emitter's step at every clock edge couples into one side. cmp_zero shows a systematic offset of +2.0 to +2.7 mV at every corner after extraction, none on the schematic.
     - medium
     - Reduced: the planner now mirrors the vertical wires of each output pair (MP/MN, OUTP/OUTN) about the cell's middle, with a free track beside each. thr_mid_mv after extraction is +0.50 mV at typ, +0.67 at slow, +0.56 at fast and +0.38 at cold_low (``signoff sim signoff/dfe_slice.toml comparator --samples 0``, 2026-12-20, cells with the trim DAC). MN still carries about 4 fF more wiring than MP in both cells, from the balancing devices' rows.
     - The comparator bench after extraction (thr_mid_mv at every corner).
   * - L9
     - The first trim DAC put its sign switches, sg13_hv_nmos of 128 um, straight on MP and MN. Their drains added about 40 fF of wiring and junction to each master output, the master slowed, and after extraction the hysteresis of cmp_thr at slow rose from 2.7 to 5.0 mV and that of cmp_mid to 6.3 mV: threshold_error 13.74 mV at slow.
     - high
     - The sign is steered by an npn13G2 pair (QKP, QKN) whose collectors are the only DAC devices on MP and MN, with the sign switches moved to its bases. After extraction MP and MN carry 66 and 70 fF of wiring (109 and 110 fF with the nmos switches) and threshold_error is met: 10.11 mV at slow, 10.28 at fast, 7.24 at cold_low, 3.25 at typ.
     - ``signoff sim signoff/dfe_slice.toml comparator --samples 0`` on the extracted cells of each variant (2026-12-20); the comparator bench in ``signoff run``.
   * - L10
     - A trim current left on through the regenerative phase fights the state that opposes it. With the master's 120 mV swing, the state holds only while I_t R_M stays under the largest of I_M R_M tanh(v / 2 VT) - v, about 39 mV: some 0.65 mA at 27 C and 0.6 mA at 85 C, against the 0.9 mA full scale that the 20 mV range needs at 0 C.
     - high
     - The clock pair QTC (CKN) and QTD (CKP) passes the DAC current from the sign pair only while the master tracks; while it holds, QTD draws it from VDD through the diode QTV. A wide sg13_hv_pmos sign switch between cascodes and TRS was tried on the way and current-limited the DAC at the top codes (the DC steps fell to 0.2 mV at code 31).
     - The clocked bisection of the trim bench fails unless both decisions occur at every searched code, ±31 included.
   * - L11
     - ngspice's DC analysis of the three cells did not converge at typ, slow and cold_low (singular matrices at the dummy devices' inner nodes, then a time step too small in the sense pair), with a plain sweep, a servo sweep, a ramped servo and larger gmin alike.
     - medium
     - The trim bench takes the DC thresholds in a transient with the clock held in track: a servo integrates the master's output difference into each input while the code steps through all 63 values, 1 ns each and 2 ns for +15 to +16 (2 ns each until 2026-12-21). Every value is checked settled (the outputs within 0.2 mV).
     - The trim bench at every corner; tests/test_trim_bench.py holds the check of the settled servo.
   * - L12
     - The clocked trim differs from the DC trim. While the master holds, the sign pair's emitter node TRS is left without current, the active cascode charges it from its master output at the start of the regenerative phase, and QTC discharges it again at the next track entry. After extraction the first code of either sign moves the clocked threshold by 1.2 to 2.5 mV against 0.8 to 1.1 mV in DC, most for code -1, and code ±31 moves it by 0.6 to 0.7 of the DC shift: trim_step 2.37 mV at typ and 2.55 at slow, trim_range 18.04 at typ, 15.29 at fast and 18.42 at cold_low.
     - high
     - Not fixed. A cure keeps TRS at a steady voltage in both phases, for example by letting the idle side of the sign pair conduct half the current while the master holds, which needs base levels switched with the clock near VDD. See Attempts on the trim rows.
     - The trim bench in ``signoff run`` (step_clocked_*, range_clocked_*); signoff/pending, trim_step and trim_range.
   * - L13
     - The clock-to-output delay that ``size latch`` predicts, ln 2 R_L C_out plus 1 / (2 pi fT) of the slave's two pairs from the npn13G2 tables, is 8.0 ps for cmp_thr at typ without a fanout load; the comparator bench gives 13.4 ps on the schematic and 20.0 ps after extraction (cmp_zero, with 8 regenerative instances a side: 21.4 and 32.3 ps). The formula leaves out the clock pair's own switching on the 30 ps clock edge and the extracted wiring of OUTP and OUTN.
     - medium
     - None in the formula yet: it is not fitted to the bench. Every corner's delay of each comparator stands on the prediction miss list of ``make check``. The first-tap budget of the plan gives the slave 15 ps; after extraction it takes 16.5 to 25.7 ps for cmp_thr and 25.4 to 41.4 ps for cmp_zero over the corners.
     - The comparator bench's delay_*_ps (``signoff sim ... comparator``, extracted and schematic, 2026-12-21); tests/test_delay_second_simulation.py holds the bench's typ schematic figure to a plain transient timed by ngspice's .meas (13.41 against 13.39 ps).
   * - L14
     - The comparator bench's 84 runs and the trim bench's four made CI 57 min 47 s on eight cores (finding 8). Centring each search on a static threshold shortens it, but the comparator bench's searches now end about 3 ns sooner after power-up, with the instances' thermal time constant about 5 ns, and cmp_hi's thresholds at slow rose by 0.3 to 0.4 mV (threshold_error 10.51 mV against 10.11).
     - medium
     - The comparator bench then first ran a servo with the clock held in track (3 ns at a 50 ps step; the servo now runs in the warm operating point of P9) and searches ±16 mV in 8 steps about each comparator's static threshold (it searched ±120 mV in 12 steps about the target); three presets at the end time the clock-to-output delay. The trim bench drops cmp_lo (cmp_hi mirrored without mismatch), holds each code of its DC walk 1 ns (2 ns for +15 to +16) and bisects ±8 mV in 7 steps about brackets from its DC walk.
     - Typ, extracted, both decks at once on one machine, one thread each, with other runs beside them: 2 min 19 s against 3 min 12 s for the comparator bench (the new deck before its three delay cycles were added). ``signoff sim`` of both benches at the four corners (2026-12-21) and the clean-clone CI run of c71050e (finding 8), whose sampled comparator runs took 167 to 197 s each against 201 s before: less gain than the side-by-side run showed, as every trial of the narrower search lies near the threshold, where the regeneration is slow. The trim bench's clocked transient starts from an operating point that signoff notes as found only by ngspice's transient fallback (its servo nodes float while the servo is off, as the comparator bench's did before their 1 Gohm); this was so before the change as well and is not mended yet.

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
     - The trim bench bisects at 0, ±1, ±16, ±30 and ±31 and takes step_mv from the clocked pairs 0/±1 and ±30/±31 as well as from the DC walk over every code. Until 2026-12-21 it also bisected at ±15 for the pair ±15/±16, which the DC walk covers; that pair was dropped to bring CI under 60 minutes (finding 8).
     - The trim bench in ``signoff run``; tests/test_trim_bench.py holds the largest step at code 31 and at -31, either direction of the curve.
   * - 2
     - No bench uses the second tap sign or the top tap bit, so a fault in either passes every row.
     - high
     - The tap bench (benches/tap.sp) shifts the node by each TAP bit alone and by code 31 of each tap unit, in both TAPSGN states and both decisions, 72 shifts against the DAC's equation (code times I_lsb times R_S measured in the same run, with the sign the XOR gives), and the project's row tap_weight holds the largest departure under 10 %. A TAP4 of 8 units reads 50 % off, a sign that works in one state only 200 %. The pattern bench will still run with 1 - 0.5 z^-1 and the other TAPSGN state.
     - tests/test_tap_bench.py (a TAP4 of half weight and a sign flipped in one state only each read far over 10 %, just past and just under the limit, the largest in either order); the tap bench on the extracted cells at every corner: 2.36, 0.32, 4.23 and 1.24 % (typ, slow, fast, cold_low), each a uniform excess of every shift (S4). The tap_halved fault fails tap_weight. The pattern runs are not built yet (signoff/pending, pattern rows).
   * - 3
     - The trim budget leaves nothing for the summer's offset, and no row samples it.
     - high
     - The summer's pair is 14 separate Nx = 1 instances a side in a common-centroid array, whose input offset sigma the sizing puts at 2.29 mV at typ and 2.64 mV at slow with the degeneration and load mismatch. ``size dfe`` prints the trim range that each comparator's threshold error and three sigmas of its own and the summer's offsets need (at most 19.9 mV, cmp_thr at fast) beside the range its trim DAC has (24.6 mV there), and adds a note for one that falls short; a shortfall does not stop the sizing, so that the ratio_one fault still builds and the threshold row judges it. Calibration from INP/INN and the sampled trimmed thresholds of the slice come with the pattern bench.
     - tests/test_dfe_sizing.py (the need as error plus three sigmas by hand, a shortfall just past the range refused, the summer pair's sigma by hand at slow). Not built yet: the slice's sampled thresholds (signoff/pending, pattern rows and the slice).
   * - 4
     - The threshold depends on the previous decision, and a bisection that always follows one decision reads the easier side.
     - medium
     - The comparator bench bisects each threshold after a low and after a high decision. The midpoint is printed as thr_hi_mv, thr_mid_mv and thr_lo_mv and feeds the sigma rows, and threshold_error_mv is the worst of the six values.
     - The comparator bench in ``signoff run``. Its use of the threshold that belongs to the previous decision for margin_ratio comes with the pattern bench (not built yet).

Review of a change to the threshold scheme
------------------------------------------

Before it was built, a temperature-flatter threshold went, with the requirements of the comparator rows, to an independent review by a helper that had no part in the design: an rppd resistor R_E in the emitters of the small sense side, so that (I_tail / 2) R_E carries part of the threshold and the area ratio the rest. An optimisation over the corners from the sizing equations had given 6 against 20 with about 55 ohm and a worst error of 8.3 mV, against 10.2 mV for the best pure ratio. The review simulated the proposal on the schematic with the project's clocked bench logic and the kit's models, and found the cases below. The change was not built; ``size latch --degeneration`` keeps it as an option, with the clocked weight that the review measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix or outcome
     - Run
   * - R1
     - The clocked factor of 1.058 does not apply to the I R_E part: it counts 0.67 to 0.73 of its static value, because the threshold is set while the tail current leaves the sense pair. With 55 ohm the clocked threshold was 48.8 mV at fast, an error of 17.9 mV.
     - high
     - The sizing weighs the I R_E part by 0.7 (DEGENERATION_CLOCKED) and the ratio part by the clocked factor.
     - Clocked bench on the schematic at the four corners; tests/test_sizing.py holds the two weights.
   * - R2
     - Re-centred (about 84 ohm), the clocked spread is 20.5 mV against 21.1 mV for the pure ratio on the same bench, and the worst points lie between the corners (bcs at 2.375 V and 0 C, -10.5 mV). The rppd's wcs corner comes with 85 C in the slow corner and bcs with 0 C in the fast one, so I R_E spreads in the same sense as VT.
     - high
     - The scheme was dropped. The spread was narrowed instead by taking the balancing devices off the common emitter (L5).
     - Clocked bench at the four corners and at four points between them.
   * - R3
     - At 55 ohm the area ratio is no longer the main term at cold_low (28.7 mV of ratio against 29.9 mV of I R_E), against the requirement.
     - high
     - Dropped with R2.
     - Hand calculation from the kit's model cards.
   * - R4
     - The degeneration lowers the track gain by about a third (simulated 2.02 to 1.42 at typ), which raises the regenerative pair's input-referred share; the model then gives 2.54 to 2.80 mV at slow.
     - medium
     - Dropped with R2; finding L6 later showed that the regenerative pair's share does not follow the track gain at all.
     - DC sweeps in track mode at typ and slow.
   * - R5
     - Raising the master swing to 180 mV to win back the gain raised the schematic hysteresis at slow from 1.05 to 5.6 mV.
     - medium
     - Not done; the master was made faster instead (L7).
     - Clocked bench at slow, cold_low and typ.
   * - R6
     - Extraction gives no wire resistance, and each ohm in the R_E path moves the threshold by about 0.35 mV clocked.
     - medium
     - Dropped with R2.
     - Sensitivity by hand.
   * - R7
     - With part of the threshold in I R_E, each 1 % of tail current moves it by 0.2 to 0.3 mV, and the reference's tolerance is not specified.
     - low
     - Dropped with R2. The area ratio alone depends on the tail current only through the r_e term.
     - 100-sample Monte Carlo of the bench's tail mirror at typ.
   * - R8
     - The best pure ratio quoted, 4 against 34, had more instances than the sizing's limit of 32, and the rppd head resistance of the hand model was 35 ohm um / w at each end, 70 in all.
     - low
     - The instance limit is now 42 (cmp_thr uses 4 against 38); the sizing's rppd model has both heads with their own temperature coefficient.
     - tests/test_sizing.py (rppd by hand at typ, slow and fast).

Attempts on the offset rows
---------------------------

These attempts were made on the comparators without a preamplifier, where the offset rows were not met. Each kept the threshold row in view; every figure is the sample sigma in mV of the clocked threshold, cmp_hi / cmp_mid / cmp_lo.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Figures
     - Run
   * - cdf513a: 3 against 24 and 6 against 6, 4 regenerative instances a side, 1 mA, balancing devices on the common emitter
     - typ 2.42 / 2.68 / 2.43; slow 3.06 / 3.49 / 2.95 (40 samples); slow over 80 samples 3.46 / 3.95 / 3.42
     - ``signoff run`` and ``signoff sim ... comparator --corner slow --samples 80`` on the extracted cells
   * - 8 regenerative instances a side, 4 against 38 and 10 against 10, 1 mA, balancing devices on VDD
     - not sampled: the schematic hysteresis of cmp_thr at slow was 9.7 mV, against 1.05 mV before
     - clocked bench, schematic, slow and fast
   * - 1.5 mA master, 6 regenerative instances a side, 4 against 38 and 10 against 10
     - slow 4.50 / 3.90 / 3.16 (16 samples)
     - scratch Monte Carlo of the schematic with the kit's mismatch sections, seeds 1 to 16
   * - 2 mA master, 8 regenerative instances a side, 4 against 38 and 10 against 10
     - slow 3.75 / 3.63 / 1.99 (16 samples); with mismatch on one group at a time, sense 2.00 / 1.46 / 2.12 and regenerative pair 1.43 / 2.67 / 2.31 (12 samples)
     - as above; after extraction cmp_thr's hysteresis at slow was 8.7 mV (threshold_error 14.6 mV), so it was not kept
   * - 2 mA master; cmp_thr 4 against 38 with 4 regenerative instances a side; cmp_zero 12 against 12 with 8 a side
     - typ 3.63 / 2.21 / 3.80; slow 4.76 / 2.99 / 4.93 (40 samples each); offset_sigma_mid met, by 0.006 mV at slow
     - ``signoff run signoff/dfe_slice.toml`` on the extracted cells
   * - As built: the same with the trim DAC at code 0 and the layout of the trim change
     - typ 3.95 / 2.27 / 3.47; slow 5.30 / 3.009 / 4.73 (40 samples each, CI run of 0b11cc1); with the searches about the servo's threshold (CI run of c71050e): typ 4.05 / 2.35 / 3.53, slow 5.26 / 3.13 / 4.63
     - clean-clone CI run of 0b11cc1 (2026-12-20)

Every attempt after the first carries the 4 against 38 sense pair, with 356 to 371 fF on its large side at cold_low, and 10 or 12 instances a side in cmp_zero, so the summing node and R_S are about those of the cells as built in Offset budget of the comparators (about 600 fF, R_S of 43 to 45 ohm for 6 GHz, some 3 mA more in the summer and taps). The degenerated pair of the review would have had less (113 fF against 168 fF at typ in its AC run).

The trade is between two effects of the master's speed. A faster master keeps less of the last decision (the hysteresis that the threshold row counts), but the regenerative pair's offset counts almost undivided (L6), and more regenerative instances slow the master again (L7). For cmp_thr the cells as built meet the threshold row at the cost of its offset rows; the trim range that both together ask for is threshold_error + 3 sigma: 22.1 mV for the cdf513a cells (11.69 + 3 x 3.46) and 25.5 mV for the cells as built (10.69 + 3 x 4.93), so by that measure the cells as built are worse for cmp_thr. For cmp_zero the two are about equal (4.6 + 3 x 2.99 = 13.6 mV against 1.9 + 3 x 3.95 = 13.8 mV), because its lower sigma comes with the systematic offset of L8. A master that tracks and regenerates with separate currents, or a reset of the master outputs at the start of track, would lift the trade; neither is built.

Attempts on the trim rows
-------------------------

Each attempt below is the clocked trim DAC of the comparators without a preamplifier, changed as stated; the figures are from the trim bench. The static DAC in the preamplifier's loads replaced it (finding 10).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Figures
     - Run
   * - Sign switches of sg13_hv_nmos, 128 um, from MP and MN to TRS, and the clock pair below them
     - not run through the trim bench: the switches' load on MP and MN broke threshold_error (13.74 mV at slow, finding L9)
     - ``signoff sim ... comparator --samples 0`` on the extracted cells
   * - Cascodes QKP and QKN (bases on VDD) with sign switches of sg13_hv_pmos, 64 um, between their emitters and TRS
     - DC walk at typ: steps of 0.2 mV at the top codes of either sign, where the pmos no longer carries the full scale
     - ``signoff sim ... trim --schematic --corner typ``
   * - As built: the npn13G2 sign pair QKP/QKN with its bases set by RSP, RSN and a unit's current
     - DC walk: step 0.99 to 1.34 mV, range 25.6 to 35.8 mV (met at every corner). Clocked: step 2.37 (typ), 2.55 (slow), 1.97 (fast), 1.99 (cold_low), always between codes 0 and -1; range 18.04, 22.59, 15.29, 18.42. soa_trim 1.28 V at most.
     - ``signoff sim signoff/dfe_slice.toml trim`` on the extracted cells (2026-12-20)

Between the corners
-------------------

The comparators without a preamplifier were also run at four points between the specification's corners, on the extracted netlists, with ``signoff sim signoff/dfe_slice.toml comparator --corner C --at X --samples 0`` (2026-12-20). Each holds threshold_error and the Vce row; the slow process at the high supply and the fast process at the low supply come within 0.2 to 0.25 mV of the row, as the slow and fast corners do.

.. list-table::
   :header-rows: 1

   * - Point
     - cmp_hi after low / after high (mV)
     - thr_mid_mv
     - threshold_error_mv
     - vce_max_v
   * - ss, wcs, 2.625 V, 85 C
     - 77.51 / 74.93
     - 2.64
     - 10.81
     - 1.111
   * - ss, wcs, 2.375 V, 50 C
     - 69.89 / 68.14
     - 2.43
     - 3.25
     - 1.096
   * - ff, bcs, 2.375 V, 0 C
     - 56.42 / 55.95
     - 2.90
     - 10.75
     - 1.094
   * - tt, typ, 2.5 V, 85 C
     - 75.28 / 74.23
     - 3.19
     - 8.58
     - 1.105
