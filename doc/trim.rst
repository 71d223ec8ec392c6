Offset-trim DAC
===============

Each latch comparator carries a sign and 5-bit magnitude current DAC that moves its threshold. The static code TR5..TR0 (0 or VDD) sets it: TR0 to TR4 are the magnitude's bits and TR5 the sign, high for a negative code. A positive code pulls the master output MP down, so the threshold rises; a negative code pulls MN down and lowers it. cmp_lo is cmp_thr with its inputs and outputs swapped, so its positive codes lower the bench's threshold.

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
     - sg13_hv_nmos, w = 4.64 um, l = 1 um; 29.0 uA each, at the master tail's width per ampere
   * - MTX1 .. MTX14
     - dummies of the unit array, all pins on VSS
     - as the units
   * - MTB0 .. MTB4
     - bit switches from TRK to TRDk, gate TRk
     - sg13_hv_nmos, 2^k fingers of 2 um, l = 0.5 um
   * - QTC, QTD
     - clock pair: QTC (base CKN) passes the DAC current from TRS while the master tracks, QTD (base CKP) takes it from TRV while the master holds
     - npn13G2, Nx = 1
   * - QTV, MTV
     - diode from VDD to TRV and its unit bleed, so that QTD's collector stays a diode drop below VDD
     - npn13G2 Nx = 1; one unit source
   * - QKP, QKN
     - sign pair: emitters on TRS, collectors on MP and MN, bases on SGP and SGN
     - npn13G2, Nx = 1
   * - RSP, RSN, MTSP, MTSN, MTG
     - base levels: a unit's current (MTG) through RSP or RSN puts the idle side's base 0.5 V below VDD; TR5 picks the side
     - rppd w = 0.5 um, l = 33.3 um (17.2 kOhm); switches as MTB0
   * - MTIN, MTIP
     - inverter giving TRB, the complement of TR5
     - sg13_hv_nmos 1 um and sg13_hv_pmos 2 um, l = 0.5 um

The trim current flows only while the master tracks. Held through the regenerative phase, it would fight the state that opposes it: with the master's 120 mV swing the regenerative pair holds against only about 0.6 mA at 85 C, below the 0.9 mA full scale. The sign pair keeps the sign switching off the master outputs, which see one collector each, and sets TRS a diode drop below VDD, where QTC stays out of saturation.

Sizing
------

``size latch`` sizes the unit current as the largest whose end-code step at the slow corner stays under 1.5 mV, with the full scale below 45 % of the master tail. With the 2 mA master the full-scale limit decides: 29.0 uA, 0.899 mA at code 31. The predicted DC shift of a code is the change of the sense pair's Vbe difference when the master's outputs are balanced with the trim current added to one side, about 2 nF VT atanh(I_t / I_M) plus the emitter resistances' share. ``size latch`` prints the steps at codes 0 to 1 and 30 to 31 of each sign and the range of each sign at every corner, and refuses a design whose predicted range falls under 20 mV at any corner.

Trim bench
----------

benches/trim.sp instantiates cmp_hi (cmp_thr) and cmp_mid (cmp_zero), each on its own supply source, with one code on both. cmp_lo, which the comparator bench runs as cmp_thr with its inputs and outputs swapped, is left out since 2026-12-21: without mismatch its trim is cmp_hi's mirrored (in the clean-clone CI run of 0b11cc1 its figures lay within 0.15 mV of cmp_hi's), and the third cell made the bench, the longest of the sign-off, half as slow again.

