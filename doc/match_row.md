# Drawn match row

`match_row` is drawn by `layout/match_row.py`, a KLayout script that writes every device and wire as plain shapes. `make gds` writes `build/gds/match_row.gds`. The ternary cell is drawn once as its own layout cell, `tcam_cell`, and placed twelve times. The device sizes follow `spice/match_row.sp` and its leaves, which are also the schematic for LVS.

![tcam_cell](tcam_cell_layout.png)

The cell picture (`make cell_png`) shows latch 1 on the left half and latch 0, its mirror image, on the right. The schematic is `tcam_cell.png`.

![Row end, first tie column and bits 11 and 10](match_row.png)

The row picture (`make row_png`) shows the row end, the first tie column and bits 11 and 10. The other cells repeat these two.

## Cell

The cell is 4.30 um along the row and 3.77 um across it (16.2 um2). From the bottom edge up it holds the vss rail, the compare stack, the access devices, the pull-downs, two cross-coupling tracks and the pull-ups in the n-well, with the vdd rail on the top edge. Each latch has one n strip with its storage nodes at the ends and vss in the middle, and one p strip above it that shares its gates. The access devices hang below the storage nodes on short legs that cross a horizontal wordline poly, so one poly line gates all 48 access devices of a row. The leg length is set by the wordline poly, which must clear the end caps of the latch gates.

The compare stack of each latch (`ml`, data device, `x1`, search device, `vss`) runs from the cell edge inwards, so that two neighbouring cells meet on one matchline contact and one via stack. Neighbours are placed as mirror images for this. Because the cell is symmetric, a mirrored copy has latch 1 and `slb` on its right half. The data gate is contacted above the stack and reaches its storage node on metal1 past the bitline contact. The search gate is contacted below the stack and steps along metal1 to its via stack, which keeps the stack's pads 0.21 um or more from the bitlines and 0.38 um from the matchline.

| Device | Drawn W / L (um) | Schematic |
|---|---|---|
| pull-down, access | 0.30 / 0.13 | `sg13_lv_nmos` 0.3u / 0.13u |
| pull-up | 0.15 / 0.20, 0.3 um contact pads | `sg13_lv_pmos` 0.15u / 0.2u |
| data and search devices | 0.15 / 0.13, 0.3 um contact pads | `sg13_lv_nmos` 0.15u / 0.13u |

## Floorplan

The row is 68.78 um by 3.77 um (259.30 um2). From its left edge it holds the row end (13.33 um), the first tie column, bits 11 to 9 on `mlp`, the second tie column, bits 8 to 4 and, after the third tie column, bits 3 to 0 on `mlm`. The matchline pad of bit 0 overhangs the last cell by 0.15 um.

Each tie column carries a substrate tie on the vss rail, an n-well tie on the vdd rail and the wordline poly. The second and third also strap the poly to the metal3 wordline. The second tie column is 1.5 um wide, because it also separates the two segments and steps `mlm` from its matchline track up to the top track. The other two are 1.1 um wide. No device lies more than 17.7 um from a tie of its well, against the 20 um of LU.a and LU.b.

The row end holds, from the left, the sense of `mlm`, the match gate, the low-power nand, the nand that drives the main precharge, the main precharge device, the sense of `mlp` and the pre-search precharge device. The pre-search sense sits next to bit 11 so that `mlp` stays short. Each block is a function of the script with its sizes as named constants, and draws its n devices on a lower line and its p devices on an upper line in the row end's own n-well. The blocks are joined on four metal1 tracks between those lines and on metal2. Over the two nands `mlp_miss` steps up from the second track to the third, so that the track above `gate_lp` stays empty. A device can be added to a sense by extending `sense()`, which also returns its right edge, so the blocks to its right move along. Both senses are drawn by `sense()` with the same devices and differ only in the tracks and the metal3 line that they join.

The keeper of each sense runs off the inverter's vdd contact as one p strip, on that contact's row: the long load device, the `keep` node, the short switch device gated by the output, and the `ml` contact. The load's gate runs down in poly to the vss rail, under the output track and the segment lines. A device narrower than 0.3 um gets 0.3 um contact pads, and its gate then sits 0.285 um from the contact, so the main nand and the pre-search precharge are drawn at a 0.57 um pitch. Where the two n devices of the low-power nand differ in width, the wider strip reaches 0.23 um beyond its own gate (Act.c). The low-power nand takes `lp` on its gate next to `vss`, and that gate reaches its head above the p devices along the top, so the `lp` line keeps its place. Neighbouring blocks are 0.3 um apart.

