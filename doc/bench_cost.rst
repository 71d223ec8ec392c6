Comparator bench cost
=====================

The comparator bench runs 84 times in a sign-off (four corners, and 40 mismatch samples at typ and at slow), so its cost sets most of CI's time. Each section below records one change of the benches and what it cost, oldest first; the comparator bench as it stands is described in Warm operating point. The first change warmed the bench up for 5 clock cycles (the 1 ns supply ramp) instead of 10, took a maximum time step of 5 ps instead of 2 ps, and drew the two clock phases as behavioural sources with the same trapezoid, which set no breakpoints. The bisection itself is unchanged: a preset cycle before every trial, 10 steps, 30 mV either side of each target. Each preset and trial line of the log now carries its cycle number and the trial its previous decision, and a last line marks a complete log, so the post-processing can refuse a cut or reordered log.

Two other cuts were tried and dropped:

- Chaining trials on the previous trial's decision instead of a preset saved 17 of 40 cycles, but a trial near the threshold decides weakly (2 to 120 mV at the read-out against 260 to 290 mV after a preset), and the threshold after a weak decision is not the one after a full one: thr_hi_after_high_mv moved by 0.88 mV.
- The KLU solver gave the same figures at about 10 % less CPU, but with a 2 mA master tail the operating point at t = 0 failed at fast and cold_low, where the default solver converges.

Comparison at typ
-----------------

Both decks ran at the same time on the same machine, one thread each, on the extracted cmp_thr and cmp_zero of the cells at cdf513a (the deck that signoff generated at typ, with the bench body replaced; old deck from cdf513a, new deck as committed). The figures of the old deck equal those of signoff's own run of it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old deck
     - New deck
     - New - old
   * - thr_hi_mv
     - 61.9246
     - 61.9539
     - +0.0293
   * - thr_hi_after_low_mv / after_high
     - 62.9793 / 60.8699
     - 62.9793 / 60.9285
     - 0 / +0.0586
   * - hyst_hi_mv
     - 2.1094
     - 2.0508
     - -0.0586
   * - thr_mid_mv
     - -0.7617
     - -0.7324
     - +0.0293
   * - thr_mid_after_low_mv / after_high
     - -0.4980 / -1.0254
     - -0.4980 / -0.9668
     - 0 / +0.0586
   * - hyst_mid_mv
     - 0.5273
     - 0.4688
     - -0.0586
   * - thr_lo_mv
     - -61.9246
     - -61.9539
     - -0.0293
   * - thr_lo_after_low_mv / after_high
     - -60.8699 / -62.9793
     - -60.9285 / -62.9793
     - -0.0586 / 0
   * - threshold_error_mv
     - 5.8301
     - 5.7715
     - -0.0586
   * - vce_max_v
     - 1.0881
     - 1.0847
     - -0.0034 V
   * - CPU (user)
     - 83.8 s
     - 38.6 s
     - ratio 0.46

Every threshold figure stays within 0.06 mV, one bisection step (60 mV / 1024), of the old deck's. The largest Vce reads 3.4 mV low, because the peak at the clock's falling edge is sampled more coarsely; the row's limit is 1.5 V. A run of the new deck with a 4 ps step on the same cells, run beside another old run, took 37.1 s against 70.7 s (0.52), and the transient took 2,534 time points against 5,879.

At the slow and fast corners the new deck with a 4 ps step moved no threshold figure by more than 0.12 mV (two bisection steps) from the old one on the same cells, and read the largest Vce 2.7 mV (slow) and 5.5 mV (fast) low. These runs were not repeated with the 5 ps step.

Searches about the static threshold (2026-12-21)
-------------------------------------------------

With the trim DAC in the cells, the comparator bench's 84 runs (then ±120 mV in 12 steps about each target, 55 cycles) and the trim bench's four runs made the clean-clone CI run of 0b11cc1 57 min 47 s on eight cores. The bench now first runs a servo with the clock held in track, 3 ns at a 50 ps largest step, that finds each comparator's static threshold, and then searches ±16 mV in 8 steps (0.125 mV) about it: 7 warm-up cycles, 32 of search and 3 presets at the end that time the clock-to-output delay, 42 in all. A threshold outside its bracket still fails the run (the search never toggles), and under the ratio_one fault the servo finds the faulted threshold, so the bracket follows it. Each servo integrator's node has 1 Gohm to ground: without it the clocked transient's operating point failed at slow.