The DC method holds the clock static with the master tracking and walks the code through -31 .. -0 and +0 .. +31 in a transient, 1 ns a code and 2 ns for the change from +15 to +16, which turns over every bit at once (2 ns every code until 2026-12-21). A servo integrates the difference of the master's outputs into each comparator's input on 1 pF at 5 mA/V (2.5 mA/V until 2026-12-21), so the input at the end of each code is that comparator's threshold in track. Each bit reaches the cells through 50 ps of RC. ngspice's DC analysis of three cells was tried first and failed at every corner but fast (singular matrices at the dummies' inner nodes, then a time step too small in the sense pair), so the transient replaces it. The bench also prints each cell's supply current at code +0.

The clocked method bisects each comparator's threshold at codes 0, ±1, ±16, ±30 and ±31 with the 5 GHz clock, after a low and after a high decision in turn, as the comparator bench does, and takes the midpoint. Each search spans ±8 mV in 7 steps (0.125 mV): code 0 about its threshold in the DC walk, which runs first, and every other code about code 0's clocked threshold moved by 0.8 of that code's DC shift, one clock cycle after the code changes (at typ, ten cycles gave the same clocked thresholds at codes 0, 1, 16, 30, 31 and -1 within one step, the change of sign included). A search that never toggles is an error, so each clocked point shows that both decisions are still reached at that code. Until 2026-12-21 the bench also bisected at ±15, searched ±30 mV (code 0 and ±15) or ±12 mV about brackets extrapolated from the codes before, and let each code settle for two cycles; the DC walk still covers the step from 15 to 16.

kumcml/benches/trim.py prints step_mv, the largest change between adjacent codes of the DC walk and between the clocked pairs 0/±1 and ±30/±31; range_mv, the smaller of the two ranges from code 0 to code ±31, each counted in the direction in which the positive codes move the threshold, by both methods; and vce_max_v, the largest collector-emitter voltage of every npn13G2 group in the clocked transient.

With 1 ns for every code (``signoff sim`` after extraction, 2026-12-21) the change from +15 to +16 was still 0.37 to 0.70 mV from settled, against the check's 0.2 mV, and every other code under 0.11 mV with the servo at 5 mA/V. At typ the walk at 1 ns a code (2 ns for +16) and at 2 ns a code gave ranges within 0.2 mV of each other: cmp_hi 29.88 / 29.62 against 29.96 / 29.45 mV up / down, cmp_mid 28.47 / 29.27 against 28.45 / 29.09 mV. How far either lies from the thermal steady state (the instances' time constant is about 5 ns) was not measured.

The DC step of the typ schematic run between codes 30 and 31 of cmp_mid is 1.05 mV, against 0.93 mV from 2 nF VT atanh alone; the emitter resistances and high injection make up most of the difference (tests/test_trim_bench.py).

Figures
-------

After extraction, from ``signoff sim signoff/dfe_slice.toml trim`` on the cells as built (2026-12-20); the clean-clone CI run of 0b11cc1 gave the same step_mv, range_mv and vce_max_v at every corner. Step and range are the worst of cmp_hi, cmp_mid and cmp_lo, from the bench as it was before 2026-12-21.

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
     - 1.16
     - 28.45
     - 2.37
     - 18.04
     - 2.37
     - 18.04
     - 1.268
   * - slow
     - 1.34
     - 33.96
     - 2.55
     - 22.59
     - 2.55
     - 22.59
     - 1.277
   * - fast
     - 1.06
     - 25.58
     - 1.97
     - 15.29
     - 1.97
     - 15.29
     - 1.261
   * - cold_low
     - 1.09
     - 26.76
     - 1.99
     - 18.42
     - 1.99
     - 18.42
     - 1.250

With the bench as it is since 2026-12-21 (cmp_hi and cmp_mid, 1 ns a code, searches of ±8 mV in 7 steps about brackets from the DC walk), ``signoff sim signoff/dfe_slice.toml trim`` after extraction, and the clean-clone CI run of c71050e alike, gave step_mv 2.42 (typ), 2.66 (slow), 2.25 (fast) and 2.14 mV (cold_low), range_mv 17.96, 22.43, 14.94 and 18.17 mV, and vce_max_v 1.277, 1.287, 1.269 and 1.258 V; the DC walk's steps 0.99 to 1.31 mV and ranges 25.6 to 35.7 mV. The clocked figures lie up to 0.28 mV from the table's, two steps of the shorter search, always on the same side of the rows.

The DC walk meets both rows at every corner, and the Vce row is met. The clocked method meets neither: its largest step always lies between codes 0 and -1, and its shift at code 31 is 0.6 to 0.7 of the DC shift. While the master holds, the sign pair's emitter node TRS carries no current and the active cascode recharges it from its master output at the start of the regenerative phase; QTC discharges it again at the next track entry. The design review (finding L12) records the cause and the attempts.

Each cell draws 2.97 to 3.06 mA at code 0 over the corners, against 3.0 mA predicted.
