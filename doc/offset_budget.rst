Offset budget of the comparators
================================

The offset sigma of each comparator is split by device group with the kit's own mismatch switch: every npn13G2, rppd and sg13_hv MOS subcircuit of the kit takes ``mm_ok``, and the study sets ``mm_ok=0`` on every device outside the group under test, so that one group at a time draws its mismatch. The comparator bench, the same deck that sign-off runs, then bisects the clocked threshold of cmp_hi, cmp_mid and cmp_lo with the kit's mismatch sections and fixed seeds 1 to N. With the group ``all`` every device draws, dummies too, and the samples are sign-off's own. Run it as::

    python3 -m kumcml.benches.contributors --cells CELLS.spice --corner slow --samples N \
        --groups all,pre_sense,pre_load,sense,regen,load+clock+neutral+tail+slave+trim -o build/contributors

It classifies each device of the netlist by the nets on its pins (the preamplifier's pair by its emitter EP and input base, the master's sense pair by ESM and a base on PP or PN, the regenerative pair by ERM, and so on), so it reads the extracted netlist as well as the schematic, and it stops on a device it cannot place in a group. The groups of the preamplified comparators are:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Term of the sizing equations
   * - pre_sense
     - the preamplifier's sense pair
     - 0.1 x (nF VT + I_c r_e + high injection) per instance, averaged over each side's instances
   * - pre_load
     - the preamplifier's rppd loads
     - the rppd sigma times R_P I_pre / 2, over the preamplifier's gain
   * - sense
     - the master's sense pair
     - the same per instance, sqrt(2 / n) for n a side, over the preamplifier's gain
   * - regen
     - the master's regenerative pair
     - the same per instance, sqrt(2 / n), times 1.3, over the preamplifier's gain
   * - load, clock, neutral, tail, slave, trim
     - the master's loads and clock pair, the neutralising junctions, every tail, the slave, the trim DAC
     - 1.2 mV at the master's input, over the preamplifier's gain
   * - all
     - every device, as in sign-off
     - the root sum of the terms above

The study's earlier groups for the comparators without a preamplifier, whose sense pair sat in the master, were sense, regen, load, clock, balance, neutral, tail and slave.

A group's variance over the variance with every group drawing is its share. With 12 to 16 samples a sigma is known to about 20 %, so the shares below separate a large term from a small one and no finer.

Without a preamplifier: cells of cdf513a, schematic, slow
---------------------------------------------------------

3 against 24 (cmp_thr) and 6 against 6 (cmp_zero), 4 regenerative instances a side, 1 mA, balancing devices on the common emitter. 12 seeds a group; the last column is the sign-off figure of the extracted cells over 80 samples and, in brackets, the sizing of cdf513a.

.. list-table::
   :header-rows: 1

   * - Group
     - cmp_hi
     - cmp_mid
     - cmp_lo
     - Sizing at cdf513a (hi, mid)
     - Sizing now (hi, mid)
   * - sense
     - 2.15
     - 1.83
     - 2.63
     - 2.36, 1.85
     - 2.36, 1.85
   * - regen
     - 3.17
     - 3.01
     - 3.84
     - 1.38, 1.37
     - 2.91, 2.91
   * - slave
     - 0.31
     - 0.90
     - 0.29
     - none
     - none
   * - balance, neutral, load, clock, tail
     - 1.06
     - 0.79
     - 0.50
     - 0.26 (loads)
     - 0.26 (loads)
   * - root sum of the groups
     - 3.99
     - 3.72
     - 4.69
     - 2.75, 2.48
     - 3.76, 3.45
   * - all, extracted, 80 samples
     - 3.46
     - 3.95
     - 3.42
     -
     -

The regenerative pair, not the sense pair, carries most of the offset: its share is 55 to 70 % of the variance. The sizing had divided its term by the track gain, so it predicted 1.38 mV where the pair gave 3.0 to 3.8 mV; the pair's own Vbe sigma is 3.02 mV at 0.25 mA an instance. That factor of 1.0 to 1.3, now 1.1 in the sizing, was the term that the equations left out, and with it the prediction for cmp_zero at slow rose from 2.48 to 3.45 mV against 3.95 mV measured. The slave, the loads and the other devices add about 1 mV together.

