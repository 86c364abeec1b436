# TCAM16x12

TCAM16x12 is a 16-word by 12-bit ternary content-addressable memory macro for the longest-prefix-match route table of a packet-forwarding chip. It is built from 1.2 V sg13_lv devices of IHP SG13G2. Each word stores a value and a care bit per position in a 16-transistor NOR cell, and a search returns the 16-bit match vector and the lowest matching address, so a table sorted by prefix length gives the longest match.

The matchline of each word is split. The three most significant bits form a pre-search segment and the other nine a main segment. In fast mode both segments are precharged and evaluated together, one search every 5 ns (200 MHz). In low-power mode the pre-search segment is evaluated first, and a word precharges its main segment only where its pre-search segment matched (selective precharge, after C. Zukowski and S. Wang, "Use of selective precharge for low power content addressable memories"), one search every 10 ns (100 MHz). Both modes return the same answer.

```
            key, mode, writes (host)          hit, address, match vector
                    |                                   ^
          +---------v-----------------------------------+---------+
          | tcam_ctrl (SystemVerilog, clk = 400 MHz)              |
          | phase sequencer, write sequencer, priority encoder    |
          +--+--------+-----------+-------------+---------------^--+
      wl_in[15:0] we,wd1,wd0  key, sl_en_pre,  pch_pre_b,     match[15:0]
             |        |      sl_en_main        pch_main, lp       |
   ==========|========|===========|=============|== macro edge ===|==
             |   +----v----+      |      +------v-------+         |
             |   | ctrl_   |      |      | ctrl_driver  | global  |
             |   | driver  |      |      | x5           | lines   |
   +---------v-+ +----v---------+ +---v--v-------+                |
   | wl_driver | | write_driver | | sl_driver    |   x12 columns  |
   |    x16    | |     x12      | |    x12       |                |
   +-----+-----+ +------+-------+ +------+-------+                |
         | wl      bl1,bl1b,bl0,bl0b     sl, slb                    |
   +-----v----------------v-------------------v----------------+   |
   | match_row x16: 12 tcam_cell on mlp (bits 11..9) and mlm    |   |
   |   (bits 8..0), ml_precharge, ml_sense x2, match gate ------+---+
   +-------------------------------------------------------------+
```

The precharge drivers also take the searchline enables, so each enable turns its segment's precharge off itself, whatever the skew of the controller's outputs. A real-number SystemVerilog model of the macro, characterised at each corner from a slice of the array, gives the energy of any table and key sequence, and is held to the full array within 15% at every corner.

## Results

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit ff50309 with an empty HOME, on 8 cores: 1,312 s of wall time and 8,737 s of CPU (146 CPU minutes). An earlier clean-clone run of commit 54fd9bb, whose later commits changed the model's parameter checks and documents only, gave the same figures in 1,099 s and 7,379 s of CPU. A later clean-clone run of commit 4f09985, whose changes after ff50309 share one result check and one set of bench arguments among the command benches and touch no circuit or model equation, gave the same figures in 1,108 s and 7,511 s of CPU. The last clean-clone run, of commit a7ad1ef, which shares the latch presets and the ngspice start file among the measure scripts with every generated deck unchanged, gave the same figures again in 1,045 s and 7,029 s of CPU. Both configurations ended SIGNOFF PASS: `signoff run signoff/tcam.toml` (every row of the specification and the project's own rows, and three planted faults caught) and `signoff run signoff/match_row.toml` (the drawn row: no KLayout DRC error, an LVS match of its 212 devices, its own bench at tt, ss_cold and ff_hot, and the layout fault caught). `doc/datasheet.md` was written from the same runs by `make datasheet`.

The match row is drawn (`layout/match_row.py`), and its extracted netlist replaces the schematic row in every bench. The drivers and the kit buffers on the logic supply stay schematic, and the controller is cosimulated. signoff's own table marks such rows "met on the schematic", because each bench also holds schematic cells, although every run's `cells.spice` begins with "match_row, extracted by Magic". This wording is listed in `signoff/pending` as a tool item.

