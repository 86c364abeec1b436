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

Every figure in this section comes from one run of `.ci/run` on a clean clone of commit 6587525 with an empty HOME, on 8 cores: 1,733 s of wall time and 11,747 s of CPU (195.8 CPU minutes), except where a paragraph names another run. All twelve configurations in `signoff/` ended SIGNOFF PASS. `signoff run signoff/tcam.toml` met all 26 rows of the specification and of the project at every corner that each row names, and caught its three planted faults. `signoff run signoff/tcam16x12.toml` passed DRC and LVS of the whole drawn macro, its own bench on the macro's extraction at tt, ss_cold and ff_hot, and caught its layout fault. `signoff run signoff/match_row.toml` passed DRC, an LVS match of the row's 214 devices, its own bench, its area row and its layout fault, and each drawn driver's configuration passed DRC, LVS and its own row. The pending list holds only the low-power stretch row and two Revision B wiring budgets.

Every block of the macro is drawn. The benches of `signoff/tcam.toml` run on the extracted leaves: the drawn row and each drawn driver as Magic extracts it, joined by the hand-written `spice/tcam16x12.sp`, with the kit's buffers on the logic supply extracted from the kit's own layout and the controller cosimulated. The whole drawn array is extracted and simulated by its own configuration, `signoff/tcam16x12.toml`. signoff's table marks the rows of the search, write and random-table benches as met on the extraction. It marks the row bench's rows "met on the schematic", because that bench also holds one schematic `ml_sense` as the reference for the sense's trip point, and the model bench's rows, because its list of cells names the row's leaf schematics for runs with `--schematic`, which its drawn runs do not use.

| Binding row | Figure | Where | Limit | Source |
|---|---|---|---|---|
| search_typical | 16 of 16 | tt | 16 | bench `search`, extracted leaves |
| search_every_corner | 16 of 16 at every corner | every corner | 16 | bench `search`, extracted leaves |
| miss_delay | 0.573 ns | ss_cold | at most 1.5 ns | bench `row`, extracted leaves |
| match_margin | 630 mV | ff_hot | at least 150 mV | bench `row`, extracted leaves |
| sense_mismatch | 0 wrong decisions | ss_cold, 40 samples | 0 | bench `row`, extracted leaves |
| lp_energy_ratio | 69.09% | tt | at most 75% | bench `random_table`, model |
| fast_power | 0.246 mW | tt | at most 0.8 mW | bench `search`, extracted leaves |
| model_energy_fast | 0.80% worst (ff_hot) | every corner | at most 15% | bench `model`, model against the extracted leaves |
| model_energy_lp | 3.33% worst (ff_hot) | every corner | at most 15% | bench `model`, model against the extracted leaves |
| controller_bench | 0 failures of 6,340 checks | logic | 0 | bench `controller`, Icarus |
| controller_setup_slack | 0.076 ns | slow and fast, 5% derate | at least 0 | bench `flow`, routed |
| controller_hold_slack | 0.174 ns | slow and fast, 5% derate | at least 0 | bench `flow`, routed |
| controller_period | 2.5 ns | | at most 2.5 ns | bench `flow` |
| controller_derate | 5% | | at least 5% | bench `flow` |
| controller_violations | 0 | | 0 | bench `flow`, routed |

