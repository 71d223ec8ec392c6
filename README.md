# kumcml

kumcml sizes current-mode-logic (CML) blocks on the IHP SG13G2 process and writes their netlists and layouts. Switching stages use npn13G2, tail and bias mirrors use sg13_hv_nmos, and loads use rppd. The tool proves itself on one block, a full-rate 4PAM decision-feedback equalizer slice with a direct first tap, at 2.5 V and 5 GS/s. This release holds the cells that sit on the slice's summing node: the two comparators `cmp_thr` (+67 mV embedded threshold, also used as the -67 mV comparator with its inputs and outputs swapped) and `cmp_zero` (0 mV), each a clock-free CML preamplifier with its offset-trim DAC followed by a master-slave latch, the `summer` that converts the input to current into the summing node's loads, the sign-select `xor`, and the `tap_unit`, a steering pair on a 5-bit current DAC.

## Use

```
kumcml size dfe --levels 4 --taps 1 --isi 0.5 --sense 6:51 -o build/dfe
kumcml emit spice build/dfe/summer
kumcml emit gds build/dfe/summer
kumcml size latch --swing 300m --rate 5G --threshold +67m -o build/cmp_thr
```

`size dfe` sizes the slice's cells and writes each into a folder of its own under the output folder (cmp_thr, cmp_zero, summer, xor, tap_unit, each with its `cell.json`), with `predictions.txt` beside them. It sizes the two comparators through the latch sizing (`--sense` sets the threshold comparators' preamplifier pair, `--zero-regen` cmp_zero's regenerative pair, 8 by default, and `--swing` and `--rate` both), takes the summing node's load from those sized cells and chooses R_S so that the node's f-3dB is 6 GHz at the worst corner and node level (0, ±33.3 and ±66.7 mV, the tap off and at its code). The summer's tail sets 360 mV across R_S, its degeneration gives a gain of 1 at typ, and its pair has as many separate Nx = 1 instances as keep its offset sigma at slow under 2 mV. The tap DAC's LSB is a fifteenth of the tap current that cancels an ISI of 0.5, so the code is 30 times the ISI (15 at `--isi 0.5`). It prints at every corner R_S, the node's capacitance at 6 GHz on each side with the comparators' Miller term, the Miller conductance, 1 / (2 pi R_S C_S) and the f-3dB that the node's admittance gives at the worst level, the tap LSB, code and current, the summer's offset sigma, the trim range that each comparator's threshold error and three sigmas of its own and the summer's offsets need beside the range it has, the slice current and power, and the operating-point Vce of every npn13G2 of the five cells against the 1.3 V design rule. It refuses levels other than 4, taps other than 1, an ISI outside 0 to 1, and it notes a comparator whose trim range falls short of that need.

`size latch` sizes one comparator on its own. It writes the sized cell as `cell.json` and prints its predictions at every corner of the specification (typ, slow, fast, cold_low): the tail currents and loads of the preamplifier, master and slave, the preamplifier's sense pair, its threshold with the nF VT ln N, r_e and self-heating terms, the preamplifier's gain and time constant tau_P with the capacitance on each of its outputs, the offset sigma split into the preamplifier's pair, its loads and the latch's terms over the gain, the input capacitance at balance and at 6 GHz, the R_S that the large side implies for a 6 GHz summing node at cold_low and the slice current and power at fast that it costs, the clock-to-output delay, the trim DAC's LSB current, its steps at the centre and end codes and its range for each sign, the supply current, and the operating-point Vce of every npn13G2 against a 1.3 V design rule. The preamplifier's load is chosen for a gain of 3.5 at slow; the sizing refuses a design whose gain at slow falls under 3.4, whose tau_P at slow exceeds 25 ps at 5 GS/s (scaled with the rate), or whose trim range falls under 20 mV at any corner, and says which limit failed. `--sense 6:52` sets the preamplifier's sense pair (small side first), `--pre-tail` its tail current (2.5m by default), `--regen 8` the latch's regenerative pair instances a side (4 by default), `--master-swing` the master's swing (0.4 of the output swing by default) and `--master-tail` the master's tail current (`--tail` by default).

