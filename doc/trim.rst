Offset-trim DAC
===============

Each comparator carries a sign and 5-bit magnitude current DAC that moves its threshold. The static code TR5..TR0 (0 or VDD) sets it: TR0 to TR4 are the magnitude's bits and TR5 the sign, high for a negative code. The DAC sinks its current from one of the preamplifier's two loads. A positive code pulls the output PP down, so the threshold rises; a negative code pulls PN down and lowers it. cmp_lo is cmp_thr with its inputs and outputs swapped, so its positive codes lower the bench's threshold.

The embedded threshold follows VT ln N, so a code found at one temperature does not hold at another; find the codes at the operating temperature.

Nothing in the DAC is clocked. The preamplifier is clock-free too, so the latch always sees a balanced input at the trimmed threshold, and the clocked threshold moves with the static one (the 16QAM DFE paper, section II.B, names the imbalance that a DAC at the first latch's output would cause). The DAC of the comparators without a preamplifier sat on the master's outputs and had to be switched off while the master held, which made its clocked step at the sign change and its clocked range miss the rows (design review, L10 and L12).

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Devices
     - Function
     - Size (cmp_thr and cmp_zero)
   * - MTU0_1 .. MTU4_16
     - 31 unit current sources on VBN, 2^k of them for bit k, drains on TRD0 to TRD4
     - sg13_hv_nmos, w = 5.80 um, l = 1 um; 36.3 uA each in cmp_thr (5.64 um, 35.3 uA in cmp_zero), at the preamplifier tail's width per ampere
   * - MTX1 .. MTX14
     - dummies of the unit array, all pins on VSS
     - as the units
   * - MTB0 .. MTB4
     - bit switches from TRK to TRDk, gate TRk
     - sg13_hv_nmos, 2^k fingers of 2 um, l = 0.5 um
   * - MTK
     - standing current of an eighth of a unit from TRK, so that TRK never floats
     - sg13_hv_nmos, w = 0.73 um, l = 1 um
   * - QKP, QKN
     - sign pair: emitters on TRK, collectors on PP and PN, bases on SGP and SGN
     - npn13G2, Nx = 1
   * - RSC, RSP, RSN, MTSP, MTSN, MTG
     - base levels: three units' current (MTG) through RSC puts both bases 0.35 V below VDD, and through RSP or RSN the idle side's base 0.5 V below that; TR5 picks the side
     - rppd w = 0.5 um, about 3.2 kOhm (RSC) and 4.6 kOhm (RSP, RSN); switches as MTB0; MTG three units wide
   * - MTIN, MTIP
     - inverter giving TRB, the complement of TR5
     - sg13_hv_nmos 1 um and sg13_hv_pmos 2 um, l = 0.5 um

The sign pair keeps the sign switching off the preamplifier's outputs, which see one collector each, and holds TRK a diode drop below its base, where the bit switches and unit sources have ample headroom. Its conducting base sits 0.35 V below VDD, so that its base-collector junction stays reverse biased however far its preamplifier output swings: with the bases on VDD the clocked step from 0 to -1 of cmp_hi at fast was 2.10 mV against 0.85 mV in DC, and 1.02 mV with the bases lowered (``signoff sim`` of a short trim bench after extraction, 2026-12-21). MTK keeps an eighth of a unit in the conducting side at every code: without it TRK floated at code 0, drifted down through the off bit switches during the benches' supply ramp, and put 1.6 V across the sign pair. Every code therefore carries an eighth of a unit of its sign, so code +0 sits that far up, and the step from 0 to -1 is 1.25 units. The base levels carry three units so that their resistors follow a supply ramp of 1 ns; with one unit the conducting base lagged VDD by 0.7 V at the end of the ramp.

Sizing
------

``size latch`` sizes the unit current as the largest whose end-code step at the slow corner stays under 1.3 mV, with the full scale under half the preamplifier tail. With the 2.5 mA preamplifier the step target decides: 36.3 uA, 1.12 mA at code 31. The target leaves 0.7 mV under the 2 mV row for the clocked method, whose steps read up to 0.6 mV above the DC ones. The predicted DC shift of a code is the change of the preamplifier pair's Vbe difference when its outputs are balanced with the trim current added to one side, about 2 nF VT atanh(I_t / I_pre) plus the emitter resistances' share. ``size latch`` prints the steps at codes 0 to 1 and 30 to 31 of each sign and the range of each sign at every corner, and refuses a design whose predicted range falls under 20 mV at any corner. For cmp_thr at slow it predicts steps of 1.07 mV from 0 to +1, 1.34 mV from 0 to -1 and 1.29 to 1.30 mV at the ends, and ranges of 35.4 and 35.7 mV; at fast 0.79 to 0.99 mV and 26.2 to 26.5 mV.

The hand check of tests/test_sizing.py holds the centre step at typ and slow to 2 nF VT atanh(I_lsb / I_pre) with the emitter resistances' share, within 4 %, and the atanh term alone lies some 13 % under it.

Trim bench
----------

benches/trim.sp instantiates cmp_hi (cmp_thr) and cmp_mid (cmp_zero), each on its own supply source, with one code on both. cmp_lo, which the comparator bench runs as cmp_thr with its inputs and outputs swapped, is left out: without mismatch its trim is cmp_hi's mirrored, and a third cell made the bench, the longest of the sign-off, half as slow again.

The DC method holds the clock static with the master tracking and walks the code through -31 .. -0 and +0 .. +31 in a transient, 1 ns a code and 2 ns for the changes from -16 to -15 and from +15 to +16, which turn over every bit at once. A servo integrates the difference of the master's outputs into each comparator's input on 1 pF at 5 mA/V, so the input at the end of each code is that comparator's threshold in track; each value is checked settled, with at most 0.5 mV left between the master's outputs (about 0.09 mV at the input through the preamplifier and the master). 1 Gohm gives each servo node a DC path, so that the clocked transient's operating point needs no fallback. The code follows time in that transient, each change within 1 ps, and each code is read at its last time point, at most 50 ps before its end. Each bit reaches the cells through 50 ps of RC. ngspice's DC analysis of the cells failed at most corners (design review, L11), so the transient replaces it. The bench also prints each cell's supply current at code +0.

The clocked method bisects each comparator's threshold at codes 0, ±1, ±16, ±30 and ±31 with the 5 GHz clock, after a low and after a high decision in turn, as the comparator bench does, and takes the midpoint. Its transient starts from a new power-up and runs 14 ns, about three of the instances' thermal time constants, before the first search; with 1.4 ns, code 0, searched first, read 0.5 to 0.7 mV above the DC walk at typ and fast, where the codes searched later did not. Each search spans ±8 mV in 7 steps (0.125 mV): code 0 about its threshold in the DC walk, which runs first, and every other code about code 0's clocked threshold moved by that code's DC shift, one clock cycle after the code changes. The bisection runs in the circuit (benches/bisect.spice; Comparator bench cost, One transient a search), and the transient stops once a code, to set the next code and its bracket centres. A search that never toggles is an error, so each clocked point shows that both decisions are still reached at that code.

kumcml/benches/trim.py prints step_mv, the largest change between adjacent codes of the DC walk and between the clocked pairs 0/±1 and ±30/±31; range_mv, the smaller of the two ranges from code 0 to code ±31, each counted in the direction in which the positive codes move the threshold, by both methods; and vce_max_v, the largest collector-emitter voltage of every npn13G2 group in the clocked transient.

Figures
-------

After extraction, from ``signoff run signoff/dfe_slice.toml`` on the cells of this change (2026-12-21). DC and clocked figures are the worse of cmp_hi and cmp_mid; the ranges are the smaller of the two signs.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC step (mV)
     - DC range (mV)
     - clocked step (mV)
     - clocked range (mV)
     - step_mv
     - range_mv
     - vce_max_v
   * - typ
     - 1.04
     - 26.53
     - 1.33
     - 27.59
     - 1.33
     - 26.53
     - 1.313
   * - slow
     - 1.20
     - 31.65
     - 1.93
     - 33.18
     - 1.93
     - 31.65
     - 1.341
   * - fast
     - 0.96
     - 23.70
     - 1.29
     - 24.26
     - 1.29
     - 23.70
     - 1.280
   * - cold_low
     - 1.00
     - 25.12
     - 1.23
     - 26.30
     - 1.23
     - 25.12
     - 1.382

Both methods meet both rows at every corner, and the Vce row is met. The clocked method moves the threshold 2 to 8 % further than the DC walk, most at slow, so its shifts at the end codes lie up to 2.5 mV beyond the DC ones and its largest step, cmp_hi's from 0 to -1 at slow, is 1.93 mV against 1.15 mV in DC; that step spans 1.125 units (MTK). With 14 ns of warm-up, code 0 reads with the codes about it at typ and fast; at slow it still sits 0.3 to 0.7 mV above the line through ±1. The margin of trim_step at slow is 0.07 mV.

Each cell draws 4.63 to 4.74 mA at code +0 over the corners, against 4.60 mA predicted (the preamplifier, master and slave tails, the base levels and the standing current).