The 250 MHz stretch row is met on nominal devices only: 8 of the 8 fast searches at 250 MHz are right at every corner. With mismatch at ss_cold it fails. A 2.0 ns evaluate phase leaves 1.412 ns for pin-to-`match` after the controller's 588 ps, and mismatch samples slower than that read a single-bit miss as a hit. The routed controller is timed at 2.5 ns only. The low-power stretch row is not. The random table's ratio on the model at tt is 69.09% (1.378 pJ fast and 0.952 pJ low-power, 26.6% of the words matching in their pre-search segment) against 65%. It stays in `signoff/pending`, and the attempts made on it are in the document Design failures.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|
| Correct searches, fast 200 MHz and low-power 100 MHz | 16 | 16 | 16 | 16 | 16 | extracted leaves |
| Correct searches, fast 250 MHz | 8 | 8 | 8 | 8 | 8 | extracted leaves |
| Fast-mode energy per search (pJ) | 1.230 | 0.984 | 1.580 | 0.995 | 1.528 | extracted leaves |
| Low-power energy per search (pJ) | 0.875 | 0.711 | 1.124 | 0.709 | 1.082 | extracted leaves |
| Low-power over fast-mode energy, bench keys (%) | 71.17 | 72.20 | 71.13 | 71.32 | 70.85 | extracted leaves |
| Fast-mode macro power at 200 MHz (mW) | 0.246 | 0.197 | 0.316 | 0.199 | 0.306 | extracted leaves |
| Model against the array, fast and low-power (%) | -0.3, +2.9 | -0.7, +1.4 | +0.8, +3.3 | -0.8, +2.4 | +0.3, +3.1 | model, extracted leaves |
| Logic-supply energy per search, fast and low-power (pJ) | 0.276, 0.170 | 0.219, 0.138 | 0.371, 0.230 | 0.220, 0.137 | 0.351, 0.213 | kit buffers, extracted |
| Stored bits wrong after writes over the opposite value, full array | 0 | 0 | 0 | 0 | 0 | extracted leaves |
| Bits wrong after a write through the real write path, one row | 0 | 0 | 0 | 0 | 0 | extracted leaves |
| Write, wordline at half supply to the last latch flipped (ns) | 0.089 | 0.152 | 0.059 | 0.120 | 0.072 | extracted leaves |
| Single-bit miss, searchline edge to sense trip (ns) | 0.344 | 0.573 | 0.251 | 0.447 | 0.303 | extracted leaves |
| Matching segment above its sense trip at the end of evaluation (mV) | 579 | 506 | 630 | 480 | 671 | extracted leaves |
| Precharge off before the first searchline rises, precharge pins 0.25 ns late (ps) | 57 | 105 | 34 | 79 | 43 | extracted leaves |
| Macro pin `sl_en_main` to `match`, single-bit miss (ns) | 0.779 | 1.372 | 0.539 | 1.026 | 0.671 | extracted leaves |
| Drawn array's bench: correct searches, written bits wrong | 4 of 4, 0 | 4 of 4, 0 | 4 of 4, 0 | | | extracted array |
| Drawn array's bench: fast and low-power energy per search (pJ) | 1.641, 1.011 | 1.298, 0.809 | 2.268, 1.293 | | | extracted array |

The drawn array's bench searches other keys on another table than the search bench, in which fourteen words match each key in their pre-search segment, so its energies are not the macro's figure. It runs at `reltol=5e-4`: a rerun of its tt deck at `reltol=1e-4` outside CI, on the same extraction, read 1.646 and 1.015 pJ, 0.3% and 0.4% above it, where `reltol=1e-3` had read them 0.4% and 0.7% low.

Over 40 fixed-seed mismatch samples of the critical row at ss_cold there was no wrong sense decision, and pin-to-`match` ran from 1.329 to 1.517 ns. Some of these samples are above the 1.40 ns that the nominal row is held to, so the flow's `match` constraint takes 1.55 ns, which the project row pin_to_match_mismatch holds over the samples. At ff_hot, 40 samples gave no wrong decision and a match margin of at least 572 mV. 40 samples of the write bench at sf_cold gave no bit wrong.

The low-power ratio in the table is taken over the bench's own eight keys on a route-like table, where 12.5% of the words match in their pre-search segment during the low-power searches. `doc/fill_sweep.md` gives the ratio on the model from an empty table to a full one (`make fill-sweep`, with the typical parameters that `make model` wrote on the circuits of the run above). With few routes both modes pay mostly the searchlines and the control lines, so the ratio rises to 100% for an empty table.

### Second route table

`tests/cases/route_table.txt` holds a second route-like table: a default route, prefixes of one and two bits (shorter than the pre-search segment), neighbours that differ only in bit 0 and only in bit 9, two routes with equal pre-search bits and a cleared entry. Its eight keys hit a /12 route beside its bit-0 neighbour, a /12 route beside its bit-9 neighbour, the default route alone, and prefixes of every length, and 20.3% of the words match in their pre-search segment. `make corners CASES=tests/cases/route_table.txt` runs it, and the post script judges the copy of the table that the run was built from. It ran once outside CI at all five corners (`signoff sim signoff/tcam.toml search -j 5`, commit a9f3988, whose circuits and deck are those of the run above), with every search right in both modes and at 250 MHz, every stored bit right and every preset opposite.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|
| Fast-mode energy per search (pJ) | 1.161 | 0.925 | 1.504 | 0.938 | 1.446 | extracted row |
| Low-power energy per search (pJ) | 0.835 | 0.676 | 1.080 | 0.675 | 1.034 | extracted row |
| Low-power over fast-mode energy (%) | 71.91 | 73.03 | 71.78 | 71.99 | 71.54 | extracted row |

