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
