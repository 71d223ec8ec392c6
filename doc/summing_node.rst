Summing node, summer and tap
============================

The summing node SUMP/SUMN is the pair of rppd loads R_S from VDD that the summer's input pair and the three tap units' steering pairs pull current from. The three comparators' inputs sit on it: cmp_hi (cmp_thr), cmp_mid (cmp_zero) and cmp_lo (cmp_thr with its inputs and outputs swapped). Each comparator's decision drives a sign-select XOR, and each XOR steers one tap unit, so that the three units together subtract ±3 or ±1 I_tap from the node before the next decision. ``kumcml size dfe`` sizes all five cells from the comparators outwards, because the node's capacitance comes mostly from the threshold comparators' preamplifiers.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Cell
     - Circuit
     - Size at ``--isi 0.5`` (``make``)
   * - summer
     - Input pair of separate Nx = 1 instances, side A (INP) on SUMN, side B (INN) on SUMP, so SUMP - SUMN follows INP - INN. Each side's emitters meet at EA or EB and reach the tail node T through rppd degeneration R_E. Loads R_S from VDD, each side two parallel rppd pieces. The tail is sixteen equal sg13_hv_nmos devices on VBN. The pair, the degeneration and the loads are each a common-centroid match group with a dummy at each end of every row.
     - 14 instances a side, 12.8 mA tail, R_E 21.6 ohm and R_S 28.2 ohm at typ (rppd, w = 10 um), tail 16 x 16 fingers of 8 um, l = 1 um.
   * - xor
     - Gilbert cell. The decision DP/DN drives the upper quad (QU1 to QU4); E1 passes it to XP/XN, E2 inverts it. The lower pair QL1/QL2 takes TAPSGN through a level shift: a diode QSD from VDD, then RSP and RSN, one of which carries a steered 200 uA, so that the conducting lower base sits a Vbe below VDD and the idle one 0.25 V lower. TAPSGN low conducts QL1 (E1, the decision passes), high conducts QL2 (inverted). A 20 uA bleed (MB1, MB2) sinks from each upper common emitter, so the idle upper pair never floats. Loads 300 ohm, tail 1 mA.
     - QU, QL and QSD Nx = 1; MTX 20 fingers of 8 um; MB1, MB2 w = 3.2 um; MSG w = 32 um; RSP, RSN w = 0.5 um, l = 2.16 um.
   * - tap_unit
     - Steering pair QTA (XP, collector on SUMP) and QTB (XN, on SUMN) on the common emitter TE, fed by a 5-bit binary-weighted DAC: 2^k unit sources on VBN for bit k, each bit switched into TE by TAPk. The top bit's 16 units are matched against the 15 of the lower bits.
     - Unit w = 6.31 um, l = 1 um, 39.4 uA at the 100 uA reference; switches 2^k fingers of 2 um, l = 0.5 um.