### Solver setting

Both full-array decks run at `method=gear reltol=1e-3` with the `trtol` of 1 that ngspice sets for a deck with XSPICE parts, and the characterisation slice sets `trtol=1` itself. At the SPICE default of 7 the dense row stopped on "timestep too small" at sf_cold and fs_hot (document Design failures). The setting was chosen from runs. The search deck of commit a9f3988 was rerun at `reltol=1e-4` at tt and sf_cold, outside CI: at tt the fast and low-power energies were 1.2330 and 0.8767 pJ against 1.2290 and 0.8729 pJ in the run above (0.32% and 0.44% apart), and at sf_cold 0.9947 and 0.7071 pJ against 0.9946 and 0.7068 pJ (within 0.05%), with every search right. A run at `reltol=1e-4` took about 1,880 CPU s, twice the chosen setting. The slice at `trtol=1` gave the random table's energies within 0.1% of a slice run at `reltol=1e-4` (both on the circuits of commit 2c31735, those of the run above) (1.3809 and 0.9525 against 1.3809 and 0.9533 pJ), where the default trtol read them 1.8% and 2.1% high.

## Model

`rtl/tcam16x12_model.sv` is the real-number model (`doc/model.md`). Bench `model` characterises it at its own corner from a slice run of four extracted rows with every driver, runs it over the search bench's writes and keys, and runs the full array on the same fast and low-power keys with the table preset in the latches. The model's mean energy per search agrees with the array within 0.8% in fast mode and 3.4% in low-power mode at every corner. The per-search errors at every corner are in the document Real-number model. The largest single-search error is the first low-power search after the mode change, at most 7.2% high (tt). The low-power gate of each main precharge is read from the slice run, not assumed, so the planted fault that inverts the mode line (`tests/faults/lp_line_inverted.patch`) raises the model's random-table ratio above 75% and is caught by lp_energy_ratio.

## Controller

`tcam_ctrl` passes its self-checking testbench around the model (`doc/controller.md`): writes, clears and searches in both modes, back-to-back searches, mode changes, a partly filled table, 384 random searches, and resets in the middle of a write and of a search, after which every output must be 0 or 1. The planted fault that makes the priority encoder return the highest match (`tests/faults/priority_highest.patch`) is caught by controller_bench.

The stock OpenROAD flow (`doc/flow.md`) routes it at 400 MHz in 497 cells with no violation. The `match` input delay is the routed slow-corner launch of `sl_en` (0.860 ns) plus the largest row delay that a project row holds on the row bench's pin-to-`match`, 1.55 ns (pin_to_match_mismatch, over the 40 samples at ss_cold, whose worst is 1.510 ns), and the match path keeps 0.362 ns of slack at slow with a 5% derate. The routed precharge turn-off reaches its pins up to 0.220 ns after the searchline enables, which the gated precharge drivers absorb. The cosimulation's output delay is the controller's share of the evaluate cycle, 588 ps, less the 222 ps that the search bench's own bridge and kit buffers take at ss_cold: 366 ps.

The search bench's controller clock is an event-domain oscillator (`d_osc`), because it reaches no analog block, and a pulse source put four breakpoints in every cycle of the analog solution. It runs at 800 MHz for the writes, which need well under a 1.25 ns cycle, then at 400 MHz, and at 500 MHz for the 250 MHz searches. The controller and every macro input keep their kit buffers and 50 ps bridge edges.

## Energy

Energy is the integral of the `vdd` current times its voltage over each search window, from every simulator time point, computed by `measure/energy.py`. A window runs from the start of one search to the start of the next, so the idle cycle of a mode change is charged to the search before it, and writes are charged to no search. The kit buffers that drive the macro inputs sit on a separate logic supply, whose energy is listed apart and is not macro energy.

A fast search on the bench's keys at tt takes 1.230 pJ, within the Revision B budget of 1.26 pJ, and a low-power search 0.875 pJ, on the extracted leaves. The drawn drivers moved both by under 0.3% from the schematic drivers with estimated line loads (1.229 and 0.873 pJ in the clean-clone run of commit 93bbec4). `make breakdown ROW=drawn` splits the search deck's supply by block, each group through its own 0 V source, and integrates each over the same windows, with the drawn row as one group. The table gives energy per search in fJ at tt on the bench's keys. The first drawing's figures come from run `build/breakdown/drawn_tt` on the circuits of commit ff50309. The dense row's come from run `build/breakdown/drawn_tt_a` on the circuits of commit 3327c5f (`method=gear reltol=1e-3 klu rshunt=1e12`, at the SPICE default trtol), which match that commit's search bench within 0.1%. That setting read the totals 2 to 4% high, and the row end has changed since, so the breakdown was not rerun this time and its totals are above the run above. The Revision B budget of each group is beside it.