Run with ngspice outside signoff, on the extracted cells of 0b11cc1 at typ, both decks at once on one machine, one thread each, with other runs beside them: the old deck took 3 min 12 s and the new one, before its three delay cycles, 2 min 19 s (0.72). In the clean-clone CI run of c71050e, eight runs at a time, each sampled run took 167 to 197 s against 201 s in that of 0b11cc1: the clocked transient is 8.5 ns against 11.1 ns, but every trial of the narrower search lies near the threshold, where the regeneration is slow and the time steps short.

``signoff sim signoff/dfe_slice.toml comparator --samples 0`` of the new deck at the four corners, after extraction, against the clean-clone CI run of 0b11cc1 (old deck, same cells):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ old / new
     - slow old / new
     - fast old / new
     - cold_low old / new
   * - thr_hi_mv
     - 63.68 / 63.67
     - 76.34 / 76.72
     - 56.94 / 56.90
     - 59.46 / 59.71
   * - thr_mid_mv
     - 0.50 / 0.59
     - 0.67 / 0.68
     - 0.56 / 0.71
     - 0.38 / 0.40
   * - threshold_error_mv
     - 3.25 / 3.28
     - 10.11 / 10.51
     - 10.28 / 10.24
     - 7.24 / 6.99
   * - vce_max_v
     - 1.150 / 1.150
     - 1.120 / 1.176
     - 1.159 / 1.159
     - 1.205 / 1.205

Most figures move by one or two steps of the new search. At slow cmp_hi's thresholds rose by 0.3 to 0.4 mV: the new searches end about 3 ns sooner after power-up, and the instances' thermal time constant is about 5 ns, so the self-heating of the last trials differs (design review, finding L14).

Preamplified comparators (2026-12-21)
-------------------------------------

The preamplified cells hold about as many devices as before (207 and 175 in cmp_thr and cmp_zero, dummies included, against 205 and 173 at 901ab53): the preamplifier's pair and loads take the place of the master's balancing devices and the trim DAC's clock devices. The comparator bench now settles 5 cycles after its supply ramp instead of 2, and the trim bench warms up for 14 ns before its first clocked search instead of 1.4 ns. The CPU time of one extracted run at typ, each deck run with ngspice outside signoff on one thread, on this machine, with other simulations beside it:

.. list-table::
   :header-rows: 1

   * - Run
     - Comparators without a preamplifier (901ab53)
     - Preamplified comparators
   * - comparator bench, typ
     - 103 s
     - 94 s
   * - trim bench, typ
     - 280 s
     - 374 s

The comparator runs of the clean-clone CI run of c71050e took 146 to 258 s each with eight runs at a time, so the figures above, taken with fewer runs beside them, are not comparable with CI's wall times. Each deck is the one that signoff generated at typ, run again under ``/usr/bin/time`` on 2026-12-21: the old decks from a build of 901ab53 (``signoff sim`` of each bench), the new ones from the ``signoff run`` of this change. The comparator run stays under the old one, as the issue asked. The trim run is a third longer: its DC walk holds two codes 2 ns instead of one, and its clocked transient warms up for 63 more cycles (design review, P2 and P7). In that ``signoff run`` on eight cores the spec step took 1314 s for the 84 comparator runs and the four trim runs, about 22 minutes. Bringing the benches within the two-core budget is the bench-cost issue that follows this one.


One transient a search (2026-12-21)
-----------------------------------

Where the time went
~~~~~~~~~~~~~~~~~~~

Each deck below is the one that signoff generates at typ (its header), on the extracted cells of this change (the ``cells.spice`` of ``signoff sim signoff/dfe_slice.toml comparator --corner typ --samples 0``), run with ngspice outside signoff, one thread each, two runs at a time, each held to a core of its own with ``taskset``, nothing else running. A ``shell`` line in the deck printed ngspice's CPU time (from ``/proc``) at the end of each phase; the totals are ``/usr/bin/time``'s user seconds. The old decks are those of 7b331ee; the new ones those of 56be3cd.

.. list-table:: Comparator bench at typ, CPU seconds by phase
   :header-rows: 1

   * - Phase
     - Old deck, default solver
     - New deck, KLU (as committed)
     - New deck, default solver
   * - reading the deck and setting it up
     - 1.2
     - 1.2
     - 1.8
   * - servo transient (operating point, 3 ns at 50 ps)
     - 3.1
     - 1.4
     - 4.1
   * - clocked transient: operating point and 10 warm-up cycles
     - 10.6
     - 41.1 (the whole clocked transient without a stop: warm-up, 32 search cycles, 3 delay presets)
     - 51.0 (the same)
   * - 32 search cycles, a stop and resume each
     - 53.0
     -
     -
   * - 3 delay presets, a stop and resume each
     - 5.3
     -
     -
   * - reading the cycles' ends and the Vce
     - 0.0
     - 0.1
     - 0.1
   * - total
     - 73.1
     - 43.7
     - 56.9

