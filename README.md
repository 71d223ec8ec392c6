# kumcml

kumcml sizes current-mode-logic (CML) blocks on the IHP SG13G2 process and writes their netlists and layouts. Switching stages use npn13G2, tail and bias mirrors use sg13_hv_nmos, and loads use rppd. The tool proves itself on one block, a full-rate 4PAM decision-feedback equalizer slice with a direct first tap, at 2.5 V and 5 GS/s. This release holds the first cells of that slice, the two master-slave latch comparators `cmp_thr` (+67 mV embedded threshold, also used as the -67 mV comparator with its inputs and outputs swapped) and `cmp_zero` (0 mV), each with its offset-trim DAC.

## Use

```
kumcml size latch --swing 300m --rate 5G --threshold +67m -o build/cmp_thr
kumcml size latch --swing 300m --rate 5G --threshold 0 --regen 8 -o build/cmp_zero
kumcml emit spice build/cmp_thr
kumcml emit gds build/cmp_thr
```

`size latch` writes the sized cell as `cell.json` and prints its predictions at every corner of the specification (typ, slow, fast, cold_low): the tail currents of master and slave, R_L of the slave and of the master, the sense pair's instance plan, the static threshold with its r_e and self-heating terms, the clocked threshold, the offset sigma with the share of the sense pair, the regenerative pair and the loads, the input capacitance at balance, the clock-to-output delay, the trim DAC's LSB current, its step at the centre and end codes and its range for each sign, the supply current, and the operating-point Vce of every npn13G2 against a 1.3 V design rule. `--sense 4:38` sets the sense pair's instance counts, `--regen 8` the regenerative pair's instances a side (4 by default), `--master-swing` the master's swing (0.4 of the output swing by default) and `--master-tail` the master's tail current (twice `--tail` by default). `--degeneration 50` puts an rppd of that many ohms in the small sense side's emitters; it is off by default, because it did not narrow the threshold's spread over the corners (Design review findings, Review of a change to the threshold scheme).

The latch is a static CML master-slave pair with the ports INP/INN, CKP/CKN, OUTP/OUTN, VBN (the bias mirror's gate), TR0 to TR5 (the static trim code, 0 or VDD), VDD and VSS. The master tracks while CKN is high, so the decision is taken at the CKP rising edge. An unequal sense pair embeds the threshold, devices held off with base and emitter on VDD balance the collector capacitance of its two outputs, neutralising junctions cancel the slave's kickback into the master, and the master runs at twice the slave's current so that it keeps little of the last decision. The trim DAC is a sign and 5-bit magnitude current DAC into the master's outputs (TR5 high for a negative code, which lowers the threshold); its current flows only while the master tracks. The design notes in doc/ hold the details: Offset-trim DAC describes the DAC and its bench, Design review findings lists the findings behind these choices, Offset budget of the comparators splits the offset by device group, and Comparator bench cost records what the comparator bench costs. `emit spice` and `emit gds` write the subcircuit and the layout from that file only. Figures take SI suffixes (300m, 5G, +67m). Bad input gives one line on stderr, exit status 2, and no file.

`kumcml characterise npn13G2 --corners typ,fast,slow` runs the kit's npn13G2 in ngspice for Nx = 1 to 10 over collector currents from 10 uA to 3 mA an emitter at Vce = 1.0 V, one ngspice run a corner and Nx spread over the cores, and writes a table of Vbe, beta, gm, Cbe, Cbc and fT a corner (`npn13G2_CORNER.csv`) with a plot of fT and gm. The sizing reads the committed tables in data/characterisation for the HBT's capacitances and transit time; `make tables` writes them and the plots in doc/characterisation, and the design note npn13G2 characterisation describes the method and the checks.

`kumcml check layout build/cmp_thr build/cmp_zero` reads each cell's GDS and fails when the centroids of the two sides of a match group differ by more than 0.1 um in x or y, when a row of a group does not start and end with a dummy, or when the GDS or one of a group's instances is missing.

`python3 -m kumcml.benches.contributors --cells CELLS.spice --corner slow --samples 16 -o build/contributors` runs the comparator bench with the kit's mismatch on one device group at a time and prints each group's offset sigma, and with the group `all` each group's share of the variance.

## Build and check on a fresh machine

```
make
make check
```

`make` installs the package, builds the npn13G2 tables into build/characterisation (which signoff holds to the committed ones) and every netlist and layout into build/. `make check` runs the tests with pytest and the layout matching check on every built cell, then `signoff run signoff/dfe_slice.toml`, then prints the sizing predictions (thresholds, clock-to-output delay, offset sigma, trim step and range, supply current) beside the sign-off figures with a list of those that differ by more than 20 %.

The project needs the machine's own tools: `signoff` (the sign-off command), ngspice, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a signoff run whose last line is `SIGNOFF PASS` is signed off. Until then, every row, cell, view and fault that is not yet built or not yet met stands in signoff/pending, which CI prints after every run.

## Layout of the repository

| folder | contents |
| --- | --- |
| kumcml/ | the package: command line, units, kit data, typed cells, sizing, netlist and layout writers, checks |
| benches/ | ngspice decks that signoff runs |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | pytest tests, with test inputs in tests/cases/ and planted faults in tests/faults/ |
| data/ | the committed npn13G2 characterisation tables, which the sizing reads |
| doc/ | design notes, the design review table and the characterisation plots |
