# Drawn macro

`tcam16x12` is assembled by `layout/tcam16x12.py` from the drawn row and the drawn periphery, by abutment alone: the script reads each block's GDS, drops the blocks' own port labels, places the instances and labels the macro's ports. No wire is drawn between blocks, so every line that crosses a block edge is carried by the blocks on both sides. The pitches and the shared tracks are kept in `layout/floorplan.py`, which `tests/test_floorplan.py` holds to the drawn row. `make build/gds/tcam16x12.gds` writes the array, and `signoff/tcam16x12.toml` checks its DRC and LVS and runs its own bench on its extraction.

![The drawn array](tcam16x12.png)

## Floorplan

The 16 rows are stacked above the searchline strip and mirrored in pairs, so rows 0 and 1 share a vdd rail and rows 1 and 2 a vss rail. Row 0 sits as drawn, with its vss rail on the strip. Row 15 is mirrored, so its vss rail faces the write strip above it. Each row's wordline driver abuts the row's right end, with the row's own mirroring.

The column periphery is split between the two ends of each column. Its searchline driver sits below the array in the searchline strip and its write driver above it in the write strip, so the searchlines (Metal4) and the bitlines (Metal2) each leave the array on their own edge and no line crosses another driver. Both strips are drawn with their vss rail on the edge that faces the array, and the write strip is placed mirrored. A column's blocks are flipped with the column's cell, so the Metal4 searchlines and the Metal2 bitlines meet their drivers without a jog. Tie cells fill the strips where the row has its tie columns.

Every row pair's rails meet the others only in the wordline driver column. Each wordline driver carries a Metal4 strap of each supply across its height, joined to its rails by via stacks, so the stacked drivers join every rail of the array. Two end cells below and above the column bring the rails of the searchline and write strips onto the same straps, and the macro's `vdd` and `vss` pins sit on the straps at the bottom edge.

The line drivers sit at the array's left corners, under and over the row ends. Below the row ends, five drivers fill the row end's 13.33 um. `lp_driver`, `pch_main_driver` and `pch_pre_driver` drive the row end's three Metal4 control lines straight up, and `sl_en_main_driver` and `sl_en_pre_driver` drive the two Metal3 enable tracks of the searchline strip. Track A feeds every searchline driver. It carries `sl_en_pre` over bits 11 to 9, where track B carries `sl_en_main` beside it, and in the split tie column track B steps down onto track A for bits 8 to 0. Beyond the split, track B is held at vss. The `we` driver fills the write strip above the row ends and drives the strip's `we` track. Beyond the wordline drivers, the corners hold only the two end cells of the supply straps.

| Edge | Ports |
|---|---|
| bottom, Metal2 | `key[11:0]` under their columns, `lp`, `pch_main`, `sl_en_main`, `sl_en_pre` and `pch_pre_b` under the row ends |
| top, Metal2 | `wd1[11:0]` and `wd0[11:0]` over their columns, `we` over the row ends |
| right, Metal2 | `wl_in[15:0]`, one a row |
| inside, Metal2 | `match[15:0]`, on each row end's match gate |
| bottom, Metal4 | `vdd` and `vss`, on the straps of the wordline driver column |

The pictures show one column's periphery, its searchline driver (left, 4.3 by 5.6 um) and its write driver (right, 4.3 by 10 um, drawn with its vss rail at the top, as it faces the array once mirrored), and the five line drivers under the row end.

![Searchline driver](sl_driver.png) ![Write driver](write_driver.png)

![Line drivers under the row end](line_drivers.png)

## Blocks

Each leaf is drawn by a short KLayout script as plain shapes, with the sizes of its xschem schematic, and has its own configuration of kind analog with one row on that block alone at tt, ss_cold and ff_hot.

| Block | Script | Size (um) | Area (um2) | Extracted wiring (fF) | Own row |
|---|---|---|---|---|---|
| `match_row` | `layout/match_row.py` | 68.78 by 3.77 | 259.3 | | single-bit miss, decisions, area |
| `sl_driver` | `layout/sl_driver.py` | 4.30 by 5.60 | 24.08 | 5.42 | enable to searchline, 0.324 ns at ss_cold |
| `write_driver` | `layout/write_driver.py` | 4.30 by 10.00 | 43.00 | 18.73 | `we` to bitline, 0.411 ns at ss_cold |
| `wl_driver` | `layout/wl_driver.py` | 3.03 by 3.77 | 11.42 | 2.50 | pin to wordline, 0.198 ns at ss_cold |
| `lp_driver` | `layout/line_drivers.py` | 5.35 by 5.60 | 29.96 | 2.20 | pin to `lp`, 0.351 ns at ss_cold |
| `pch_main_driver` | `layout/line_drivers.py` | 2.25 by 5.60 | 12.60 | 2.72 | precharge turn-off, 0.075 ns at ss_cold |
| `sl_en_main_driver` | `layout/line_drivers.py` | 1.94 by 5.60 | 10.86 | 1.82 | enable, 0.119 ns at ss_cold |
| `sl_en_pre_driver` | `layout/line_drivers.py` | 1.54 by 5.60 | 8.62 | 2.45 | enable, 0.123 ns at ss_cold |
| `pch_pre_driver` | `layout/line_drivers.py` | 2.25 by 5.60 | 12.60 | 3.17 | precharge turn-off, 0.162 ns at ss_cold |
| `ctrl_driver` (`we`) | `layout/line_drivers.py` | 13.33 by 10.00 | 133.3 | 2.85 | pin to `we`, 0.178 ns at ss_cold |

The figures come from `signoff run` of each block's configuration in the clean-clone run that the README names, on its extraction. The row's figures are in the document Drawn match row.

| Layer | Direction | Use outside the row |
|---|---|---|
| Metal1 | horizontal | rails of every block, local wiring |
| Metal2 | vertical | bitlines into the write strip, the input pins, local wiring |
| Metal3 | horizontal | `sl_en` tracks A and B and the `we` track, the wordline into the row, the corner's two shared inputs |
| Metal4 | vertical | searchlines out of the searchline strip, the row end's control lines out of the corner, the supply straps of the wordline driver column |

## Checks

The array's configuration runs DRC and LVS on the whole macro, extracts it, and runs its own bench on the extraction at tt, ss_cold and ff_hot. The bench presets every latch, writes word 0 and word 15 over their opposite values through the drawn write path at the controller's 400 MHz, and searches two keys in each mode, each hitting one written word while the other fourteen words match it in their pre-search segment and miss by one bit in their main segment. Its rows hold the four searches right, the written bits right after the searches, and the presets opposite to the writes. The planted fault places row 1 as drawn instead of mirrored, which puts its rails on its neighbours' opposite rails, and LVS catches it.

Every leaf's own configuration checks DRC and LVS of that leaf alone, and a bench on its extraction. Abutment was checked while drawing on assemblies of each strip with the row, and is now covered by the array's DRC.