.. list-table:: Trim bench at typ, CPU seconds by phase
   :header-rows: 1

   * - Phase
     - Old deck, default solver
     - New deck, KLU (as committed)
     - New deck, default solver
   * - reading the deck and setting it up
     - 1.0
     - 1.2
     - 0.8
   * - servo staircase (operating point, 68 ns at 50 ps, 64 codes)
     - 40.3 (a stop and resume a code)
     - 17.5 (one transient)
     - 21.0
   * - clocked transient: operating point and 70 warm-up cycles
     - 35.5
     - 30.1
     - 37.7
   * - 9 codes' searches, 29 cycles each
     - 219.8 (a stop and resume a cycle)
     - 149.0 (a stop and resume a code)
     - 212.9
   * - total
     - 296.2
     - 197.5
     - 272.0

The same decks vary with what else runs on the machine: in an earlier pair of batches, with ``signoff sim`` runs on other cores, the old trim deck took 401.4 s, the old comparator deck 69.4 s with the default solver and 71.0 s with KLU, and a first form of the new comparator deck (below) 32.4 s with KLU against 62.7 s with the default solver.

Most of the old decks' time went into their stops. Each ``resume`` of a stopped transient sets up every compact-model instance again: twenty resumes of 0.5 ps each after the comparator bench's warm-up took 22.4 s of CPU, about 1.1 s a resume (0.6 s in a quieter run on the cells of an earlier build of this session), and ``perf record`` of that run found 30 % of its samples in psp103's ``setup_model`` and ``setup_instance`` and 13 % more in ``pow``, which the set-up calls. In a ``perf record`` of the whole old comparator deck the two set-up functions hold 17 % of the samples; in one of the new deck's first form (ee1af56) psp103's ``eval`` leads (35 %) and neither set-up function is among the first eight. The old comparator deck stopped 36 times, the old trim deck 326 times (64 codes of the staircase, then a settling cycle and 28 search cycles at each of nine codes).

What changed
~~~~~~~~~~~~

