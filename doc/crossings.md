# Corner crossings

The locked corners pair slow devices with 1.08 V and 0 C, and fast devices with 1.32 V and 100 C, and run sf and fs at those same two ends. The specification's ranges (1.08 to 1.32 V, 0 to 100 C, five process corners) also allow the crossings listed here. They are run outside CI with the two shortest benches that hold every block: bench `row` for the match row with its precharge, senses, searchline drivers and control drivers, and bench `write` for the wordline driver, the write drivers and the latches under 16 rows of bitline load. `make crossings` reruns them all.

Every figure is from the schematic. Nothing here is extracted.

## Row and write benches

| Crossing | Process | Supply (V) | Temperature (C) | Single-bit miss (ns) | Match margin (mV) | Wrong decisions | Precharge overlap (ps) | Bits wrong after a write | Write flip time (ns) |
|---|---|---|---|---|---|---|---|---|---|
| `ss_1v32_0c` | ss | 1.32 | 0 | 0.230 | 612 | 0 | -37 | 0 | 0.082 |
| `ss_1v08_100c` | ss | 1.08 | 100 | 0.386 | 490 | 0 | -69 | 0 | 0.135 |
| `ff_1v08_100c` | ff | 1.08 | 100 | 0.246 | 482 | 0 | -43 | 0 | 0.078 |
| `ff_1v32_0c` | ff | 1.32 | 0 | 0.160 | 604 | 0 | -25 | 0 | 0.052 |
| `sf_1v32_0c` | sf | 1.32 | 0 | 0.193 | 569 | 0 | -36 | 0 | 0.068 |
| `sf_1v08_100c` | sf | 1.08 | 100 | 0.310 | 447 | 0 | -65 | 0 | 0.106 |
| `sf_1v32_100c` | sf | 1.32 | 100 | 0.204 | 548 | 0 | -38 | 0 | 0.069 |
| `fs_1v08_100c` | fs | 1.08 | 100 | 0.304 | 527 | 0 | -43 | 0 | 0.099 |
| `fs_1v32_0c` | fs | 1.32 | 0 | 0.191 | 647 | 0 | -25 | 0 | 0.064 |
| `fs_1v08_0c` | fs | 1.08 | 0 | 0.297 | 541 | 0 | -41 | 0 | 0.105 |
| locked tt | tt | 1.20 | 25 | 0.235 | 552 | 0 | -38 | 0 | 0.082 |
| locked ss_cold | ss | 1.08 | 0 | 0.395 | 504 | 0 | -68 | 0 | 0.142 |
| locked ff_hot | ff | 1.32 | 100 | 0.175 | 581 | 0 | -28 | 0 | 0.053 |
| locked sf_cold | sf | 1.08 | 0 | 0.316 | 465 | 0 | -65 | 0 | 0.111 |
| locked fs_hot | fs | 1.32 | 100 | 0.210 | 631 | 0 | -27 | 0 | 0.064 |

Every crossing meets the limits that the locked corners are held to: a single-bit miss within 1.5 ns, a matching segment at least 150 mV above its trip, no wrong decision, precharge off before the first searchline rises, and no bit wrong after a write. The single-bit miss is the searchline edge to the sense trip, the match margin is the lowest matching segment above the trip at the end of evaluation, and the write flip time runs from the wordline at half supply to the last of the 24 latches crossing over.

The crossing `sf_1v08_100c` gives the smallest match margin of all corners and crossings (447 mV), because hot compare stacks leak against the slow keeper at low supply. The crossing `ss_1v08_100c` is within 10 ps of ss_cold for the miss and the precharge order, so the slow corner stays cold.

The lines were made by `make crossings JOBS=1`, which runs each of these commands once:

```
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner ss_cold --at vdd=1.32 --out build/crossings/ss_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner ss_cold --at temp=100 --out build/crossings/ss_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner ff_hot --at vdd=1.08 --out build/crossings/ff_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner ff_hot --at temp=0 --out build/crossings/ff_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner sf_cold --at vdd=1.32 --out build/crossings/sf_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner sf_cold --at temp=100 --out build/crossings/sf_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner sf_cold --at vdd=1.32 --at temp=100 --out build/crossings/sf_1v32_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner fs_hot --at vdd=1.08 --out build/crossings/fs_1v08_100c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner fs_hot --at temp=0 --out build/crossings/fs_1v32_0c
signoff sim signoff/tcam.toml row write --samples 0 -j 1 --corner fs_hot --at vdd=1.08 --at temp=0 --out build/crossings/fs_1v08_0c
```

A crossing keeps the resistor, capacitor and bipolar corners of the locked corner that it starts from. The locked lines come from `signoff sim signoff/tcam.toml row write --samples 0 -j 2`. The 20 crossing runs took 335 s of CPU in all.

## Full array

The search bench ran once at `sf_1v08_100c`, the crossing with the smallest match margin, with `signoff sim signoff/tcam.toml search --corner sf_cold --at temp=100 -j 1`. It returned 16 of 16 correct searches in fast and low-power mode and 8 of 8 at 250 MHz, with no stored or preset bit wrong. Fast-mode energy was 1.364 pJ and low-power energy 0.969 pJ per search (71.1%), against 1.345 pJ and 0.951 pJ at sf_cold. The run took 670 s of CPU.