| Block | Device | Drawn W / L (um) | Schematic |
|---|---|---|---|
| sense, both | inverter pull-up, pull-down | 0.60 / 0.13, 0.15 / 0.13 | `ml_sense` XM2, XM3 |
| sense, both | keeper switch, keeper load (gate at `vss`) | 0.15 / 0.13, 0.15 / 0.87 | `ml_sense` XM1, XM4 |
| match gate | pull-ups, pull-downs | 0.30 / 0.13 | `match_row` xmp1, xmp2, xmn1, xmn2 |
| low-power nand | p devices on `lp`, `mlp_miss` | 0.15 / 0.13 | `ml_precharge` XM2, XM3 |
| low-power nand | n devices on `mlp_miss` (output side), `lp` | 0.15 / 0.13, 0.30 / 0.13 | `ml_precharge` XM5, XM4 |
| main nand | p devices on `pch_main`, `gate_lp` | 0.20 / 0.13, 0.15 / 0.13 | `ml_precharge` XM6, XM7 |
| main nand | n devices on `pch_main`, `gate_lp` | 0.15 / 0.13, 0.15 / 0.13 | `ml_precharge` XM8, XM9 |
| precharge | main, pre-search | 0.80 / 0.13, 0.20 / 0.13 | `ml_precharge` XM10, XM1 |

Each size's reason is given beside its constant in the script.

Rows are meant to be mirrored in pairs. The vss rail lies on the bottom edge and the vdd rail on the top edge, each drawn to the edge, and every vertical line crosses the full height. A stack of the row, a copy mirrored about its top edge and a copy mirrored about its bottom edge had no error in the kit's two KLayout decks (checked once on commit 94ca589).

| Layer | Direction | Use |
|---|---|---|
| Metal1 | both | `vss` rail on the bottom edge, `vdd` rail on the top edge, storage nodes, cross-coupling, local nets of the row end |
| Metal2 | vertical | bitlines across the row; stubs of the matchline, wordline and segment stacks |
| Metal3 | horizontal | matchline track above the compare stacks (`mlp`, `mlm`), the top track for `wl` over bits 8 to 0 and for the `mlm` feed past bits 11 to 9, `mlm` in the row end |
| Metal4 | vertical | searchlines across the row, `pch_pre_b`, `pch_main` and `lp` over the row end |

The wordline is strapped on metal3 from the second tie column to the far end. Bits 11 to 9 reach it through their poly, about 14 um to the nearest strap, because the `mlm` feed takes the top track there. On the metal3 track beside the matchline, the strap coupled 9.5 fF to `mlm` (Design failures, wordline strap beside the matchline).

## Ports

Every port is labelled on metal in the top cell. `mlp`, `mlm`, `mlp_miss` and `mlm_miss` carry text only, which names them in Magic's own extraction without making them ports.

| Port | Metal | Place |
|---|---|---|
| `bl1_N`, `bl1b_N`, `bl0_N`, `bl0b_N` | Metal2 | vertical line over cell N, labelled at the top edge |
| `sl_N`, `slb_N` | Metal4 | vertical line over cell N, labelled at the top edge |
| `pch_pre_b`, `pch_main`, `lp` | Metal4 | vertical lines over the row end |
| `wl` | Metal3 | top track, labelled at the right end of bit 0 |
| `vdd`, `vss` | Metal1 | rails, labelled at the right end of bit 0 |
| `match` | Metal2 | match gate output in the row end |

## Verification

`signoff/match_row.toml` holds the row alone. It runs the kit's KLayout DRC decks, Magic extraction with Netgen LVS against `spice/match_row.sp`, and the bench `benches/match_row.sp` on the extracted netlist at tt, ss_cold and ff_hot. It also holds the row's area at 280 um2. Because every cell of a bench in that configuration must be drawn, the bench drives the row with inverters of kit transistors sized as the output stages of `sl_driver` and `ctrl_driver`, and times the single-bit miss to the drawn sense's own output. The other 15 rows load each vertical line with their gates and with 15 times this row's extracted wiring. `make row` repeats DRC, LVS and a capacitance-only extraction with Magic and Netgen directly, prints the wiring and the area, and then runs the row and search benches at tt through `signoff/tcam.toml`, where the extracted row replaces the schematic row in every bench.