| Binding row | Figure | Where | Limit | Source |
|---|---|---|---|---|
| search_typical | 16 of 16 | tt | 16 | bench `search`, extracted row |
| search_every_corner | 16 of 16 | every corner | 16 | bench `search`, extracted row |
| miss_delay | 0.695 ns | ss_cold | at most 1.5 ns | bench `row`, extracted row |
| match_margin | 580 mV | ff_hot | at least 150 mV | bench `row`, extracted row |
| sense_mismatch | 0 wrong decisions | ss_cold, 40 samples | 0 | bench `row`, extracted row |
| lp_energy_ratio | 67.7% | tt | at most 75% | bench `random_table`, model |
| fast_power | 0.444 mW | tt | at most 0.8 mW | bench `search`, extracted row |
| model_energy_fast | 1.28% worst (tt) | every corner | at most 15% | bench `model`, model against the extracted row |
| model_energy_lp | 3.64% worst (ss_cold) | every corner | at most 15% | bench `model`, model against the extracted row |
| controller_bench | 0 failures of 6,340 checks | logic | 0 | bench `controller`, Icarus |
| controller_setup_slack | 0.075 ns | slow and fast, 5% derate | at least 0 | bench `flow`, routed |
| controller_hold_slack | 0.180 ns | slow and fast, 5% derate | at least 0 | bench `flow`, routed |
| controller_period | 2.5 ns | | at most 2.5 ns | bench `flow` |
| controller_derate | 5% | | at least 5% | bench `flow` |
| controller_violations | 0 | | 0 | bench `flow`, routed |

The stretch rows are unmet: the low-power ratio on the random table is 67.7% against 65%, and at 250 MHz 6 of the 8 fast searches are right at ss_cold (8 of 8 at the other four corners). Both stand in `signoff/pending`.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|
| Correct searches, fast 200 MHz and low-power 100 MHz | 16 | 16 | 16 | 16 | 16 | extracted row |
| Correct searches, fast 250 MHz | 8 | 6 | 8 | 8 | 8 | extracted row |
| Fast-mode energy per search (pJ) | 2.218 | 1.735 | 2.821 | 1.776 | 2.746 | extracted row |
| Low-power energy per search (pJ) | 1.580 | 1.262 | 2.021 | 1.276 | 1.964 | extracted row |
| Low-power over fast-mode energy, bench keys (%) | 71.2 | 72.7 | 71.7 | 71.9 | 71.5 | extracted row |
| Fast-mode macro power at 200 MHz (mW) | 0.444 | 0.347 | 0.564 | 0.355 | 0.549 | extracted row |
| Model against the array, fast and low-power (%) | -1.3, -2.8 | +0.1, -3.6 | -0.8, -1.9 | -0.6, -3.4 | -1.2, -3.1 | model, extracted row |
| Logic-supply energy per search, fast and low-power (pJ) | 0.296, 0.187 | 0.224, 0.143 | 0.427, 0.291 | 0.228, 0.148 | 0.402, 0.258 | schematic buffers |
| Stored bits wrong after writes over the opposite value, full array | 0 | 0 | 0 | 0 | 0 | extracted row |
| Bits wrong after a write through the real write path, one row | 0 | 0 | 0 | 0 | 0 | extracted row |
| Write, wordline at half supply to the last latch flipped (ns) | 0.209 | 0.355 | 0.139 | 0.281 | 0.169 | extracted row |
| Single-bit miss, searchline edge to sense trip (ns) | 0.406 | 0.695 | 0.289 | 0.553 | 0.351 | extracted row |
| Matching segment above its sense trip at the end of evaluation (mV) | 552 | 502 | 580 | 464 | 630 | extracted row |
| Precharge off before the first searchline rises, precharge pins 0.25 ns late (ps) | 90 | 167 | 53 | 123 | 67 | extracted row |
| Macro pin `sl_en_main` to `match`, single-bit miss (ns) | 0.991 | 1.769 | 0.679 | 1.353 | 0.834 | extracted row |

Over 40 fixed-seed mismatch samples of the critical row at ss_cold there was no wrong sense decision, with the smallest decision margin at 477 mV and the single-bit miss from 0.655 to 0.799 ns. At ff_hot, 40 samples gave no wrong decision and a match margin from 564 to 609 mV. 40 samples of the write bench at sf_cold gave no bit wrong.

