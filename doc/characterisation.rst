npn13G2 characterisation
========================

``kumcml characterise npn13G2`` measures the kit's npn13G2 in ngspice and writes one table a corner,
``data/characterisation/npn13G2_CORNER.csv``, with a plot of fT and gm beside it. The sizing layer reads the
committed tables for the HBT's capacitances and transit time, and ``make`` builds them again into
build/characterisation, where signoff's rebuilt check holds the committed tables to them.

Use
---

::

   kumcml characterise npn13G2 --corners typ,fast,slow
   kumcml characterise npn13G2 --corners typ --nx 4 -o build/one --jobs 2
   make tables      # the committed tables in data/characterisation and the plots in doc/characterisation

``--corners`` takes the specification's corners (typ, slow, fast, cold_low; all four by default), ``--nx``
emitter counts from 1 to 10 (``1-10`` by default, or a list such as ``1,2,8``), ``--jobs`` the ngspice runs at
once (one a core by default), ``-o`` the tables' folder, ``--plots`` the plots' folder (the tables' by default)
and ``--work`` the run folders, one for each corner and Nx. Each ngspice run is held to one thread, and the
command prints a line as each run ends. An unknown device or kit, an unknown or repeated corner, an Nx outside
1 to 10 or an unset PDK_ROOT gives one line on stderr, exit status 2 and no file. A failed ngspice run, a log
cut short, an unreadable or missing line, or a point whose collector current or Vce is off its target is an
error; no table or plot is written unless every run succeeded, and then all are moved into place together.

Method
------

For each corner (the kit's HBT section of that corner and its temperature) and each Nx, one deck steps the
collector current per emitter over 25 points, log-spaced from 10 uA to 3 mA, at Vce = 1.0 V:

- A first instance finds the base-emitter voltage: its base is grounded, an ideal source draws its emitter
  current and a controlled source holds its collector 1.0 V above its emitter. The emitter current is scaled
  once by the ratio of the target to the collector current found, so that the collector carries the target
  within 0.1 % (the run fails otherwise).
- A second instance is driven by ideal sources at that base-emitter voltage and at Vce = 1.0 V. Its DC
  currents give Vbe, beta = I_c / I_b and the table's I_c. An AC volt on its base gives y11 and y21 at 13
  frequencies from 100 MHz to 100 GHz, and one on its collector y12 at 1 GHz.
- gm is Re(y21) at 1 GHz, above the thermal pole (rth cth of about 5 ns) and far below fT. Cbc is
  -Im(y12) / omega and Cbe is Im(y11) / omega - Cbc, both at 1 GHz, so Cbe holds the depletion and diffusion
  charges and the extrinsic overlap.
- fT is f |h21(f)|, h21 = y21 / y11, at the swept frequency whose |h21| lies nearest 10 on a logarithmic scale:
  well above f_T / beta and well below fT, the usual single-frequency extrapolation. The table gives that
  frequency in its f_h21_hz column.

A first version drove one instance through 1 F and 1 H elements; their admittances, some 10^15 times the
device's, rounded Im(y11) to a few digits and put steps into Cbe. No large element is left in the measured
instance's circuit. ngspice's gmin and source stepping may rescue an operating point on the way, with warnings
in the run's stderr; a point whose analyses failed leaves an error and a missing line, which fails the run.

The whole characterisation, four corners and Nx = 1 to 10 (40 ngspice runs), took 9.7 s of wall time on this machine's eight cores with eight workers (2026-12-21, 281 % of one core on average, as each run lasts about a second); ``make`` in the clean-clone CI run of c71050e, tables included, took 38 s.

Each table's first line names its generator and the command that makes that table; the second names the
columns: nx, ic_per_emitter_a, ic_a, vbe_v, vce_v, beta, gm_s, cbe_f, cbc_f, ft_hz, f_h21_hz.

Figures
-------

From the committed tables (``make tables``, 2026-12-21), Nx = 4:

.. list-table::
   :header-rows: 1

   * - corner
     - peak fT (GHz)
     - at (mA an emitter)
     - beta over the sweep
     - Cbe at 10 uA and 3 mA an emitter (fF)
     - Cbc (fF)
   * - typ
     - 347.3
     - 2.37
     - 353 to 800
     - 11.3, 35.8
     - 7.21 to 7.73
   * - slow
     - 261.5
     - 2.37
     - 140 to 319
     - 12.9, 39.9
     - 7.90 to 8.96
   * - fast
     - 447.3
     - 2.37
     - 808 to 1845
     - 9.6, 34.6
     - 6.56 to 6.90
   * - cold_low
     - 304.6
     - 2.37
     - 244 to 559
     - 13.2, 34.1
     - 7.83 to 8.46

The peak fT per emitter hardly moves with Nx (346.8 GHz for Nx = 1 and 347.5 for Nx = 10 at typ). The peak
lies inside the sweep at 2.37 mA an emitter, one point below its top.

Checks (tests/test_characterise.py)
-----------------------------------

- Against the SG13G2 process specification, section 3.1 (npn13G2): the typ peak fT of Nx = 4, 347.3 GHz, is
  above the 300 GHz minimum and within 10 % of the 350 GHz target, and beta lies within 300 to 1200 over the
  typ sweep up to the peak fT. The figures are those the issue quotes from that section; the PDF could not be
  read on this machine.
- gm against I_c / (nF VT) at 10 uA an emitter, nF from the kit's model card, within 2 %: **a listed miss**.
  The table's gm is 2.03 % below it for Nx = 1, 4 and 10. The emitter resistance takes 1.1 % of that, the
  reverse Early effect (VER = 5.3 V) about 0.6 % and high injection about 0.2 %; a second test divides by
  1 + gm r_e and takes off nF VT / (VER - Vbe), and holds gm to that within 0.5 % (0.4 % found).
- fT from h21 against gm / (2 pi (Cbe + Cbc)) at one point (Nx = 4, 40 uA an emitter) within 10 %; Cbc against
  the model card's cjc + cjep + cbco at zero bias (between 0.75 and 1 of it at 0.2 V reverse); Vbe against the
  sizing's large-signal equation within 5 mV.
- One corner and Nx run again by the command reproduce the committed rows exactly.
- The post-processing: a written log of a one-pole device gives its fT, beta and Cbc; the |h21| nearest 10 is
  picked from two unequal candidates in both orders; a collector current or Vce just inside and just past its
  0.1 % or 1 mV tolerance; a log cut before its end line, a point without y12 or a frequency, an extra field, a
  nan, a wrong count, a line after the end and an unknown line each fail.
- The sizing's table reader: a value at a row and halfway in log current between rows, a current just outside
  the table in either direction, the peak fT from rows in both orders, a missing table, a garbled number and a
  missing Nx.

The sizing from the tables
--------------------------

``size latch`` takes from the table of each corner, interpolated linearly in the logarithm of the current
between rows, Cbe and Cbc of each sense instance for the input capacitance at balance, and Cbe, Cbc and
1 / (2 pi fT) of the slave's pairs for the clock-to-output delay. A current outside a table is an error, not an
extrapolation. The collector-substrate capacitance cjcp still comes from the model card, as the tables do not
hold it. The table of ``size latch`` keeps its rows; with the tables, C_in at balance fell by about 13 % (the
Cbc at 0.2 V reverse is below the zero-bias sum the model card gave, and Cbe at the sense currents below
2 cje + cbeo + gm tf) and the clock-to-output delay rose by 1 to 1.6 ps (the transit 1 / (2 pi fT) in place of
2 tf).

The prediction miss list of ``make check`` now holds the clock-to-output delay of each comparator, predicted
without a fanout load, against the comparator bench's, which measures it from the clock pair's crossing to the
outputs' crossing wherever a preset turns the last decision over.
