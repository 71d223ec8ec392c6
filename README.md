# kumcml

kumcml sizes current-mode-logic (CML) blocks on the IHP SG13G2 process and writes their netlists and layouts. Switching stages use npn13G2, tail and bias mirrors use sg13_hv_nmos, and loads use rppd. The tool proves itself on one block, a full-rate 4PAM decision-feedback equalizer slice with a direct first tap, at 2.5 V and 5 GS/s. This release holds the first cells of that slice, the two comparators `cmp_thr` (+67 mV embedded threshold, also used as the -67 mV comparator with its inputs and outputs swapped) and `cmp_zero` (0 mV). Each is a clock-free CML preamplifier with its offset-trim DAC, followed by a master-slave latch.

## Use

```
kumcml size latch --swing 300m --rate 5G --threshold +67m -o build/cmp_thr
kumcml size latch --swing 300m --rate 5G --threshold 0 --regen 8 -o build/cmp_zero
kumcml emit spice build/cmp_thr
kumcml emit gds build/cmp_thr
```

`size latch` writes the sized cell as `cell.json` and prints its predictions at every corner of the specification (typ, slow, fast, cold_low): the tail currents and loads of the preamplifier, master and slave, the preamplifier's sense pair, its threshold with the nF VT ln N, r_e and self-heating terms, the preamplifier's gain and time constant tau_P with the capacitance on each of its outputs, the offset sigma split into the preamplifier's pair, its loads and the latch's terms over the gain, the input capacitance at balance and at 6 GHz, the R_S that the large side implies for a 6 GHz summing node at cold_low and the slice current and power at fast that it costs, the clock-to-output delay, the trim DAC's LSB current, its steps at the centre and end codes and its range for each sign, the supply current, and the operating-point Vce of every npn13G2 against a 1.3 V design rule. The preamplifier's load is chosen for a gain of 3.5 at slow; the sizing refuses a design whose gain at slow falls under 3.4, whose tau_P at slow exceeds 25 ps at 5 GS/s (scaled with the rate), or whose trim range falls under 20 mV at any corner, and says which limit failed. `--sense 6:52` sets the preamplifier's sense pair (small side first), `--pre-tail` its tail current (2.5m by default), `--regen 8` the latch's regenerative pair instances a side (4 by default), `--master-swing` the master's swing (0.4 of the output swing by default) and `--master-tail` the master's tail current (`--tail` by default).

The comparator has the ports INP/INN, CKP/CKN, OUTP/OUTN, VBN (the bias mirror's gate), TR0 to TR5 (the static trim code, 0 or VDD), VDD and VSS. The preamplifier's unequal sense pair of separate Nx = 1 instances embeds the threshold, and its outputs PP/PN drive the master's equal sense pair directly. The master tracks while CKN is high, so the decision is taken at the CKP rising edge; neutralising junctions cancel the slave's kickback into the master. The trim DAC is a static sign and 5-bit magnitude current DAC into the preamplifier's loads (TR5 high for a negative code, which lowers the threshold); nothing in it is clocked. The typed cell lists the preamplifier as a part with its own ports. The design notes in doc/ hold the details: Offset-trim DAC describes the DAC and its bench, Design review findings lists the findings behind these choices, Offset budget of the comparators splits the offset by device group, and Comparator bench cost records what the benches cost. `emit spice` and `emit gds` write the subcircuit and the layout from that file only. Figures take SI suffixes (300m, 5G, +67m); a negative threshold is written `--threshold=-67m`. Bad input gives one line on stderr, exit status 2, and no file.

`kumcml characterise npn13G2 --corners typ,fast,slow` runs the kit's npn13G2 in ngspice for Nx = 1 to 10 over collector currents from 10 uA to 3 mA an emitter at Vce = 1.0 V, one ngspice run a corner and Nx spread over the cores, and writes a table of Vbe, beta, gm, Cbe, Cbc and fT a corner (`npn13G2_CORNER.csv`) with a plot of fT and gm. The sizing reads the committed tables in data/characterisation for the HBT's capacitances and transit time; `make tables` writes them and the plots in doc/characterisation, and the design note npn13G2 characterisation describes the method and the checks.

`kumcml check layout build/cmp_thr build/cmp_zero` reads each cell's GDS and fails when the centroids of the two sides of a match group differ by more than 0.1 um in x or y, when a row of a group does not start and end with a dummy, or when the GDS or one of a group's instances is missing.

`python3 -m kumcml.benches.contributors --cells CELLS.spice --corner slow --samples 16 -o build/contributors` runs the comparator bench with the kit's mismatch on one device group at a time (pre_sense, pre_load, trim, sense, regen, load, clock, neutral, tail, slave) and prints each group's offset sigma, and with the group `all` each group's share of the variance.

## Build and check on a fresh machine

```
make
make check
```

`make` installs the package, builds the npn13G2 tables into build/characterisation (which signoff holds to the committed ones) and every netlist and layout into build/. `make check` runs the tests with pytest and the layout matching check on every built cell, then `signoff run signoff/dfe_slice.toml`, then prints the sizing predictions (thresholds, clock-to-output delay, the preamplifiers' gain and tau_P, offset sigma, trim step and range, supply current) beside the sign-off figures with a list of those that differ by more than 20 %. It fails when the preamplifier's predicted gain or tau_P at slow or cold_low lies more than 1.5 times from the preamp bench on the extracted cells.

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
