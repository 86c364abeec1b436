# Corner crossings

The locked corners pair slow devices with 1.08 V and 0 C, and fast devices with 1.32 V and 100 C, and run sf and fs at those same two ends. The specification's ranges (1.08 to 1.32 V, 0 to 100 C, five process corners) also allow the ten crossings below. They are run outside CI with the two shortest benches that hold every block: bench `row` for the match row with its precharge, senses, searchline drivers and control drivers, and bench `write` for the wordline driver, the write drivers and the latches under 16 rows of bitline load. A crossing keeps the resistor, capacitor and bipolar corners of the locked corner that it starts from.

| Crossing | Process | Supply (V) | Temperature (C) | Started from |
|---|---|---|---|---|
| `ss_1v32_0c` | ss | 1.32 | 0 | ss_cold |
| `ss_1v08_100c` | ss | 1.08 | 100 | ss_cold |
| `ff_1v08_100c` | ff | 1.08 | 100 | ff_hot |
| `ff_1v32_0c` | ff | 1.32 | 0 | ff_hot |
| `sf_1v32_0c` | sf | 1.32 | 0 | sf_cold |
| `sf_1v08_100c` | sf | 1.08 | 100 | sf_cold |
| `sf_1v32_100c` | sf | 1.32 | 100 | sf_cold |
| `fs_1v08_100c` | fs | 1.08 | 100 | fs_hot |
| `fs_1v32_0c` | fs | 1.32 | 0 | fs_hot |
| `fs_1v08_0c` | fs | 1.08 | 0 | fs_hot |

`make crossings JOBS=2` runs every crossing with `signoff sim signoff/tcam.toml row write --samples 0` and the supply or temperature given with `--at`, each into its own folder under `build/crossings`. The figures below come from that run on commit a9f3988, and the locked-corner lines from `signoff sim signoff/tcam.toml row write --samples 0 -j 2` on the same commit. That commit holds the lighter `gate_lp` swing of `ml_precharge` (commit 1cc3e00), which the run of commit 5589dc2 did not. Against that run the main precharge takes up to 8 ps longer (ss_cold) and the precharge overlap is up to 1 ps nearer zero, and every other figure moved by at most 2 ps or 1 mV. Every figure is from the dense drawn row (`make gds`), extracted by Magic inside `signoff sim`, with the schematic drivers and kit buffers. `signoff sim` marks its rows "met on the schematic" because each bench also holds schematic cells, but each run's `cells.spice` holds `match_row` as extracted by Magic.

## Row bench