The comparator has the ports INP/INN, CKP/CKN (the clock, 0.15 V either side of VDD - 0.92 V, at which every figure here was measured; the clock pair's collector-emitter voltage rises one for one as that level falls), OUTP/OUTN, VBN (the bias mirror's gate), TR0 to TR5 (the static trim code, 0 or VDD), VDD and VSS. The preamplifier's unequal sense pair of separate Nx = 1 instances embeds the threshold, and its outputs PP/PN drive the master's equal sense pair directly. The master tracks while CKN is high, so the decision is taken at the CKP rising edge; neutralising junctions cancel the slave's kickback into the master. The trim DAC is a static sign and 5-bit magnitude current DAC into the preamplifier's loads (TR5 high for a negative code, which lowers the threshold); nothing in it is clocked. The typed cell lists the preamplifier as a part with its own ports. The design notes in doc/ hold the details: Offset-trim DAC describes the DAC and its bench, Design review findings lists the findings behind these choices, Offset budget of the comparators splits the offset by device group, and Comparator bench cost records what the benches cost. `emit spice` and `emit gds` write the subcircuit and the layout from that file only. Figures take SI suffixes (300m, 5G, +67m); a negative threshold is written `--threshold=-67m`. Bad input gives one line on stderr, exit status 2, and no file.

`kumcml characterise npn13G2 --corners typ,fast,slow` runs the kit's npn13G2 in ngspice for Nx = 1 to 10 over collector currents from 10 uA to 3 mA an emitter at Vce = 1.0 V, one ngspice run a corner and Nx spread over the cores, and writes a table of Vbe, beta, gm, Cbe, Cbc and fT a corner (`npn13G2_CORNER.csv`) with a plot of fT and gm. The sizing reads the committed tables in data/characterisation for the HBT's capacitances and transit time; `make tables` writes them and the plots in doc/characterisation, and the design note npn13G2 characterisation describes the method and the checks.

The summer has the ports INP/INN, SUMP/SUMN (the summing node, on its rppd loads R_S), VBN, VDD and VSS; SUMP - SUMN follows INP - INN at a gain of 1, with the input common mode at VDD - 0.40 V. The XOR has DP/DN (the comparator's decision), XP/XN, TAPSGN, VBN, VDD and VSS; with TAPSGN low XP - XN follows DP - DN, with TAPSGN high it is inverted, and a 20 uA bleed holds each upper common emitter. The tap unit has XP/XN, SUMP/SUMN, TAP0 to TAP4, VBN and VSS; XP high steers its DAC current into SUMP, which pulls SUMP down, so with TAPSGN low a high decision lowers the node, which cancels a positive post-cursor. Design note Summing node, summer and tap describes the three cells and their benches.

`kumcml check layout build/dfe/cmp_thr build/dfe/summer` reads each cell's GDS and fails when the centroids of the two sides of a match group differ by more than 0.1 um in x or y, when a row of a group does not start and end with a dummy, or when the GDS or one of a group's instances is missing.

`python3 -m kumcml.benches.contributors --cells CELLS.spice --corner slow --samples 16 -o build/contributors` runs the comparator bench with the kit's mismatch on one device group at a time (pre_sense, pre_load, trim, sense, regen, load, clock, neutral, tail, slave) and prints each group's offset sigma, and with the group `all` each group's share of the variance.

## Build and check on a fresh machine

```
make
make check
```

`make` installs the package, builds the npn13G2 tables into build/characterisation (which signoff holds to the committed ones), sizes the slice's cells with `size dfe` into build/dfe and writes every netlist and layout there. `make check` runs the tests with pytest and the layout matching check on every built cell, then `signoff run signoff/dfe_slice.toml`, then prints the sizing predictions (thresholds, clock-to-output delay, the preamplifiers' gain and tau_P, offset sigma, trim step and range, supply current, the summing node's f-3dB, R_S and the tap LSB's step) beside the sign-off figures with a list of those that differ by more than 20 %. It fails when the preamplifier's predicted gain or tau_P at slow or cold_low lies more than 1.5 times from the preamp bench on the extracted cells.

The project needs the machine's own tools: `signoff` (the sign-off command), ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a signoff run whose last line is `SIGNOFF PASS` is signed off. Until then, every row, cell, view and fault that is not yet built or not yet met stands in signoff/pending, which CI prints after every run.

## Layout of the repository

| folder | contents |
| --- | --- |
| kumcml/ | the package: command line, units, kit data, typed cells, sizing, netlist and layout writers, checks |
| benches/ | ngspice decks that signoff runs, and the bisection subcircuit that the comparator and trim decks include |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest tests, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| data/ | the committed npn13G2 characterisation tables, which the sizing reads |
| doc/ | design notes, the design review table and the characterisation plots |
