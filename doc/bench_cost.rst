Comparator bench cost
=====================

The comparator bench runs 84 times in a sign-off (four corners, and 40 mismatch samples at typ and at slow), so its cost sets most of CI's time. The bench now warms up for 5 clock cycles (the 1 ns supply ramp) instead of 10, takes a maximum time step of 5 ps instead of 2 ps, and draws the two clock phases as behavioural sources with the same trapezoid, which set no breakpoints. The bisection itself is unchanged: a preset cycle before every trial, 10 steps, 30 mV either side of each target. Each preset and trial line of the log now carries its cycle number and the trial its previous decision, and a last line marks a complete log, so the post-processing can refuse a cut or reordered log.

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