Run: a scratch driver, not kept in the repository, that applied this study's masks (``contributors.mask``) to the schematic netlists of cdf513a and ran the comparator bench of cdf513a at slow with the kit's mismatch sections, seeds 1 to 12, 2026-12-20. Its masks also switched the dummies off, so its samples are not sign-off's draws.

Without a preamplifier: 4 against 38, extracted, slow
-----------------------------------------------------

cmp_thr 4 against 38 with 4 regenerative instances a side and cmp_zero 12 against 12 with 8 a side, both with a 2 mA master and the balancing devices on VDD, extracted by signoff. 16 seeds a group; the sizing column is ``size latch`` at slow for these cells (hi, mid). The last row is the sign-off figure over 40 samples.

.. list-table::
   :header-rows: 1

   * - Group
     - cmp_hi
     - cmp_mid
     - cmp_lo
     - Sizing (hi, mid)
   * - sense
     - 1.72
     - 1.52
     - 1.73
     - 2.20, 1.45
   * - regen
     - 4.62
     - 2.26
     - 3.38
     - 3.33, 2.06
   * - slave
     - 0.36
     - 0.09
     - 0.32
     - none
   * - load, clock, balance, neutral, tail
     - 1.24
     - 1.27
     - 1.32
     - 0.27, 0.26 (loads)
   * - root sum of the groups
     - 5.10
     - 3.01
     - 4.03
     - 4.00, 2.53
   * - all, 40 samples in ``signoff run``
     - 4.76
     - 2.99
     - 4.93
     -

The regenerative pair still carries most of cmp_thr's offset, 60 to 90 % of its variance, and with the faster master it reaches the input at 1.1 (cmp_lo) to 1.5 (cmp_hi) times the pair's own sigma of 3.02 mV, against 1.0 to 1.3 on the cells of cdf513a: the held difference decays faster while the tail is handed over. 16 samples fix each figure to about 20 %, so the sizing's single factor of 1.1 stands for both. cmp_zero's 8 instances a side halve that share. The sense pair's four small-side instances give 1.7 mV, less than the equations' 2.2 mV. The other groups together give 1.2 to 1.3 mV, against 0.27 mV of loads in the equations; the study does not split them further.

Run: ``python3 -m kumcml.benches.contributors --cells <extracted cells> --corner slow --samples 16 --groups all,sense,regen,slave,load+clock+balance+neutral+tail --jobs 6`` on the netlist that ``signoff run`` extracted, 2026-12-20. In that run the group "all" still switched the dummies' mismatch off and gave 4.36 / 2.89 / 5.23 mV, another draw of the same statistics. With every device drawing, the study's runs reproduce sign-off's own samples: seeds 1 to 3 at slow gave 82.022 / 7.529 / -82.198, 69.659 / 3.545 / -81.261 and 73.175 / 1.846 / -81.495 mV, equal to the thresholds of slow_sample_1 to 3 of ``signoff run`` to the printed digit. That is the second simulation that the study's figures are held to.

Preamplified comparators, extracted, slow
-----------------------------------------

cmp_thr with 6 against 51 in its preamplifier and 4 regenerative instances a side, cmp_zero with 8 against 8 and 8 a side, both with a 2.5 mA preamplifier and a 1 mA master and slave, extracted by ``signoff run`` on the cells of this change. 12 seeds a group; the sizing column is ``size latch`` at slow for these cells (cmp_thr, cmp_zero), with the latch's terms divided by the preamplifier's gain of 3.5. The last rows are the sign-off figure over 40 samples and the fresh draw.

