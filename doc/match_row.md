# Drawn match row

`match_row` is drawn by `layout/match_row.py`, a KLayout script that places the kit's `sg13_lv_nmos` and `sg13_lv_pmos` PCells (library SG13_dev) and draws every wire as plain shapes. `make gds` writes `build/gds/match_row.gds`. The device sizes are constants at the top of the script and follow `spice/match_row.sp` and its leaves, which are also the schematic for LVS.

![Row end and the first two cells](match_row.png)

The picture shows the row end and bits 11 and 10 (`make row_png`). The other ten cells repeat bit 10.

## Floorplan

The row is 135.97 um long and 6.51 um high (885.16 um2). The match gate, the two senses and the precharge sit at the left end, next to bit 11. The twelve cells follow at a pitch of 10.2 um, bits 11 to 9 on the pre-search segment (`mlp`) and bits 8 to 0 on the main segment (`mlm`). Rows stack at the row height with the same orientation, so the vertical lines of one row meet those of the next.

| Layer | Direction | Use |
|---|---|---|
| Metal1 | horizontal | storage nodes and local nets of the row end, in three channels |
| Metal2 | vertical | one stub from each contact or gate head to its track |
| Metal3 | horizontal | `wl` below the n-devices, `vss` and `vdd` between the wells |
| Metal4 | vertical | bitlines, searchlines, `pch_pre_b`, `pch_main` and `lp`, across the whole row height |
| Metal5 | horizontal | `mlp` and `mlm`, and the feed of `mlm` past the pre-search cells |

The matchlines are on Metal5, reached by a via stack straight above each end contact of the compare stacks. On Metal3 beside the supply rails the main segment carried 47 fF of wiring and the single-bit miss at ss_cold reached 1.53 ns at the sense output. On Metal5, reached by stubs through the channel, it carried 27 fF, and with the stacks above the contacts it carries 22.7 fF. The Metal4 searchlines of a cell run 1.2 um apart, stepped aside from their gates on Metal3, because side by side above the compare stack they coupled 1.3 fF in every row, which every search charges. Apart they couple 0.57 fF.

Each cell holds three n-type stacks on shared diffusion (latch 1, compare stack, latch 0), with the latch pull-ups in the n-well above them. The compare stack sits between the two latches so that its data devices take `d1` and `d0` from the nearest side. Every cell has its own substrate tie and n-well tie. The two senses are translated copies of one drawing. They differ only in the level of the keeper's gate head and in the rail that the keeper drain reaches, so their trips agree (their output nodes carry 4.8 fF and 4.7 fF of wiring).

## Ports

Every port is labelled on metal in the top cell.

| Port | Metal | Place |
|---|---|---|
| `bl1_N`, `bl1b_N`, `bl0_N`, `bl0b_N`, `sl_N`, `slb_N` | Metal4 | vertical line over cell N, labelled at the top edge |
| `pch_pre_b`, `pch_main`, `lp` | Metal4 | vertical lines over the row end |
| `wl`, `vdd`, `vss` | Metal3 | rails, labelled at the right edge |
| `match` | Metal1 | match gate output at the left edge |

## Verification

`signoff/match_row.toml` holds the row alone. It runs the kit's KLayout DRC deck, Magic extraction with Netgen LVS against `spice/match_row.sp`, and the bench `benches/match_row.sp` on the extracted netlist at tt, ss_cold and ff_hot. Because every cell of a bench in that configuration must be drawn, the bench drives the row with inverters of kit transistors sized as the output stages of `sl_driver` and `ctrl_driver`, and times the single-bit miss to the drawn sense's own output. `make row` repeats DRC, LVS and a capacitance-only extraction with Magic and Netgen directly, prints the wiring capacitance and area, and then runs the row and search benches at tt through `signoff/tcam.toml`, where the extracted row replaces the schematic row in every bench.

`signoff run signoff/match_row.toml` ends SIGNOFF PASS in the clean-clone CI run of commit 607164c: no error in the kit's KLayout deck, an LVS match of all 212 devices and 79 ports, 273.7 fF of extracted wiring, and the planted layout fault caught by LVS. The figures below come from the extracted row in that run.

| Figure, row bench of `signoff/match_row.toml` | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Single-bit miss, searchline to the sense output (ns) | 0.545 | 1.011 | 0.373 | 1.5 |
| Wrong sense decisions | 0 | 0 | 0 | 0 |

The row, search and write benches of `signoff/tcam.toml` on the extracted row, at every corner, are in the README's results.

| Wiring capacitance (extracted, capacitance only) | fF |
|---|---|
| whole row | 274 |
| `wl` | 35.4 |
| `mlm` | 22.7 |
| `mlp` | 9.2 |
| one searchline, per row | 1.42 |
| one bitline, per row | 1.27 |
| `mlp_miss`, `mlm_miss` | 4.8, 4.7 |

The macro netlist `spice/tcam16x12.sp` keeps estimated loads only on the lines that run in the driver strips (`sl_en_pre`, `sl_en_main`, `we`), at 0.2 fF/um over the drawn column pitch. Every line drawn inside the rows takes its capacitance from the extraction.

## Latch names in the search bench

signoff renames an inner node `xdut.xc11.d1` of the extracted row to `xdut.xc11_d1` only where the row instance starts the path. The search bench reaches the latches through the macro (`xdut.xr0.xc11.d1`), so the case file names them itself. `make cases` writes the presets and saved nodes for the drawn row (`xc11_d1`), which `signoff/tcam.toml` simulates. A run with `signoff sim ... --schematic` needs `make -B cases ROW=schematic` first. The bench reads the latches back under the same names, and a wrong name stops the run with an initial condition on a missing node.