The low-power ratio in the table is taken over the bench's own eight keys on a route-like table, where 12.5% of the words match in their pre-search segment during the low-power searches. The specification's ratio is taken on the model over the fixed-seed random table (seed 1: 16 entries with a quarter of all bits don't-care; seed 2: 32 keys), where 26.6% of the words match in their pre-search segment: 2.434 pJ fast and 1.647 pJ low-power, 67.7%. `doc/fill_sweep.md` gives the same on the model from an empty table to a full one (`make fill-sweep`). With few routes both modes pay mostly the searchlines and the control lines, so the ratio rises to 94% for an empty table.

## Model

`rtl/tcam16x12_model.sv` is the real-number model (`doc/model.md`). Bench `model` characterises it at its own corner from a slice run of four extracted rows with every driver, runs it over the search bench's writes and keys, and runs the full array on the same fast and low-power keys with the table preset in the latches, in about 7 CPU minutes at tt, most of it in the full array. The model's mean energy per search agrees with the array within 1.3% in fast mode and 3.6% in low-power mode at every corner. Single searches differ by up to 12.3% (the clean-clone run of commit a7ad1ef, whose model bench gave the same means). The first fast search reads 11.2 to 12.3% high on the model at every corner, a difference not traced yet. Next come the searches around the mode change: the last fast search, whose window holds the idle cycle, reads up to 6.9% low, and the first low-power search, which finds the main segments as the fast searches left them, from 10.3% low at ss_cold to 3.4% high at ff_hot. The low-power gate of each main precharge is read from the slice run, not assumed, so the planted fault that inverts the mode line (`tests/faults/lp_line_inverted.patch`) raises the model's random-table ratio above 75% and is caught by lp_energy_ratio.

## Controller

`tcam_ctrl` passes its self-checking testbench around the model (`doc/controller.md`): writes, clears and searches in both modes, back-to-back searches, mode changes, a partly filled table, 384 random searches, and resets in the middle of a write and of a search, after which every output must be 0 or 1. The planted fault that makes the priority encoder return the highest match (`tests/faults/priority_highest.patch`) is caught by controller_bench.

The stock OpenROAD flow (`doc/flow.md`) routes it at 400 MHz in 499 cells with no violation. The `match` input delay is the routed slow-corner launch of `sl_en` (0.855 ns) plus the row's pin-to-`match` delay at ss_cold (1.769 ns), and the match path keeps 0.149 ns of slack at slow with a 5% derate. The routed precharge turn-off reaches its pins up to 0.212 ns after the searchline enables, which the gated precharge drivers absorb. The cosimulation's output delay is the controller's share of the evaluate cycle, 582 ps, less the 244 ps that the search bench's own bridge and kit buffers take: 338 ps.

## Energy

Energy is the integral of the `vdd` current times its voltage over each search window, from every simulator time point, computed by `measure/energy.py`. A window runs from the start of one search to the start of the next, so the idle cycle of a mode change is charged to the search before it, and writes are charged to no search. The kit buffers that drive the macro inputs sit on a separate logic supply, whose energy is listed apart and is not macro energy. The search deck runs at `reltol=1e-3`, at which the logic-supply energy reads 4 to 16% above its figure at `reltol=1e-4`, while the macro energies agree within 1%.

`make breakdown` splits the search deck's supply by block, each group through its own 0 V source, and integrates each over the same windows. The table gives energy per search in fJ at tt, on the bench's keys, with `method=gear reltol=1e-3 klu`. Both modes are on the schematic row with the first cut's estimated wire loads, before and after the drivers were sized (runs `build/breakdown/before_tt` on the first cut, commit 26f9e10, and `build/breakdown/after_tt` after the sizing, commit 3527de6, both before the row was drawn). Each global line then got its own driver, and `sl_driver` was made lighter.

| Group | Fast, first cut | Fast, sized | Low-power, first cut | Low-power, sized |
|---|---|---|---|---|
| searchline drivers | 466.5 | 414.3 | 449.0 | 400.3 |
| control drivers | 253.0 | 188.1 | 242.3 | 176.3 |
| pre-search segment (precharge and sense) | 322.4 | 326.0 | 302.5 | 305.9 |
| main segment (precharge, gating and sense) | 435.8 | 433.8 | 124.5 | 123.8 |
| match gate | 201.5 | 196.4 | 66.0 | 65.7 |
| wordline and write drivers and latches at rest | 1.9 | 1.5 | 4.8 | 4.3 |
| total | 1681.0 | 1560.1 | 1189.1 | 1076.3 |

The sizing reached 1.560 pJ for a fast search, short of the 1.35 pJ that was aimed at. What remains outside the row is the searchline path. Inside the row the match gate costs 196 fJ, because every word's `match` rises during precharge and falls again on a miss, and the pre-search sense costs 125 fJ, mostly in crowbar current while `mlp` falls slowly. Holding `match` low outside evaluation would save about 180 fJ in fast mode but only about 60 fJ in low-power mode.

On the drawn row (`make breakdown ROW=drawn`, run `build/breakdown/drawn_tt` on the circuits of commit ff50309, 9.7 CPU minutes, which matches the search bench's 2.218 pJ and 1.580 pJ at tt) the whole extracted row is one group, and each wire's capacitance to ground is charged by the driver of its net:

| Group | Fast (fJ) | Low-power (fJ) |
|---|---|---|
| searchline drivers | 643.9 | 620.6 |
| control drivers | 267.8 | 247.2 |
| match rows | 1308.8 | 717.2 |
| wordline and write drivers at rest | -2.4 | -4.7 |
| total | 2218.0 | 1580.3 |

The drawn row costs 42% more than the sized schematic. Against the same breakdown before the precharge drivers took the searchline enables and the cosimulation took the routed launch (2171.3 and 1553.4 fJ at commit 77f6290), the control drivers draw 17 fJ more and the rows 33 fJ more in a fast search. Its cells sit at a 10.2 um pitch in a 6.51 um row, against the 5 um by 3 um cell of the plan, so a searchline carries 1.42 fF of wiring in each row (23 fF over 16 rows, against 9.6 fF estimated) and the main segment 22.7 fF (9 fF estimated). The write drivers show a small negative figure because the extracted bitlines couple to the searchlines, and charge flows back into their supply. A denser cell is the next lever, for energy and for the 250 MHz searches alike.

## Area

The drawn row is 135.97 um by 6.51 um, 885.16 um2 (`match_row.area_um2` in the run of `signoff run signoff/match_row.toml` above). Sixteen rows stacked at the row height take 14,163 um2. The drivers are not drawn. At about 5 um2 a device they would add about 3,200 um2 (12 `sl_driver`, 12 `write_driver`, 16 `wl_driver` and 6 line drivers), so the array is estimated at 17,400 um2 before the controller.

## Corner crossings

Outside CI the row and write benches ran on the drawn row at ten crossings of the supply and temperature ranges beyond the locked corners (`make crossings`), and the full array once at the worst of them (ss, 1.08 V, 100 C). The table and the commands are in `doc/crossings.md`.

## Use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45 with d_cosim, Icarus Verilog, xschem, KLayout, Magic, Netgen, OpenROAD with its flow scripts and `signoff` must be installed. `signoff` is the project's sign-off tool and is needed to run the benches: it supplies the kit's models, the corners and the leaf netlists, extracts the drawn row, and judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical MODE=lp         # write the table, search it, print the low-power match vectors, addresses and energy
python3 -m pytest -q tests   # the measurement and layout code's tests
```

The Python packages that the tests need are listed in `requirements.txt`. `make fill-sweep` and `make datasheet` install matplotlib for their plots.

`make typical` (with `MODE=fast`, the default) prints the fast-mode searches instead. A full-array run takes about 12 minutes of one core.

| Target | Function |
|---|---|
| `make netlist` | netlist the xschem leaves into `build/netlist` |
| `make cosim`, `make cases` | compile the controller's cosimulation top, and turn the test table into the command memory and the latch presets (`ROW=schematic` names the latches for a `signoff sim --schematic` run) |
| `make gds` | draw the match row into `build/gds/match_row.gds` |
| `make row` | Magic DRC, Netgen LVS and a capacitance-only extraction of the drawn row, then the row and search benches at tt with the row in place |
| `make typical` | the search bench at tt |
| `make corners` | the search, row and write benches at every corner |
| `make mc` | 40 mismatch samples each of the row bench at ss_cold and ff_hot and of the write bench at sf_cold (`JOBS=2`) |
| `make crossings` | the row and write benches at ten crossings beyond the locked corners |
| `make model` | the model bench at `CORNER` (tt by default): characterise, run the model and the full array on the same keys, print the errors; at tt it keeps the parameters in `model/params/tt.params` |
| `make fill-sweep` | energy per search in both modes against table fill, on the model at tt, into `doc/fill_sweep.md` and `doc/fill_sweep.png` |
| `make datasheet` | `doc/datasheet.md` and `doc/matchline.png` from the last `signoff run` of both configurations |
| `make controller` | the controller's self-checking testbench around the model (`doc/controller.md`) |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow`, timed after routing at the slow and fast corners (`doc/flow.md`) |
| `make breakdown` | search energy by block at `CORNER` (tt by default), on the schematic row or with `ROW=drawn` on the drawn row |
| `make drawing`, `make row_png` | the committed pictures `doc/tcam_cell.png` and `doc/match_row.png` |
| `make test` | the tests |

CI (`.ci/run`) installs what it uses, builds everything from source, runs the tests, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` and its own wall time and CPU time.

## Macro ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V); its current is the search energy |
| `wl_in[15:0]` | in | decoded wordline request |
| `we`, `wd1[11:0]`, `wd0[11:0]` | in | write enable and the two stored bits of each column |
| `key[11:0]` | in | search key, bit 11 most significant |
| `sl_en_pre`, `sl_en_main` | in | searchline enables for bits 11..9 and 8..0; each also turns its segment's precharge off |
| `pch_pre_b`, `pch_main`, `lp` | in | precharge controls and mode |
| `match[15:0]` | out | high where both segments of a word match |

Each bit is stored as (d1, d0): (1,0) is one, (0,1) zero and (0,0) don't-care. The empty code written by a clear request is (1,1) in bits 11..9 and (0,0) in bits 8..0, so an empty entry never matches and never precharges its main segment in low-power mode.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `tcam_cell`, `sl_driver`, `ml_precharge`, `ml_sense`, `write_driver`, `wl_driver`, and the line drivers `ctrl_driver` (`we`), `pch_pre_driver`, `pch_main_driver`, `lp_driver`, `sl_en_pre_driver`, `sl_en_main_driver` |
| `spice/` | `match_row` and `tcam16x12`, hand-written SPICE; only the lines in the driver strips keep estimated wire loads |
| `layout/` | the KLayout script of the match row, the Magic script of `make row` and the picture script |
| `rtl/` | the controller `tcam_ctrl`, its cosimulation top, the real-number model `tcam16x12_model` and the top that runs the model in place of the transistors |
| `model/params/` | the model's parameters at tt, generated by `make model` |
| `flow/` | the controller's OpenROAD flow settings, its SDC and the script that runs and times it |
| `benches/` | the plain ngspice decks `search`, `row`, `write` and the drawn row's own `match_row`, and the controller's testbench with its runner |
| `measure/` | energy integration, the energy breakdown, the ternary golden model, the test-case tooling, the search bench's post script, the model's characterisation, the model, random-table and fill-sweep benches and the datasheet writer |
| `tests/` | pytest tests; `tests/cases/` holds the search bench's route table and keys, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the model, the controller testbench and flow, the drawn row, the design review, the design failures met, the corner crossings, the fill sweep and the pictures |

## Status

Every row of the specification is met, with the two stretch rows unmet and listed. The whole macro runs on transistors with the cosimulated controller at all five corners, with the drawn and extracted match row in every bench, and the model agrees with it at every corner. The controller passes its testbench and goes through the stock OpenROAD flow with no violation and positive slack at both corners. The drivers, the full array and the controller are not drawn yet.

The project's own configuration adds eight rows to the specification's: stored bits after writes over the opposite value and the latch presets that make that test meaningful (bench `search`, every corner), the precharge turning off before the searchlines rise and the single-bit miss at every corner (bench `row`), a write through the real write path at every corner and under mismatch at sf_cold (bench `write`), and 40 mismatch samples at ff_hot for wrong decisions and the match margin (bench `row`). Four planted faults are caught: a slipped decimal point in the `pch_pre_b` driver, which leaves the precharge on as the searchlines rise (row precharge_off_first); an `lp` driver drawn as a single stage, which inverts the mode line (row lp_energy_ratio, on the model); a priority encoder that favours the highest address (row controller_bench); and a layout slip that puts the main segment's sense on the pre-search segment (LVS of the drawn row).