`signoff run signoff/match_row.toml` on commit eef8152 ended SIGNOFF PASS: no error in the kit's KLayout decks, an LVS match of all 214 devices, 106.3 fF of extracted wiring, 259.30 um2, and the planted layout fault caught by LVS. The figures below come from the extracted row in that run.

| Figure, bench `match_row` of `signoff/match_row.toml` | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Single-bit miss, searchline to the sense output (ns) | 0.386 | 0.710 | 0.283 | 1.5 |
| Wrong sense decisions | 0 | 0 | 0 | 0 |
| `mlm` at the end of the matching search (mV) | 1205 | 1087 | 1325 | |

`make row` on commit eef8152 gave Magic DRC 0 and an LVS match. Its row and search benches at tt on the extracted row gave a single-bit miss of 0.326 ns, a match margin of 579 mV, 16 correct searches, 8 of 8 at 250 MHz, 1.275 pJ for a fast search and 0.962 pJ for a low-power one. That is 75.4% on the bench's route table and keys, above the 75% of the project row `lp_ratio_route_table`, so `make row` stops there (Design failures, route-table ratio after the lighter row end).

The wiring below is Magic's capacitance-only extraction in the same `make row` run (`layout/wiring.py`). Each figure is every capacitor that touches the net, to ground and to other nets, for one row. The first drawing's figures are from its own `make row` run.

| Net | Wiring (fF) | Budget (fF) | First drawing (fF) |
|---|---|---|---|
| whole row | 108.5 | | 274 |
| one searchline (`sl_0`, `slb_0`) | 0.93, 0.92 | 0.7 | 1.42 |
| one bitline (`bl1_0`, `bl1b_0`) | 0.75, 1.07 | | 1.27 |
| `wl` | 10.6 | 16 | 35.4 |
| `mlp` | 4.03 | 4 | 9.2 |
| `mlm` | 11.9 | 12 | 22.7 |
| `pch_pre_b`, `pch_main`, `lp` | 0.82, 0.99, 1.00 | | |
| `mlp_miss`, `mlm_miss` | 2.53, 1.28 | | 4.8, 4.7 |
| `match` | 0.67 | | |

Two budgets are not met. A searchline carries 0.93 fF against 0.7 fF. Magic charges a vertical metal4 line about 0.1 fF/um for fringe to the substrate and coupling to lines on its own layer within 8 um, which is 0.3 fF across a 3.77 um row. The search gate's poly, its contact and the via stack up to metal4 add about 0.6 fF, mostly in the minimum-area pads of metal2 and metal3. Searchlines on metal2 with the bitlines on metal4 did not cut it (Design failures, searchlines on metal2), so meeting 0.7 fF needs a row nearer 3 um tall. `mlp` carries 4.03 fF against 4 fF. About a third of it is the fringe of its metal3 line to the substrate, and another third is coupling to the 12 bitlines and 6 searchlines of its three cells, mostly through the metal2 stubs of its four matchline stacks.

## Low-power overhead of a pre-search miss

A word that misses in its pre-search segment is the common case of a low-power search, and it costs less than in a fast search only because its main segment is left alone. `benches/row_split.sp` measures such a word by device group in both modes (`make row-split CORNER=tt`, through `measure/row_split.py`). It is a copy of the row bench with a 0 V source on the supply of each group of the row end, of each segment's cells and of each line driver. It runs three fast searches and then three low-power searches, all with a key that misses bit 10 and bit 4, and each group's energy is the mean over the second and third search of each mode, in windows from the start of one search to the start of the next (5 ns fast, 10 ns low-power). The row is the drawn row as signoff extracts it, and each device of that flat netlist is placed in its group by the nets that it touches, so the wiring of the drawn row is included. Every search is checked for its segment and `match` levels, and the two measured searches of a mode agree within 0.4 fJ in every group.

The table gives one word at tt. "Before" is the row of commit d02f7af and "after" the row of commit 1cc3e00, both run with the split deck on the extracted row, `method=gear reltol=1e-4 klu rshunt=1e12` (runs `build/row_split/orig_tt` and `build/row_split/cut_tt`).