.. list-table::
   :header-rows: 1

   * - Group
     - cmp_hi
     - cmp_mid
     - cmp_lo
     - Sizing (thr, zero)
   * - pre_sense
     - 2.11
     - 1.89
     - 1.45
     - 1.74, 1.94
   * - pre_load
     - 0.17
     - 0.17
     - 0.13
     - 0.24, 0.25
   * - sense (master)
     - 1.34
     - 0.97
     - 0.88
     - 1.22, 1.22
   * - regen (master)
     - 1.52
     - 0.63
     - 1.22
     - 0.98, 0.64
   * - load, clock, neutral, tail, slave, trim
     - 0.41
     - 0.28
     - 0.53
     - 0.34, 0.34
   * - all (12 seeds)
     - 2.04
     - 2.13
     - 3.00
     - 2.38, 2.42
   * - sign-off, 40 samples
     - 2.07
     - 2.51
     - 2.61
     - 2.38, 2.42
   * - fresh draw, seed 1001, 39 samples
     - 2.29
     - 2.11
     - 2.32
     - 2.38, 2.42

The preamplifier's pair is now the largest term in every comparator, and the latch's terms come in at about the size the sizing gives them after the division by the gain: the master's sense pair at 0.9 to 1.3 mV against 1.22 mV, the regenerative pair at 0.6 to 1.5 mV against 0.64 to 0.98 mV. The regenerative pair of cmp_thr reaches the master's input at 1.7 (cmp_lo) to 2.1 (cmp_hi) times its own sigma of 2.65 mV, taking the gain of 3.6 that the step bench measures, against 1.3 in the sizing; cmp_zero's 8 instances a side halve its share. The loads and the other devices together stay under 0.6 mV. With 12 seeds each figure is known to about 20 %, so the shares of the variance that the study prints (their sum 210 % for cmp_hi and 51 % for cmp_lo) separate the large terms from the small ones and no finer. The fresh draw at slow, 40 samples that CI does not use, gives 2.29 / 2.11 / 2.32 mV over the 39 that gave figures (in one, cmp_mid left a trial undecided at 0.5 uV, which the bench refuses) against CI's 2.07 / 2.51 / 2.61 mV. The fresh draw lies under the 2.5 mV design target for all three, CI's draw over it for cmp_mid and cmp_lo, and both under the 3 mV row.

Run: ``python3 -m kumcml.benches.contributors --cells <signoff's extracted cmp_thr and cmp_zero> --corner slow --samples 12 --groups all,pre_sense,pre_load,sense,regen,load+clock+neutral+tail+slave+trim --jobs 6``, 2026-12-21, on the comparator bench before its warm operating point (Comparator bench cost, Warm operating point); it was not run again. The sign-off row and the fresh draw (``signoff sim signoff/dfe_slice.toml comparator --corner slow --seed 1001``) are from the warm bench on the same cells, 2026-12-22, the first from its ``signoff run``.

Capacitance and current
-----------------------

Every change to the sense pair moves the summing node's capacitance and, through R_S, the summer's and the taps' current. The node is taken as the large side of one threshold comparator, the small side of the other, one side of cmp_zero, and 100 fF for the summer, the tap units and the wiring (an estimate until they are built); R_S is chosen for 6 GHz at cold_low, and the summer's and taps' 6.9 mA scale with 1 / R_S from the plan's 60 ohm.

.. list-table::
   :header-rows: 1

   * - Cells
     - C_in large / small side of cmp_thr, cold_low (fF)
     - C_in of cmp_zero, cold_low (fF)
     - Node (fF)
     - R_S for 6 GHz (ohm)
     - Summer and taps (mA)
     - Comparators (mA)
   * - cdf513a: 3 against 24, 6 against 6, 1 mA
     - 231.3 / 30.9
     - 59.9
     - 422
     - 62.9
     - 6.6
     - 6.0
   * - as built: 4 against 38, 12 against 12, 2 mA master
     - 356.5 / 41.6
     - 119.9
     - 618
     - 42.9
     - 9.7
     - 9.0

The cells as built add about 6 mA to the slice, 15 mW at 2.5 V: the plan's 57 mW becomes about 72 mW and 76 mW at 2.625 V, against the 80 mW row.