| Corner | Single-bit miss (ns) | Match margin (mV) | Decision margin (mV) | Wrong decisions | Precharge overlap (ps) | Precharge (ns) | Pin to match (ns) | Sense trip (mV) | Searchline rise (ps) | Bench buffers (ns) | Drift before the first search (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `ss_1v32_0c` | 0.355 | 636 | 636 | 0 | -55 | 0.534 | 0.799 | 683 | 252 | 0.123 | 0.8 |
| `ss_1v08_100c` | 0.569 | 490 | 490 | 0 | -92 | 0.852 | 1.328 | 568 | 388 | 0.195 | 5.8 |
| `ff_1v08_100c` | 0.338 | 513 | 513 | 0 | -52 | 0.515 | 0.748 | 561 | 244 | 0.125 | 1.2 |
| `ff_1v32_0c` | 0.230 | 645 | 645 | 0 | -36 | 0.354 | 0.506 | 674 | 173 | 0.087 | 1.9 |
| `sf_1v32_0c` | 0.291 | 601 | 601 | 0 | -46 | 0.422 | 0.638 | 718 | 191 | 0.102 | 0.7 |
| `sf_1v08_100c` | 0.447 | 465 | 465 | 0 | -72 | 0.637 | 1.001 | 605 | 276 | 0.152 | 0.2 |
| `sf_1v32_100c` | 0.312 | 587 | 587 | 0 | -47 | 0.450 | 0.675 | 729 | 208 | 0.107 | 2.2 |
| `fs_1v08_100c` | 0.424 | 545 | 523 | 0 | -65 | 0.706 | 0.977 | 523 | 352 | 0.158 | 0.8 |
| `fs_1v32_0c` | 0.278 | 680 | 639 | 0 | -44 | 0.453 | 0.626 | 639 | 235 | 0.107 | 1.2 |
| `fs_1v08_0c` | 0.413 | 557 | 518 | 0 | -68 | 0.686 | 0.983 | 518 | 342 | 0.161 | 0.2 |
| locked tt | 0.342 | 579 | 579 | 0 | -55 | 0.530 | 0.776 | 619 | 255 | 0.126 | 0.2 |
| locked ss_cold | 0.571 | 507 | 507 | 0 | -96 | 0.850 | 1.360 | 562 | 379 | 0.198 | 6.1 |
| locked ff_hot | 0.250 | 630 | 630 | 0 | -36 | 0.377 | 0.539 | 687 | 187 | 0.091 | 2.7 |
| locked sf_cold | 0.446 | 480 | 480 | 0 | -76 | 0.631 | 1.021 | 596 | 268 | 0.155 | 0.3 |
| locked fs_hot | 0.302 | 671 | 644 | 0 | -45 | 0.490 | 0.667 | 644 | 254 | 0.112 | 3.1 |

The single-bit miss runs from the searchline edge to the sense trip, the worse of the fast and the low-power search. The match margin is the lowest matching segment above the trip at the end of evaluation, and the decision margin is the nearest that any segment, matching or missing, comes to the trip. The precharge overlap compares the precharge gate at 70% of the supply with the first searchline at 10%, with the precharge pins 0.25 ns behind the enables, so a negative figure means that the precharge is off first. The precharge time runs from the precharge pin at half supply to the segment at 90%. Pin to match runs from the `sl_en_main` pin to `match` at half supply for a single-bit miss, and the bench buffers are the kit buffers' share of the same path in the search bench. The drift is the largest change of any latch node, compare-stack node, segment, sense output or `match` in the 0.5 ns before the searchline enables rise.

## Write bench

| Corner | Bits wrong after a write | Flip time (ns) | Last flip to wordline fall (ns) | Wordline pulse (ns) |
|---|---|---|---|---|
| `ss_1v32_0c` | 0 | 0.090 | 2.42 | 2.51 |
| `ss_1v08_100c` | 0 | 0.147 | 2.36 | 2.51 |
| `ff_1v08_100c` | 0 | 0.087 | 2.42 | 2.51 |
| `ff_1v32_0c` | 0 | 0.057 | 2.45 | 2.51 |
| `sf_1v32_0c` | 0 | 0.075 | 2.43 | 2.51 |
| `sf_1v08_100c` | 0 | 0.117 | 2.39 | 2.51 |
| `sf_1v32_100c` | 0 | 0.077 | 2.43 | 2.51 |
| `fs_1v08_100c` | 0 | 0.109 | 2.40 | 2.51 |
| `fs_1v32_0c` | 0 | 0.070 | 2.44 | 2.51 |
| `fs_1v08_0c` | 0 | 0.113 | 2.40 | 2.51 |
| locked tt | 0 | 0.090 | 2.42 | 2.51 |
| locked ss_cold | 0 | 0.153 | 2.36 | 2.51 |
| locked ff_hot | 0 | 0.059 | 2.44 | 2.50 |
| locked sf_cold | 0 | 0.120 | 2.39 | 2.51 |
| locked fs_hot | 0 | 0.072 | 2.43 | 2.51 |

The flip time runs from the wordline at half supply to the last of the 24 latches crossing over, every latch preset to the opposite of its write.

## Results

Every crossing meets every row that the locked corners are held to: a single-bit miss within 1.5 ns, a matching segment at least 150 mV above its trip, no wrong decision, the precharge off before the first searchline rises, pin to match within the 1.40 ns that the project row pin_to_match_constraint holds at the nominal corners, and no bit wrong after a write. No run stopped, and the operating point of every run converged through gmin stepping.

The slowest single-bit miss is still at the locked ss_cold corner (0.571 ns, 38% of its limit), and `ss_1v08_100c` is the slowest crossing, 1 ps faster. The same two hold the longest pin to match, 1.360 ns at ss_cold and 1.328 ns at `ss_1v08_100c`, so the slow corner stays cold. Pin to match is the figure nearest its limit, 40 ps under it at ss_cold. The smallest match margin of all corners and crossings is at `sf_1v08_100c` (465 mV, three times its 150 mV floor), because hot compare stacks leak against the slow keeper at low supply. The precharge turns off 36.3 ps before the first searchline rises at `ff_1v32_0c` and at ff_hot, and earlier everywhere else. The slowest write is at ss_cold (0.153 ns), with 2.36 ns of the wordline pulse left after the last flip. The locked ss_cold corner therefore stays the worst case for delay and for writes, and `sf_1v08_100c` is the worst case for the match margin.

## Full array

The search bench was not rerun at any crossing on the dense row. The only full-array run at a crossing, at `ss_1v08_100c`, was made on the first drawing (commit ff50309) and no longer describes the macro.

## Operating point of the row bench

The row bench presets the latches through `.ic` and starts the main segment charged, held at the supply through the operating point, as a match leaves it. While `pch_main` is low the segment's keeper loop is bistable. The deck of commit d02f7af gave the segment only a first guess (discharged), so the operating point of mismatch sample 27 at ff_hot lost Newton, gmin and source stepping and fell back to a transient operating point, and at the locked corners the segment was charged only in the precharge phase just before the first search. With the segment held, every operating point converges through gmin stepping, with every latch, both segments and `match` in the expected state: the five locked corners, the ten crossings, and the 40 mismatch samples at ss_cold and at ff_hot that CI runs (`signoff sim signoff/tcam.toml row --corner ss_cold,ff_hot --samples 40 -j 2` on commit a9f3988). In that run no sample gave a wrong decision, the smallest match margin was 453.4 mV (ss_cold, sample 31) and 572.1 mV at ff_hot, the single-bit miss at ss_cold ranged from 0.530 to 0.693 ns, and no sample drifted more than 9.1 mV before the first search.

| Figure, bench `row` | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drift before the first search, discharged start (mV) | 132.5 | 1115.8 | 28.4 |
| Drift before the first search, commit 5589dc2 (mV) | 0.2 | 5.6 | 2.7 |
| Drift before the first search, commit a9f3988 (mV) | 0.2 | 6.1 | 2.7 |
| Single-bit miss, commit d02f7af (ns) | 0.340 | 0.568 | 0.249 |
| Single-bit miss, commit 5589dc2 (ns) | 0.342 | 0.571 | 0.250 |
| Single-bit miss, commit a9f3988 (ns) | 0.342 | 0.571 | 0.250 |
| Pin to match, commit d02f7af (ns) | 0.772 | 1.349 | 0.537 |
| Pin to match, commit 5589dc2 (ns) | 0.776 | 1.359 | 0.539 |
| Pin to match, commit a9f3988 (ns) | 0.776 | 1.360 | 0.539 |

The discharged-start lines come from the deck of commit 5589dc2 with the earlier start restored, which gives exactly the figures of d02f7af. At ss_cold that start left the main sense output and `match` still switching 0.5 ns before the first search, and the compare-stack nodes of the main segment at 0.59 V against 0.79 V when settled. The first search then had less charge to remove, and its single-bit miss read 2 ps early and its pin to match 11 ps early. Every other figure of the row bench moved by less than 2 ps or 1 mV. The lines of commit a9f3988 come from the locked-corner run above, with the held start and the lighter `gate_lp` swing. There the drift that remains is the main segment recovering from a dip of 13 to 16 mV as its own precharge turns on, and the compare-stack nodes following it.

In the same 40 samples at ss_cold, pin to match ranged from 1.300 to 1.510 ns (sample 19), and 17 samples lie above 1.40 ns. No sample exceeds the 1.55 ns that the project row pin_to_match_mismatch holds over these samples, and the flow's match constraint takes that larger limit as its row delay. On the deck of commit 5589dc2 the start of the bench moved these figures by about 10 ps (sample 2 gave 1.437 ns with the discharged start and 1.449 ns with the held one), so most of them would lie above 1.40 ns with the earlier start as well. The project row pin_to_match_constraint holds 1.40 ns at the nominal corners only, and the samples at ff_hot stay under 0.57 ns.