| Group (fJ a search) | Fast, before | Low-power, before | Fast, after | Low-power, after |
|---|---|---|---|---|
| pre-search precharge (M1) | 9.66 | 10.51 | 9.68 | 10.49 |
| pre-search sense | 7.84 | 8.77 | 7.16 | 7.54 |
| low-power nand, `gate_lp` (M2 to M5) | 0.03 | 4.84 | 0.02 | 3.15 |
| main nand, `pch_main_b` (M6 to M9) | 3.77 | 0.33 | 3.78 | 0.16 |
| main precharge (M10) | 26.59 | 0.00 | 26.66 | 0.00 |
| main sense | 5.86 | 0.01 | 5.87 | 0.01 |
| match gate | 6.89 | 0.02 | 6.94 | 0.02 |
| cells, bits 11 to 9 and bits 8 to 0 | 0.01 | 0.02 | 0.00 | 0.02 |
| wiring to `vdd` | 0.08 | 0.02 | 0.06 | 0.03 |
| word | 60.73 | 24.52 | 60.16 | 21.42 |

The line drivers carry the same pulses in both modes, so they add nothing per word in low-power mode. `pch_main` rises once in every search of either mode and `lp` does not move within a mode. Their energies below are for the whole array's lines at tt, after the change, and a word's share is a sixteenth.

| Driver and line (fJ a search) | Fast | Low-power |
|---|---|---|
| `pch_pre_b` | 32.95 | 33.01 |
| `pch_main` | 47.67 | 47.24 |
| `lp` | 0.00 | 0.00 |
| `sl_en_pre` | 26.13 | 26.15 |
| `sl_en_main` | 42.76 | 42.84 |
| searchline drivers, bits 11 to 9 | 92.18 | 91.91 |
| searchline drivers, bits 8 to 0 | 275.32 | 273.53 |

On the row before the change, low-power mode spent 6.92 fJ more than fast mode on the pre-search segment and its gating (24.46 against 17.54 fJ). The model's parameters at tt give 7.7 fJ for the same difference (14.7 and 10.4 fJ against 10.6 and 6.8 fJ). The parts are the following.

- The low-power nand, 4.80 fJ. In fast mode `lp` is low and `gate_lp` stays high. In low-power mode `gate_lp` rises as the precharged `mlp` turns `mlp_miss` off in phase 1, and falls when the miss raises `mlp_miss` in phase 2, so it is charged once in every search. The node carried 1.53 fF of wiring, 0.58 fF of it to `mlp_miss`, which swings the other way, besides the gates of M7 and M9, the drains of M2, M3 and M4, and the inner node of the series pair, which M4 charged to 0.8 V.
- The pre-search sense, 0.93 fJ. The sense raises `mlp_miss` while `gate_lp` falls, and so charges the 0.58 fF coupling twice over. In fast mode `gate_lp` is static.
- The pre-search precharge, 0.85 fJ. `mlp` couples 0.68 fF to `mlm`, which rises beside it in a fast search, so that in fast mode the main precharge pays that share. Behind a low-power miss `mlm` stays low and M1 pays it. The charge moves between groups rather than being spent twice.
- The main nand, 0.33 fJ. The inner node of its series pair is charged through M8 when `pch_main` rises behind the miss in phase 3, and drained when `gate_lp` rises in the next phase 1. In fast mode the main nand's 3.77 fJ recharge `pch_main_b` after the main precharge, which a low-power miss does not need.
- Leakage of the longer search, 0.01 fJ at tt, 0.004 fJ at ss_cold and 0.36 fJ at ff_hot, mostly in the latches.

Holding the pre-search result for three phases costs nothing. The sense draws 0.01 and 0.03 fJ in phases 3 and 4, and its keeper switch is off while `mlp_miss` is high, so it does not fight the discharged segment. The keeper fights the compare stack during the discharge alike in both modes.

Three changes in `ml_precharge`, made alike in its schematic and in `layout/match_row.py`, cut this part. The `mlp_miss` device of the low-power nand is now at the output and minimum, and the `lp` device next to `vss`, which `lp` holds on in low-power mode so that the inner node no longer swings. The `gate_lp` device of the main nand is minimum. `mlp_miss` steps up a track over both nands, which cuts its coupling to `gate_lp` from 0.58 to 0.26 fF. The `lp` device keeps its 0.30 um, so the load on the `lp` line is unchanged. Speed does not bind here, because `gate_lp` has two phases to settle in low-power mode and does not move in fast mode.