With TAPSGN low a high decision drives XP high, which steers the tap current into SUMP and lowers SUMP - SUMN, so the tap cancels a positive post-cursor (the plan's 1 + 0.5 z^-1). TAPSGN high reverses it for a negative post-cursor.

Sizing
------

``size dfe`` first sizes cmp_thr and cmp_zero through the latch sizing, as ``size latch`` does, and reads each comparator's preamplifier (its pair, load and tail) back from the sized cell. The node's load on each side is then, at every corner and node level:

- the summer's collectors (Cbc from the npn13G2 tables, the collector-substrate junction from the model card) at that side's current, with Cbc counted twice, since the summer's base moves opposite to its collector at a gain of 1,
- three tap collectors, a wiring allowance of 30 fF for the slice, which the cells do not carry, and 205 fF fitted to the ac bench on the extracted cells (the cells' own wiring and what the model leaves out),
- for each comparator side, its Cbe times 2 (1 - s), where s is the side's share of the preamplifier's tail current (the pair's common emitter follows the side that conducts, so a balanced side sees all of its node's swing and an idle side twice it), and its Cbc times 1 + A / (1 + j omega tau), where A is the preamplifier's gain at that node level (its balanced gain times 4 s (1 - s)) and tau the pole of the preamplifier output that the side's collectors drive.

The differential response is the two sides' impedances in series, so its -3 dB frequency falls between those of the lighter and the heavier side. The sizing evaluates it at node levels of 0, ±33.3 and ±66.7 mV, with the tap off and at its nominal code, and chooses R_S so that the lowest over the corners is 6 GHz, 20 % above the 5 GHz row. The Miller term's real part (a conductance) lowers the bandwidth below 1 / (2 pi R_S C_S) with C_S the capacitance at 6 GHz; both are printed.

The summer's tail puts 360 mV across R_S (so ±150 mV of input stays within the pair's range), rounded up to the reference's 100 uA. R_E is chosen for a gain of 1 at typ: R_S less the small-signal resistance of one side. The pair has the fewest instances a side whose offset sigma at slow is under 2 mV (each instance at most 2 mA); with the resistors' mismatch the summer's input offset is 2.3 mV at typ and 2.6 mV at slow. The trim range that a comparator then needs is its threshold error plus three sigmas of its own offset and the summer's together (second review, case 3); the sizing prints it beside the range the trim DAC has and notes a comparator that falls short, without refusing it.

The tap DAC's LSB is a fifteenth of the tap current that cancels an ISI of 0.5, I_tap = 16.7 mV / R_S, so the code is 30 times the ISI: 15 at 0.5, and code 31 reaches an ISI of 1.03. The unit source is a mirror of VBN at the tails' width per ampere, on a 10 nm grid.

The operating-point Vce of every npn13G2 is listed against the 1.3 V design rule: the summer at the input extremes (±75 mV about VDD - 0.40 V) with no tap current, where its collectors sit highest, the XOR in both sign states and both decisions, with the idle pair's emitter at the bleed's Vbe, and the tap unit at code 31 steered either way.

.. list-table:: ``kumcml size dfe --levels 4 --taps 1 --isi 0.5 --swing 300m --rate 5G --sense 6:51 -o build/dfe``
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ
     - slow
     - fast
     - cold_low
   * - R_S (ohm)
     - 28.2
     - 31.3
     - 25.3
     - 30.9
   * - worst node level (mV)
     - -66.7
     - -66.7
     - +66.7
     - +66.7
   * - C_S at 6 GHz, mean of the sides (fF)
     - 711
     - 729
     - 671
     - 764
   * - 1 / (2 pi R_S C_S) (GHz)
     - 7.94
     - 6.98
     - 9.39
     - 6.75
   * - f-3dB at the worst level (GHz)
     - 7.28
     - 6.24
     - 8.86
     - 6.01
   * - I_tap R_S at code 15 (mV)
     - 16.67
     - 18.52
     - 14.94
     - 18.26
   * - summer offset sigma (mV)
     - 2.29
     - 2.64
     - 2.01
     - 2.44
   * - cmp_thr trim needed / range (mV)
     - 14.2 / 27.6
     - 18.3 / 33.2
     - 19.9 / 24.6
     - 18.0 / 26.2
   * - slice current (mA) and power (mW)
     - 38.3, 95.8
     - 38.3, 91.0
     - 38.3, 100.6
     - 38.3, 91.0
   * - largest Vce (V)
     - 1.189
     - 1.135
     - 1.221
     - 1.208

The slice current counts the summer, three tap units at code 15, three XORs with their bleeds and level shift, the three comparators at trim code 0, and the plan's 6 mA clock buffer and 0.2 mA bias, which are not built yet. It is over the 80 mW row at every corner, 100.6 mW at fast; the power row stays open with the slice (design review, V2 and S2).

Benches
-------

The ac bench (benches/ac.sp, row summing_f3db) holds the summer, the three comparators, the three XORs and the three tap units as the slice wires them, with the clock held so that every master tracks and a trim code of 0. Each of its ten points (node levels 0, ±33.3 and ±66.7 mV, TAP at 0 and at 15, TAPSGN low) powers the cells up from zero in a transient, holds the node at its level with a servo that is frozen before the measurement, and steps the input difference by 1 mV. The response over 2 ns is transformed to magnitude against frequency from 10 MHz to 100 GHz, and the post-processing (kumcml/benches/ac.py) finds each point's -3 dB frequency against its low-frequency gain; f3db_ghz is the lowest of the ten. A weak push on each slave latch holds the decision that the level calls for, a high decision at a level that sits exactly on a threshold, and is off (under 1 nA) once the decision is held. An AC analysis needs an operating point, which ngspice did not find reliably for these cells at full supply (design review, S3).

The tap bench (benches/tap.sp, the project's row tap_weight) holds the summer, the three XORs and the three tap units, with each XOR's decision from a bench source. One DC sweep ramps the supply from zero and then walks 86 points: the code-0 reference, a 200 uA test current into SUMP that gives R_S, and for each unit, each TAPSGN state and each decision, every TAP bit alone and code 31, while the other units stay at code 0 with the other decision. kumcml/benches/tap.py holds each shift against code times I_lsb (the reference current times the unit's width over the reference's) times the measured R_S, with the sign that TAPSGN and the decision give, and prints the largest departure as weight_error_pct.

.. list-table:: The benches on the extracted cells of this sizing (``signoff sim signoff/dfe_slice.toml ac tap``, 2026-12-21)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ
     - slow
     - fast
     - cold_low
   * - ac: lowest f-3dB (GHz)
     - 7.55
     - 6.58
     - 8.96
     - 6.14
   * - ac: its node level (mV), TAP
     - -66.7, 0
     - -66.7, 0
     - -33.3, 0
     - -33.3, 0
   * - tap: weight_error_pct (%)
     - 2.36
     - 0.32
     - 4.23
     - 1.24
   * - tap: R_S measured (ohm)
     - 28.04
     - 30.61
     - 25.57
     - 30.47

The sizing's f-3dB lies within 5 % of the bench at every corner (``make check`` lists both), but its 205 fF term was fitted to the same bench on the cells of the first sizing (R_S = 44.7 ohm, where the bench read 4.73, 4.10, 5.68 and 3.86 GHz), so the agreement is not an independent check of the model.

One ac run takes 252 s of CPU at typ on the extracted cells (ten transients of 32 ns, timed by the shell around that one run), and one tap run 24 to 39 s (timed on the cells of the first sizing). In the two-core CI run of 6e49869 the four ac runs took 4 min 2 s to 4 min 58 s of wall time each and the four tap runs 41 to 48 s, two at a time (design review, finding 8).