| Group | Fast, first drawing | Fast, dense row | Fast budget | Low-power, first drawing | Low-power, dense row | Low-power budget |
|---|---|---|---|---|---|---|
| searchline drivers and searchlines | 643.9 | 384.2 | 340 | 620.6 | 364.0 | 330 |
| control drivers and lines | 267.8 | 154.5 | 160 | 247.2 | 146.2 | 150 |
| match rows | 1308.8 | 734.0 | 760 | 717.2 | 450.2 | 420 |
| wordline and write drivers at rest | -2.4 | 0.6 | | -4.7 | -0.3 | |
| total | 2218.0 | 1273.4 | 1260 | 1580.3 | 960.1 | 900 |

The searchline group stays over its budget, because each searchline carries 0.93 fF of wiring a row against the 0.7 fF budget. The pre-search sense's energy was its output load, not crowbar current, and was cut from 103 to 73 fJ by a keeper whose long device no longer loads `mlp_miss`. The `match` glitch stays: every word's `match` rises during precharge and falls again on a miss, 98.8 fJ of a fast search and 33.3 fJ of a low-power one on the schematic row with the Revision B wiring budgets, because a release that tracks the corner would put about 1.6 ns at ss_cold in the path of every hit and cost more in its line than it saves (`doc/failures.md`).

### Low-power overhead of a pre-search miss

`make row-split CORNER=...` runs a copy of the row bench with an ammeter on each device group of the extracted row's end, and splits one word's pre-search miss in each mode (`doc/match_row.md`). Low-power mode added 6.9 fJ to each such word at tt, most of it in the low-power gating node of the main precharge, which charged on every low-power miss beside the pre-search sense output swinging the other way. Narrower, reordered gating devices and a track step cut the extra to 4.5 fJ at tt (3.6 fJ at ss_cold, 5.9 fJ at ff_hot), with every row bench figure within 7 ps of the row before. With the lighter gating the bench keys' ratio is 71.0% at tt against 73.7% on the row before at the same setting, and the route-table row lp_ratio_route_table is met at every corner (72.08% at worst, ss_cold).

## Area