| Device of `ml_precharge` | Before (W / L, um) | After (W / L, um) |
|---|---|---|
| XM5, low-power nand on `mlp_miss` | 0.30 / 0.13, next to `vss` | 0.15 / 0.13, at the output |
| XM4, low-power nand on `lp` | 0.30 / 0.13, at the output | 0.30 / 0.13, next to `vss` |
| XM9, main nand on `gate_lp` | 0.30 / 0.13 | 0.15 / 0.13 |

The word's energy in the same split runs (`build/row_split/orig_CORNER` and `build/row_split/cut_CORNER`, extracted row):

| Corner (fJ a search) | Fast, before | Fast, after | Low-power, before | Low-power, after | Low-power extra on the pre-search segment and gating, before | The same, after |
|---|---|---|---|---|---|---|
| tt | 60.73 | 60.16 | 24.52 | 21.42 | 6.92 | 4.49 |
| ss_cold | 48.95 | 48.42 | 19.68 | 17.32 | 5.51 | 3.64 |
| ff_hot | 78.09 | 77.38 | 31.97 | 28.22 | 8.83 | 5.85 |

A low-power miss now costs 2.4 to 3.8 fJ less and a fast one 0.5 to 0.7 fJ less. On the search bench's route table, where 14 of the 16 words miss in their pre-search segment, that is about 43 fJ of a low-power search and 8 fJ of a fast one at tt, which would lower the ratio on the bench's keys by about 3 points at tt, ss_cold and ff_hot. This is an estimate from the split runs. The search bench and the model's parameters in `model/params` were not rerun on the changed row.

The remaining 3.15 fJ of `gate_lp` is the node's own capacitance, which the gating needs in every low-power search. Of the other extra, 0.81 fJ is the `mlp` share moved from the main precharge.

The changed row was checked on commit 1cc3e00. Magic found no DRC error and Netgen matched the schematic. Magic's capacitance-only extraction gave 2.30 fF on `mlp_miss` (2.53 fF before) and 1.07 fF on `lp` (1.00 fF), with the other nets within 0.05 fF, so the row benches now load `lp` with 16 fF for the other rows. `signoff run signoff/match_row.toml` ended SIGNOFF PASS, with no error in the kit's KLayout decks, an LVS match of all 214 devices, a single-bit miss of 0.386, 0.710 and 0.284 ns at tt, ss_cold and ff_hot, and the planted layout fault caught by LVS. The row bench of `signoff/tcam.toml` (`signoff sim`, extracted row) gave the following.

| Figure, bench `row` | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Single-bit miss (ns) | 0.340 | 0.568 | 0.249 | 0.446 | 0.300 | at most 1.5 |
| Match margin (mV) | 579 | 507 | 630 | 480 | 671 | at least 150 |
| Wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| Precharge overlap (ps) | -55 | -96 | -36 | -76 | -45 | at most 0 |
| Pin to `match` (ns) | 0.772 | 1.350 | 0.537 | 1.021 | 0.665 | at most 1.40 |
| Main precharge, pin to 90% of `mlm` (ns) | 0.530 | 0.850 | 0.377 | 0.631 | 0.490 | |

Every figure is within 1 ps or 1 mV of the row before, except the main precharge, which the narrower XM9 slows by 6 ps at tt and 7 ps at ss_cold. Four mismatch samples at ss_cold and four at ff_hot gave no wrong decision and a match margin of at least 503 mV. In one sample at ss_cold the pin-to-`match` delay reached 1.422 ns, and the same run on the row before reached 1.437 ns in one sample. That was above the flow's 1.40 ns, which the project row pin_to_match_constraint holds on the nominal row only. The flow's match constraint now takes 1.55 ns, which the project row pin_to_match_mismatch holds over the 40 mismatch samples at ss_cold (document Corner crossings).

## Latch names in the search bench

signoff renames an inner node `xdut.xc11.d1` of the extracted row to `xdut.xc11_d1` only where the row instance starts the path. The search bench reaches the latches through the macro (`xdut.xr0.xc11.d1`), so the case file names them itself. `make cases` writes the presets and saved nodes for the drawn row (`xc11_d1`), which `signoff/tcam.toml` simulates. A run with `signoff sim ... --schematic` needs `make -B cases ROW=schematic` first. The bench reads the latches back under the same names, and a wrong name stops the run with an initial condition on a missing node.
