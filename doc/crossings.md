# Corner crossings

The locked corners pair slow devices with 1.08 V and 0 C, and fast devices with 1.32 V and 100 C, and run sf and fs at those same two ends. The specification's ranges (1.08 to 1.32 V, 0 to 100 C, five process corners) also allow the crossings listed here. They are run outside CI with the two shortest benches that hold every block: bench `row` for the match row with its precharge, senses, searchline drivers and control drivers, and bench `write` for the wordline driver, the write drivers and the latches under 16 rows of bitline load. `make crossings` reruns them all.

These runs were made on the design with the gated precharge drivers, with the circuits of commit ff50309, whose clean-clone CI run gives the locked lines from its row and write benches. Every figure here is on the extracted row (`make gds`, extracted by Magic inside `signoff sim`) with the schematic drivers. The `signoff sim` output says "met on the schematic" whenever a bench also holds schematic cells, but each run's `cells.spice` starts with "match_row, extracted by Magic".

## Row and write benches

| Crossing | Process | Supply (V) | Temperature (C) | Single-bit miss (ns) | Match margin (mV) | Wrong decisions | Precharge overlap (ps) | Bits wrong after a write | Write flip time (ns) |
|---|---|---|---|---|---|---|---|---|---|
| `ss_1v32_0c` | ss | 1.32 | 0 | 0.405 | 611 | 0 | -89 | 0 | 0.211 |
| `ss_1v08_100c` | ss | 1.08 | 100 | 0.672 | 485 | 0 | -156 | 0 | 0.344 |
| `ff_1v08_100c` | ff | 1.08 | 100 | 0.415 | 481 | 0 | -83 | 0 | 0.200 |
| `ff_1v32_0c` | ff | 1.32 | 0 | 0.269 | 604 | 0 | -53 | 0 | 0.132 |
| `sf_1v32_0c` | sf | 1.32 | 0 | 0.333 | 569 | 0 | -70 | 0 | 0.175 |
| `sf_1v08_100c` | sf | 1.08 | 100 | 0.538 | 444 | 0 | -115 | 0 | 0.273 |
| `sf_1v32_100c` | sf | 1.32 | 100 | 0.351 | 547 | 0 | -69 | 0 | 0.182 |
| `fs_1v08_100c` | fs | 1.08 | 100 | 0.517 | 524 | 0 | -113 | 0 | 0.253 |
| `fs_1v32_0c` | fs | 1.32 | 0 | 0.325 | 646 | 0 | -69 | 0 | 0.163 |
| `fs_1v08_0c` | fs | 1.08 | 0 | 0.514 | 540 | 0 | -123 | 0 | 0.260 |
| locked tt | tt | 1.20 | 25 | 0.406 | 552 | 0 | -90 | 0 | 0.209 |
| locked ss_cold | ss | 1.08 | 0 | 0.695 | 502 | 0 | -167 | 0 | 0.355 |
| locked ff_hot | ff | 1.32 | 100 | 0.289 | 580 | 0 | -53 | 0 | 0.139 |
| locked sf_cold | sf | 1.08 | 0 | 0.553 | 464 | 0 | -123 | 0 | 0.281 |
| locked fs_hot | fs | 1.32 | 100 | 0.351 | 630 | 0 | -67 | 0 | 0.169 |

Every crossing meets the limits that the locked corners are held to: a single-bit miss within 1.5 ns, a matching segment at least 150 mV above its trip, no wrong decision, precharge off before the first searchline rises with the precharge pins 0.25 ns behind the enables, and no bit wrong after a write. The single-bit miss is the searchline edge to the sense trip, the match margin is the lowest matching segment above the trip at the end of evaluation, and the write flip time runs from the wordline at half supply to the last of the 24 latches crossing over.

The crossing `ss_1v08_100c` has the slowest single-bit miss of the crossings (0.672 ns, 45% of its limit), 23 ps faster than ss_cold, so the slow corner stays cold. The crossing `sf_1v08_100c` gives the smallest match margin of all corners and crossings (444 mV, three times its 150 mV floor), because hot compare stacks leak against the slow keeper at low supply. The miss is the closer of the two to its limit, which makes `ss_1v08_100c` the worst crossing.

The lines were made by `make crossings JOBS=8`, which runs each of these commands once:

```
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner ss_cold --at vdd=1.32 --out build/crossings/ss_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner ss_cold --at temp=100 --out build/crossings/ss_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner ff_hot --at vdd=1.08 --out build/crossings/ff_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner ff_hot --at temp=0 --out build/crossings/ff_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner sf_cold --at vdd=1.32 --out build/crossings/sf_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner sf_cold --at temp=100 --out build/crossings/sf_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner sf_cold --at vdd=1.32 --at temp=100 --out build/crossings/sf_1v32_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner fs_hot --at vdd=1.08 --out build/crossings/fs_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner fs_hot --at temp=0 --out build/crossings/fs_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 8 --corner fs_hot --at vdd=1.08 --at temp=0 --out build/crossings/fs_1v08_0c
```

A crossing keeps the resistor, capacitor and bipolar corners of the locked corner that it starts from.

## Full array

The search bench ran once at `ss_1v08_100c`, the worst crossing, with `signoff sim signoff/tcam.toml search --corner ss_cold --at temp=100 -j 1 --out build/crossings/search_ss_1v08_100c`. It returned 16 of 16 correct searches in fast (200 MHz) and low-power (100 MHz) mode, with no stored or preset bit wrong. At 250 MHz it returned 6 of 8, which misses the stretch row (8 of 8), as ss_cold does. Fast-mode energy was 1.741 pJ and low-power energy 1.267 pJ per search (72.8%), and fast-mode power 0.348 mW at 200 MHz.