The drawn macro is 71.66 um by 75.92 um, 5,440 um2 before the controller (`tcam16x12.area_um2` of `signoff run signoff/tcam16x12.toml` in the run above), against the 7,300 um2 estimated before the periphery was drawn. Its sixteen rows take 4,149 um2 of it (the drawn row is 68.78 um by 3.77 um, 259.30 um2, at most 280 um2 by the project's row row_area, against 885.16 um2 for the first drawing). The searchline strip below the array is 5.6 um high, the write strip above it 10 um, and the wordline drivers add a 3.03 um column on the right. The layout, its blocks and their own rows are described in the document Drawn macro.

![The drawn macro](doc/tcam16x12.png)

The array's configuration checks the whole macro: no KLayout DRC error, an LVS match of its 4,044 devices and 76 ports, 1,952 fF of extracted wiring, and its own bench on that extraction at tt, ss_cold and ff_hot. The bench presets every latch, writes word 0 (nearest the searchline drivers, farthest from the write drivers) and word 15 over their opposite values, one of them with two don't-care bits written over the empty code, and searches two keys in each mode. Each key hits one written word, and the other fourteen words match it in their pre-search segment and miss by one bit in their main segment, so low-power mode precharges their main segments. A row pair placed unmirrored, planted in the assembly script, shorts the two supplies and is caught by LVS.

## Corner crossings

Outside CI the row and write benches ran on the dense row at ten crossings of the supply and temperature ranges beyond the locked corners (`make crossings`, commit a9f3988). Every crossing met every row, and ss_cold stays the worst case for the miss and for pin-to-`match`. The smallest match margin of a crossing is 465 mV (sf, 1.08 V, 100 C). The table and the commands are in `doc/crossings.md`. The full array was not run at a crossing.

## CPU time

The run above took 1,733 s of wall time and 11,747 CPU s (195.8 CPU minutes): within the 30 minutes that CI aims at on 8 cores, but above its 170 CPU minutes. Each ngspice run uses one core. Against the clean-clone run of commit 93bbec4 (1,677 s and 10,758 CPU s), the drawn array's configuration adds about 570 CPU s (DRC, LVS and extraction of the 4,044 devices, its bench at three corners and its fault) and the nine drawn drivers' configurations about 160 s. The other 260 s or so are in the benches that now simulate the drawn drivers and the kit's extracted buffers, whose extraction adds nodes to every run: one row bench run took 21.3 CPU s at tt against 18.4 s with the schematic drivers (runs by hand). By hand at tt, a search run took about 1,020 s of wall time with every driver but the write driver drawn, and a model bench corner 750 CPU s before the drivers were drawn (its slice about 190 s and its array about 540 s). The drawn blocks' configurations run beside the macro's at a lower priority, so that its long runs keep their cores. Three looser solver settings were tried against the CPU time and rejected, because one stopped a run and two moved the energies by 0.5% or more (document Design failures). Every bench stays under half its time limit: the search bench's limit is 50 minutes, the model bench's 40 and the array bench's 30. On a 2-core machine the same run would take about 100 minutes, within the 120 minutes that CI allows.

## Use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45 with d_cosim, Icarus Verilog, xschem, KLayout, Magic, Netgen, OpenROAD with its flow scripts and `signoff` must be installed. `signoff` is the project's sign-off tool and is needed to run the benches: it supplies the kit's models, the corners and the leaf netlists, extracts the drawn row, and judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical MODE=lp         # write the table, search it, print the low-power match vectors, addresses and energy
python3 -m pytest -q tests   # the measurement and layout code's tests
```

The Python packages that the tests need are listed in `requirements.txt`. `make fill-sweep` and `make datasheet` install matplotlib for their plots.

`make typical` (with `MODE=fast`, the default) prints the fast-mode searches instead. A full-array run takes about 20 minutes of one core.

| Target | Function |
|---|---|
| `make netlist` | netlist the xschem leaves into `build/netlist` |
| `make cosim`, `make cases` | compile the controller's cosimulation top, and turn the test table into the command memory and the latch presets (`ROW=schematic` names the latches for a `signoff sim --schematic` run; `CASES=tests/cases/route_table.txt` selects the second route table for every target that runs the search bench) |
| `make gds` | draw the match row and every driver into `build/gds`, and assemble them into `build/gds/tcam16x12.gds` |
| `make row` | Magic DRC, Netgen LVS and a capacitance-only extraction of the drawn row, then the row and search benches at tt with the row in place |
| `make typical` | the search bench at tt |
| `make corners` | the search, row and write benches at every corner |
| `make mc` | 40 mismatch samples each of the row bench at ss_cold and ff_hot and of the write bench at sf_cold (`JOBS=2`) |
| `make crossings` | the row and write benches at ten crossings beyond the locked corners |
| `make model` | the model bench at `CORNER` (tt by default): characterise, run the model and the full array on the same keys, print the errors; at tt it keeps the parameters in `model/params/tt.params` |
| `make fill-sweep` | energy per search in both modes against table fill, on the model at tt, into `doc/fill_sweep.md` and `doc/fill_sweep.png` |
| `make datasheet` | `doc/datasheet.md` and `doc/matchline.png` from the last `signoff run` of the macro's, the drawn row's and the drawn array's configurations |
| `make controller` | the controller's self-checking testbench around the model (`doc/controller.md`) |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow`, timed after routing at the slow and fast corners (`doc/flow.md`) |
| `make breakdown` | search energy by block at `CORNER` (tt by default), on the schematic row or with `ROW=drawn` on the drawn row |
| `make row-split` | one word's pre-search miss by device group of the extracted row's end, in both modes, at `CORNER` |
| `make drawing`, `make row_png`, `make cell_png` | the committed pictures `doc/tcam_cell.png`, `doc/match_row.png` and `doc/tcam_cell_layout.png` |
| `make array_png`, `make sl_driver_png`, `make write_driver_png`, `make drivers_png` | the committed pictures of the drawn array, of one column's searchline and write drivers and of the line drivers under the row end |
| `make test` | the tests |

CI (`.ci/run`) installs what it uses, builds everything from source, runs the tests, runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending` and its own wall time and CPU time. The macro's configuration runs beside the others, which take a few minutes in all, and its report is printed last.

## Macro ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V); its current is the search energy |
| `wl_in[15:0]` | in | decoded wordline request |
| `we`, `wd1[11:0]`, `wd0[11:0]` | in | write enable and the two stored bits of each column |
| `key[11:0]` | in | search key, bit 11 most significant |
| `sl_en_pre`, `sl_en_main` | in | searchline enables for bits 11..9 and 8..0; each also turns its segment's precharge off |
| `pch_pre_b`, `pch_main`, `lp` | in | precharge controls and mode |
| `match[15:0]` | out | high where both segments of a word match. Every figure holds for one kit `sg13g2_buf_1` input at each `match` pin and no wire. A wire on `match` slows its fall on a miss and its rise after one. At ss_cold a heavier load can read a miss as a hit, or a hit as a miss. |

Each bit is stored as (d1, d0): (1,0) is one, (0,1) zero and (0,0) don't-care. The empty code written by a clear request is (1,1) in bits 11..9 and (0,0) in bits 8..0, so an empty entry never matches and never precharges its main segment in low-power mode.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `tcam_cell`, `sl_driver`, `ml_precharge`, `ml_sense`, `write_driver`, `wl_driver`, and the line drivers `ctrl_driver` (`we`), `pch_pre_driver`, `pch_main_driver`, `lp_driver`, `sl_en_pre_driver`, `sl_en_main_driver` |
| `spice/` | `match_row` and `tcam16x12`, hand-written SPICE, also the LVS references of the drawn row and array |
| `layout/` | one KLayout script for each drawn block (the match row, the searchline and write drivers with their strips' tie cells, the wordline driver with its column's end cells, the line drivers), the array's assembly script, the floorplan that they share, the Magic script of `make row` and the picture scripts |
| `rtl/` | the controller `tcam_ctrl`, its cosimulation top, the real-number model `tcam16x12_model` and the top that runs the model in place of the transistors |
| `model/params/` | the model's parameters at tt, generated by `make model` |
| `flow/` | the controller's OpenROAD flow settings, its SDC and the script that runs and times it |
| `benches/` | the plain ngspice decks `search`, `row`, `write`, the drawn array's own `array`, each drawn block's own bench, the row-end split `row_split`, and the controller's testbench with its runner |
| `measure/` | energy integration, the energy breakdown and row-end split, the ternary golden model, the test-case tooling, the search and array benches' stimulus and post scripts, the model's characterisation, the model, random-table and fill-sweep benches and the datasheet writer |
| `tests/` | pytest tests; `tests/cases/` holds the search bench's two route tables and their keys, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet, the model, the controller testbench and flow, the drawn row, the drawn macro, the design review, the design failures met, the corner crossings, the fill sweep and the pictures |

## Status

Every configuration ends SIGNOFF PASS: the macro's, the drawn row's, the drawn array's and each drawn driver's. Every row of the specification is met at every corner that it names, on transistors with the cosimulated controller and the drawn and extracted leaves in every bench, and the model agrees with the array at every corner. The whole macro is drawn, assembled by abutment, and checked by DRC, LVS and its own bench on its extraction. The project's route-table row is met at every corner. The low-power stretch row and two Revision B wiring budgets (searchline and `mlp`) are unmet and listed. The 250 MHz stretch row is met on nominal devices only; with mismatch at ss_cold it fails. CI's CPU time and wall time are above their targets (see CPU time). The controller passes its testbench and goes through the stock OpenROAD flow with no violation and positive slack at both corners, and is not joined to the drawn macro.

The project's own configuration adds eleven rows to the specification's: stored bits after writes over the opposite value and the latch presets that make that test meaningful (bench `search`, every corner), the low-power ratio on the bench's route table at every corner (bench `search`), the precharge turning off before the searchlines rise, the single-bit miss and pin-to-`match` under the flow's constraint at every corner (bench `row`), pin-to-`match` over the 40 mismatch samples at ss_cold (bench `row`), a write through the real write path at every corner and under mismatch at sf_cold (bench `write`), and 40 mismatch samples at ff_hot for wrong decisions and the match margin (bench `row`). The drawn row's configuration adds its area, the drawn array's its searches, its written bits and its presets, and each drawn driver's one row on that driver. Five planted faults are caught: a slipped decimal point in the drawing of the `pch_pre_b` driver, which leaves the precharge on as the searchlines rise (row precharge_off_first); an output column on the wrong drain of the drawn `lp` driver, which inverts the mode line (row lp_energy_ratio, on the model); a priority encoder that favours the highest address (row controller_bench); a layout slip that puts the main segment's sense on the pre-search segment (LVS of the drawn row); and a row pair placed unmirrored in the array (LVS of the drawn array).