- **The bisection runs in the circuit** (benches/bisect.spice, which both decks include). For each comparator and each previous decision, a behavioural subcircuit tracks the comparator's output difference onto a 1 pF node with a 5 ps time constant over the last 50 ps of each trial cycle and holds it from the cycle's end; from the start of that side's next preset, each held decision moves the trial down by span / 2^(k+1) after a high decision and up after a low one. Presets, the side in turn and the trial's steps follow a schedule in clock periods from the search's start. Every trial is still a clocked decision after a preset cycle: the same four cycles a step, the same spans, steps, codes and settling cycle. The control script reads each cycle's end after the transient, between the time points about it: a preset's held decision and a trial's value. Each trial's decision is read from its hold, so the decision logged is the one that moved the trial, and the post-processing's check that every trial is its bracket's midpoint within 2 uV holds the circuit's bisection to the log. A deck that finds no time points about a cycle's end prints a ``bench_fault`` line, which fails the run.
- **Each input changes in 1 ps at the start of a cycle**, and the pulse source VBRK puts a time point at the cycle's start and 1 ps either side of it, as each stop of the transient did before. The control sets VBRK from the search's first cycle (``alter @vbrk[pulse]``), so the servo transients have none. (A pulse whose width is 0 sets its corners in its first period only, in this ngspice.)
- **The comparator bench** runs its servo transient, sets each comparator's centre source, and then one clocked transient without a stop: 10 warm-up cycles, 32 search cycles and the 3 delay presets.
- **The trim bench** walks the 64 codes of its servo staircase in one transient (the code's state follows time, each change within 1 ps, and each code is read at its last time point, at most 50 ps before its end), and stops its clocked transient once a code: nine resumes in all.
- **KLU.** Both decks set ``.options klu``: it saves about a quarter of the new decks' time (23 % of the comparator run, 27 % of the trim run at typ), with the same figures to the printed digit on both decks at typ, and no operating point failed with it in 88 runs at the four corners and the 80 samples (the spec run below, and the CI runs of finding 8 in Design review findings). The earlier failure with a 2 mA master tail was on the cells of cdf513a.

Settings tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each on the new comparator deck; "within a step" means within one bisection step (0.125 mV) of the old deck's figure.

- **Input changes of 5 ps from each cycle's start, without time points** (ee1af56, 32.4 s at typ): the four corners within a step at typ and slow, but in the clean-clone CI run of ee1af56 on two cores 8 of the 40 samples at slow stopped at a 0.5 V change of the delay presets, time step too small in the preamplifier's pair (X193 of cmp_thr and others). With VBRK's time points at the delay presets only, one of the eight failed samples stopped at a 0.25 V change of a search; with a smooth (C1) 5 ps change and no time points, 3 of 9.
- **Changes of 10 ps from each cycle's start, without time points**: no run stopped in 84 runs and 8 more of the failed samples, but the hysteresis of cmp_hi and cmp_lo rose by 0.35 mV on average over the 84 runs and thr_lo_after_low_mv at slow by 0.375 mV, since the inputs still moved as the master began to track. Centred on the cycle's start, 10 ps changes moved thr_hi_after_high_mv by 0.25 mV at typ and slow.
- **Changes of 5 ps between time points**: none of the nine failed samples stopped; two thresholds at slow moved by 0.25 mV.
- **A 10 ps largest step**: the transient stopped at 3.03 ns, time step too small in one npn13G2 of cmp_hi, as on the old deck.
- **Skipping the operating points** (``tran ... uic``): 35.1 s against 32.4 s (the operating points cost little with KLU), and the thresholds moved by up to 0.69 mV: the reference node starts at 0 V instead of the operating point's 0.53 V, and the comparators' thermal history changes with it.
- **The old deck with each stop at the cycle's start** (``stop when time ge``, instead of the first time point after it): at slow thr_hi_after_high_mv and thr_lo_after_high_mv moved by 0.125 mV and threshold_error by -0.125 mV; at typ no threshold moved. The old deck's figures depend on where its stops fell to about a step.

Side by side
~~~~~~~~~~~~

The old deck's figures are those of the clean-clone CI run of 9647f58, whose cells are this change's; the new deck's are those of ``signoff run signoff/dfe_slice.toml --only spec`` with the benches of 56be3cd (2026-12-21, eight runs at a time), 88 runs, none of which stopped.

- **Comparator, four corners**: every threshold within a step except thr_mid_after_low_mv at slow, 0.25 mV higher (two steps); threshold_error within a step (the same at typ, slow and fast, 0.125 mV lower at cold_low); the largest Vce within 1.5 mV; the delays within 0.07 ps.
- **Comparator, 80 samples**: each comparator's threshold (thr_hi_mv, thr_mid_mv, thr_lo_mv, the midpoint of both searches) within a step in 80, 80 and 79 samples (the last 0.31 mV); cmp_mid's threshold after a low decision rose by 0.14 mV and after a high one fell by 0.15 mV on average (its hysteresis by 0.29 mV), so 45 and 47 of the 80 lie within 0.2 mV of the old deck's; cmp_hi's and cmp_lo's after-decision thresholds moved by 0.02 mV or less on average, within 0.2 mV in 77 to 79 of the 80. The offset rows, which take the midpoints: sigma 1.590 / 2.084 / 2.046 mV at typ and 2.158 / 2.579 / 2.670 mV at slow (cmp_hi / cmp_mid / cmp_lo) against 1.592 / 2.084 / 2.048 and 2.164 / 2.582 / 2.686 mV.
- **Trim, four corners**: the ranges within 0.13 mV; the DC steps within 0.03 mV; the clocked steps within 0.19 mV (step_clocked_mid_mv at typ, 1.138 against 1.325 mV, each end of the step within a step); trim_step 1.148 / 1.863 / 1.231 / 1.293 mV against 1.325 / 1.933 / 1.291 / 1.233 mV (typ / slow / fast / cold_low). At slow the DC walk's largest step of cmp_hi moved from code 31 (1.150 mV) to code 1 (1.155 mV), two steps that differ by 5 uV. The supply currents are 0.5 % higher at fast (4.766 against 4.744 mA), read at most 50 ps before the end of code +0 instead of at most 50 ps after it.

The sampled runs cost more than the corner runs: in the clean-clone CI run of b6d51a9 on two cores they took 35 to 107 s each (median 53 s, two at a time), and its four slowest samples, run again two at a time on cores of their own, took 62 to 99 s of CPU at the same number of time points as the typ corner; in typ sample 6 the clocked transient's operating point took 18.5 s against 2.2 s at the corner (design review, B6).

thr_mid_after_low_mv at slow and cmp_mid's after-decision thresholds in about half the samples therefore lie outside the 0.2 mV that the bench-cost issue asked of the threshold figures, by one step; every other threshold figure at typ and slow lies within it.

.. list-table:: Comparator bench at the four corners, old / new (new - old)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold_low
   * - thr_hi_mv
     - 63.09 / 63.09 (+0)
     - 75.31 / 75.31 (+0)
     - 56.42 / 56.42 (+0)
     - 58.79 / 58.79 (+0)
   * - thr_hi_after_low_mv
     - 63.21 / 63.21 (+0)
     - 76 / 76 (+0)
     - 56.05 / 56.05 (+0)
     - 59.47 / 59.47 (+0)
   * - thr_hi_after_high_mv
     - 62.96 / 62.96 (+0)
     - 74.62 / 74.62 (+0)
     - 56.8 / 56.8 (+0)
     - 58.1 / 58.1 (+0)
   * - hyst_hi_mv
     - 0.25 / 0.25 (+0)
     - 1.375 / 1.375 (+0)
     - -0.75 / -0.75 (+0)
     - 1.375 / 1.375 (+0)
   * - thr_mid_mv
     - 0.1298 / 0.1298 (+0)
     - 0.1235 / 0.186 (+0.0625)
     - 0.1937 / 0.1937 (+0)
     - 0.1921 / 0.1921 (+0)
   * - thr_mid_after_low_mv
     - 0.1923 / 0.1923 (+0)
     - 1.311 / 1.561 (+0.25)
     - -0.05629 / -0.05629 (+0)
     - 0.5671 / 0.5671 (+0)
   * - thr_mid_after_high_mv
     - 0.06732 / 0.06732 (+0)
     - -1.064 / -1.189 (-0.125)
     - 0.4437 / 0.4437 (+0)
     - -0.1829 / -0.1829 (+0)
   * - hyst_mid_mv
     - 0.125 / 0.125 (+0)
     - 2.375 / 2.75 (+0.375)
     - -0.5 / -0.5 (+0)
     - 0.75 / 0.75 (+0)
   * - thr_lo_mv
     - -63.03 / -63.09 (-0.0625)
     - -75.68 / -75.68 (+0)
     - -56.42 / -56.42 (+0)
     - -58.91 / -58.97 (-0.0625)
   * - thr_lo_after_low_mv
     - -62.96 / -62.96 (+0)
     - -74.62 / -74.62 (+0)
     - -56.8 / -56.8 (+0)
     - -57.97 / -58.1 (-0.125)
   * - thr_lo_after_high_mv
     - -63.09 / -63.21 (-0.125)
     - -76.75 / -76.75 (+0)
     - -56.05 / -56.05 (+0)
     - -59.85 / -59.85 (+0)
   * - hyst_lo_mv
     - 0.125 / 0.25 (+0.125)
     - 2.125 / 2.125 (+0)
     - -0.75 / -0.75 (+0)
     - 1.875 / 1.75 (-0.125)
   * - threshold_error_mv
     - 3.736 / 3.736 (+0)
     - 10.05 / 10.05 (+0)
     - 10.65 / 10.65 (+0)
     - 8.725 / 8.6 (-0.125)
   * - vce_max_v
     - 1.153 / 1.152 (-0.0008)
     - 1.136 / 1.135 (-0.0015)
     - 1.177 / 1.177 (-1e-05)
     - 1.222 / 1.221 (-0.00068)
   * - delay_hi_ps
     - 20.7 / 20.74 (+0.0419)
     - 26.31 / 26.28 (-0.0286)
     - 16.95 / 16.95 (+0.0017)
     - 22.84 / 22.9 (+0.0629)
   * - delay_mid_ps
     - 31.53 / 31.53 (-0.0044)
     - 40.85 / 40.84 (-0.0087)
     - 25.03 / 25.03 (+0.0013)
     - 35.78 / 35.76 (-0.0178)
   * - delay_lo_ps
     - 20.68 / 20.74 (+0.0624)
     - 26.3 / 26.28 (-0.0226)
     - 16.95 / 16.95 (+0.0017)
     - 22.87 / 22.9 (+0.0214)

.. list-table:: Trim bench at the four corners, old / new (new - old)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold_low
   * - step_dc_hi_mv
     - 0.9736 / 0.9709 (-0.0027)
     - 1.15 / 1.155 (+0.0049)
     - 0.8791 / 0.8744 (-0.0047)
     - 0.916 / 0.9163 (+0.0003)
   * - step_dc_hi_at
     - 31 / 31 (+0)
     - 31 / 1 (-30)
     - 31 / 31 (+0)
     - 31 / 31 (+0)
   * - step_clocked_hi_mv
     - 1.085 / 1.148 (+0.0638)
     - 1.933 / 1.863 (-0.0696)
     - 0.8791 / 0.9369 (+0.0578)
     - 0.9687 / 0.9924 (+0.0237)
   * - range_dc_hi_up_mv
     - 26.89 / 26.89 (-0.0021)
     - 32.11 / 32.12 (+0.0065)
     - 24.05 / 24.04 (-0.0047)
     - 25.46 / 25.45 (-0.0117)
   * - range_dc_hi_down_mv
     - 26.53 / 26.52 (-0.003)
     - 31.65 / 31.64 (-0.0156)
     - 23.7 / 23.7 (-0.0002)
     - 25.12 / 25.12 (+0.007)
   * - range_clocked_hi_up_mv
     - 27.76 / 27.64 (-0.127)
     - 33.18 / 33.12 (-0.056)
     - 24.67 / 24.67 (-0.0046)
     - 26.96 / 26.88 (-0.0743)
   * - range_clocked_hi_down_mv
     - 27.59 / 27.59 (-0.003)
     - 34.03 / 33.95 (-0.0781)
     - 24.26 / 24.26 (-0.0002)
     - 26.3 / 26.31 (+0.007)
   * - step_dc_mid_mv
     - 1.042 / 1.042 (-0.0009)
     - 1.204 / 1.227 (+0.0229)
     - 0.9557 / 0.9554 (-0.0003)
     - 0.9962 / 0.9959 (-0.0003)
   * - step_dc_mid_at
     - -29 / -29 (+0)
     - 1 / 1 (+0)
     - -29 / -29 (+0)
     - -29 / -29 (+0)
   * - step_clocked_mid_mv
     - 1.325 / 1.138 (-0.187)
     - 1.472 / 1.462 (-0.00957)
     - 1.291 / 1.231 (-0.0598)
     - 1.233 / 1.293 (+0.0601)
   * - range_dc_mid_up_mv
     - 27.17 / 27.17 (-0.0008)
     - 32.47 / 32.48 (+0.0094)
     - 24.15 / 24.15 (-0.0032)
     - 26.07 / 26.06 (-0.009)
   * - range_dc_mid_down_mv
     - 28.2 / 28.2 (-0.0063)
     - 33.15 / 33.12 (-0.0272)
     - 25.33 / 25.33 (-0.001)
     - 27.07 / 27.07 (+0.0016)
   * - range_clocked_mid_up_mv
     - 27.73 / 27.73 (-0.0008)
     - 33.29 / 33.36 (+0.0719)
     - 24.53 / 24.46 (-0.0657)
     - 26.82 / 26.75 (-0.0715)
   * - range_clocked_mid_down_mv
     - 28.08 / 28.07 (-0.0063)
     - 33.59 / 33.56 (-0.0272)
     - 24.96 / 24.96 (-0.001)
     - 27.07 / 27.13 (+0.0641)
   * - step_mv
     - 1.325 / 1.148 (-0.177)
     - 1.933 / 1.863 (-0.0696)
     - 1.291 / 1.231 (-0.0598)
     - 1.233 / 1.293 (+0.0601)
   * - range_mv
     - 26.53 / 26.52 (-0.003)
     - 31.65 / 31.64 (-0.0156)
     - 23.7 / 23.7 (-0.0002)
     - 25.12 / 25.12 (+0.007)
   * - supply_hi_ma
     - 4.698 / 4.699 (+0.00124)
     - 4.658 / 4.657 (-0.00116)
     - 4.744 / 4.766 (+0.0217)
     - 4.638 / 4.644 (+0.00614)
   * - supply_mid_ma
     - 4.692 / 4.693 (+0.00072)
     - 4.651 / 4.65 (-0.0009)
     - 4.738 / 4.759 (+0.0212)
     - 4.632 / 4.638 (+0.00605)
   * - vce_max_v
     - 1.313 / 1.312 (-0.00057)
     - 1.341 / 1.34 (-0.00063)
     - 1.28 / 1.28 (+1e-05)
     - 1.382 / 1.382 (-0.00064)

Warm operating point (2026-12-22)
---------------------------------

The 6 instances of the small side of each threshold comparator's sense pair carry as much current at balance as the 51 of the large side, so they heat by about 2 K at typ and their Vbe falls; the embedded threshold follows over tens of nanoseconds. The bench had searched 2.1 to 8.5 ns after its power-up, which read the thresholds of cmp_hi and cmp_lo 0.14 to 1.02 mV too far from zero, 14 of the 16 by 0.8 mV or more (Side by side). It now reads every threshold once the self-heating has settled.

The clocked transient starts from ngspice's transient operating point (``optran 1 0 0 50p 60n 2n`` in the control): 60 ns at a 50 ps largest step, with every time-dependent source at its value at t = 0, which holds the clock in track, while the independent sources ramp up over the first 2 ns. The reference is a behavioural source that follows the supply. Each comparator's servo runs in that operating point only, so the operating point balances each master, and the clocked transient takes the servo's held output as the centre of its search: the servo transient that ran first before is gone. The 10 clocked cycles before the search, the search itself and its 5 ps largest step are unchanged. The largest Vce of the run now includes the first clock edge after the held clock, where the master's clock device on its regenerative side of cmp_zero reaches 1.355 V at cold_low (24 ps into the transient, against 1.06 V in the search).

How settled
~~~~~~~~~~~

The static threshold of cmp_hi at the end of the operating point, against its length (100 ps steps, 2 ns ramp, extracted cells, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - 40 ns
     - 60 ns
     - 80 ns
     - 150 ns
   * - typ
     - 62.3865
     - 62.3412
     - 62.3343
     - 62.3342
   * - slow
     - 75.4637
     - 75.4198
     - 75.4127
     - 75.4109
   * - fast
     - 55.5166
     - 55.4732
     - 55.4690
     - 55.4744
   * - cold_low
     - 58.5587
     - 58.5127
     - 58.5050
     - 58.5036

After 60 ns the static threshold lies within 10 uV of its value after 150 ns at every corner. The clocked thresholds were checked against a second run that held the clock running for 400 cycles (80 ns) after the same operating point before its search, both searching ±4 mV in 8 steps (31 uV): every one of the 24 thresholds lies within 32 uV of that run's (one step, and the 0.6 uV that the held servo output leaks in the 80 ns), and threshold_error within 1 uV (fast 11.6045 against 11.6037 mV, typ 4.6523 against 4.6519 mV).

Cost
~~~~

One extracted run at typ, the deck that signoff generates, each run under ``/usr/bin/time`` on a core of its own (``taskset``), five at once with nothing else running, on the cells of this change (2026-12-22):

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU (user)
   * - before (servo transient of 3 ns, power-up in the clocked transient)
     - 42.1 s
   * - as committed (60 ns warm operating point)
     - 56.8 s
   * - 40 ns warm operating point
     - 53.2 s
   * - 5 clocked cycles before the search instead of 10
     - 55.0 s
   * - both
     - 48.7 s

A 40 ns operating point leaves the thresholds at typ 0.05 mV further from zero than the settled ones. Five clocked cycles gave the same thresholds as ten to 0.2 uV, since nothing is left to settle after the power-up; the ten stay. ``signoff sim signoff/dfe_slice.toml comparator`` of all 84 runs, eight at a time on eight cores, took 5877 CPU-seconds against 4535 for the deck before. In the clean-clone CI run of ce9eac9 on two cores the 84 runs took 47 to 76 s each (median 59 s), against 35 to 107 s (median 53 s) in that of b6d51a9: the warm operating point needs no gmin stepping, which had made some sampled runs slow, and the whole CI took 128.9 CPU-minutes against 135.6 for 6e49869 (design review, finding 8).

Settings tried and dropped
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each on all 84 runs unless a corner is named.

- **A DC operating point at full supply** (typ only): the clocked transient's own, with the servo off and each input at its warm static threshold, failed in dynamic and true gmin stepping, source stepping and the transient fallback, with and without nodesets on the slaves' outputs; ``op`` with pushes on the slaves, 1 Tohm shunts, 10 pS of gmin or more gmin and source steps, the servo on or off, ended in NaN (design review, S3).
- **A warm-up inside the clocked transient**: its 5 ps largest step holds for the whole transient, so 40 ns of warm-up with the clock held took 118 s of CPU at typ. A largest step of 20 or 50 ps with time points at the clock's corners moved thresholds by up to 0.5 mV and at typ left cycles without time points about their ends.
- **An independent current source as the reference**: in the transient after a ramped optran it carried no current.
- **Larger steps in the operating point**: at 200 ps it failed at slow whatever the ramp (1 to 10 ns; slow only); at 100 ps 2 of the 84 runs failed, with 1 Tohm shunts on every node 3 others, and with 10 pS of gmin and the reference that follows the supply added 2 others, each with a time step too small, in two of them 5 to 10 ns into it. At 50 ps with the servo at 2.5 mA/V, the fast corner's operating point failed and slow sample 23 stopped in the clocked transient. At 50 ps with the servo at 0.25 mA/V none of the 84 runs failed. A servo transient of 60 ns at 50 ps, as the bench's first transient was, ran through on the ten runs that had failed in these trials.

On the schematic cells (``--schematic``) the deck stops at typ at 8.83 ns, in its delay presets, with a time step too small in the preamplifier's pair. It stops at the same instant with an operating point of 3, 30 or 60 ns, a ramp of 0.5 or 2 ns, the servo off, 1 Tohm shunts or 10 pS of gmin; the same deck powered up inside the clocked transient, without optran, runs through, as does the deck with Gear integration. The cause is not found. Sign-off runs the extracted cells only, on which none of the 84 runs stops, so the schematic run is a known gap of the bench, and the delay's second simulation (tests/test_delay_second_simulation.py) still holds the figure that the deck before read on the schematic.

Side by side
~~~~~~~~~~~~

``signoff sim signoff/dfe_slice.toml comparator`` at the four corners on the extracted cells of this change, the deck before / as committed (new - old):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold_low
   * - thr_hi_after_low_mv
     - 63.21 / 62.28 (-0.93)
     - 76.00 / 75.86 (-0.14)
     - 56.05 / 55.17 (-0.87)
     - 59.47 / 58.95 (-0.52)
   * - thr_hi_after_high_mv
     - 62.96 / 62.16 (-0.81)
     - 74.62 / 73.73 (-0.89)
     - 56.80 / 55.80 (-1.00)
     - 58.10 / 57.20 (-0.90)
   * - thr_mid_mv
     - 0.13 / 0.19 (+0.06)
     - 0.19 / 0.20 (+0.01)
     - 0.19 / 0.19 (-0.01)
     - 0.19 / 0.13 (-0.06)
   * - thr_lo_after_low_mv
     - -62.96 / -62.03 (+0.93)
     - -74.62 / -73.73 (+0.89)
     - -56.80 / -55.80 (+1.00)
     - -58.10 / -57.08 (+1.02)
   * - thr_lo_after_high_mv
     - -63.21 / -62.28 (+0.93)
     - -76.75 / -75.86 (+0.89)
     - -56.05 / -55.05 (+1.00)
     - -59.85 / -58.95 (+0.90)
   * - hyst_hi_mv
     - 0.25 / 0.125
     - 1.375 / 2.125
     - -0.75 / -0.625
     - 1.375 / 1.75
   * - threshold_error_mv
     - 3.74 / 4.67
     - 10.05 / 9.16
     - 10.65 / 11.65
     - 8.60 / 9.62
   * - vce_max_v
     - 1.152 / 1.221
     - 1.135 / 1.189
     - 1.177 / 1.188
     - 1.221 / 1.355
   * - delay_hi_ps
     - 20.74 / 20.95
     - 26.28 / 26.52
     - 16.95 / 17.16
     - 22.90 / 23.13
   * - delay_mid_ps
     - 31.53 / 31.82
     - 40.84 / 41.18
     - 25.03 / 25.30
     - 35.76 / 36.05

The offset rows' sigmas move by 0.04 to 0.08 mV: typ 1.590 / 2.084 / 2.046 mV before and 1.554 / 2.014 / 1.974 mV now, slow 2.158 / 2.579 / 2.670 mV and 2.075 / 2.509 / 2.612 mV (cmp_hi / cmp_mid / cmp_lo).

Slice benches
-------------

The ac and tap benches came with the summer, the XOR and the tap unit (Summing node, summer and tap). One ac run takes 252 s of CPU at typ on the extracted cells, its ten points each a 32 ns transient with its own power-up, because ngspice found no dependable operating point for an AC analysis. One tap run, a single DC sweep of 1,617 points, takes 24 to 39 s. In the clean-clone CI run of 6e49869 on two cores the spec step ran 96 runs in 3681 s, of which the ac runs took 4 min 2 s to 4 min 58 s each and the tap runs 41 to 48 s, and the whole CI took 69 min 9 s and 135.6 CPU-minutes against 53 min 14 s and 101.2 before (design review, finding 8). Sharing one power-up among the ten ac points would save most of its cost; it was not tried.
