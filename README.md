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

## Results

Every figure below is from transistor-level simulation of the schematic. No layout has been drawn yet, so nothing here is extracted. All of them come from one run of `signoff run signoff/tcam.toml` in CI (`.ci/run` on a clean clone, 1,941 s of wall time on 8 cores): bench `search` for the full array with the cosimulated controller, and bench `row` for the critical row.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Correct searches, fast 200 MHz and low-power 100 MHz | 16 | 16 | 16 | 16 | 16 | 16 of 16 |
| Correct searches, fast 250 MHz | 8 | 8 | 8 | 8 | 8 | 8 of 8 (stretch) |
| Fast-mode energy per search (pJ) | 1.673 | 1.307 | 2.156 | 1.342 | 2.075 | |
| Low-power energy per search (pJ) | 1.185 | 0.931 | 1.551 | 0.948 | 1.479 | |
| Low-power over fast-mode energy, bench keys (%) | 70.8 | 71.2 | 71.9 | 70.7 | 71.3 | |
| Fast-mode macro power at 200 MHz (mW) | 0.335 | 0.261 | 0.431 | 0.268 | 0.415 | 0.8 at tt |
| Logic-supply energy per search, fast and low-power (pJ) | 0.255, 0.157 | 0.199, 0.125 | 0.351, 0.217 | 0.203, 0.127 | 0.324, 0.197 | |
| Stored bits wrong after writes over the opposite value | 0 | 0 | 0 | 0 | 0 | 0 |
| Single-bit miss, searchline edge to sense trip (ns) | 0.235 | 0.395 | 0.173 | 0.316 | 0.209 | 1.5 at ss_cold |
| Matching segment above its sense trip at the end of evaluation (mV) | 552 | 504 | 581 | 465 | 631 | 150 at ff_hot |
| Precharge overlap with the rising searchlines (ps; negative is off first) | -38 | -68 | -27 | -64 | -27 | 0 |

Over 40 fixed-seed mismatch samples of the critical row at ss_cold there was no wrong sense decision (limit 0). The smallest decision margin was 472 mV and the single-bit miss took 0.371 to 0.456 ns.

The low-power and fast-mode energies at tt are 1.185 pJ and 1.673 pJ per search, a ratio of 70.8%. This ratio is taken over the bench's own eight keys on a route-like table, where 12.5% of the words match in their pre-search segment during the low-power searches. It is not the specification's ratio, which is taken on the model over a fixed-seed random table with 25% don't-care bits. The model, its random-table bench and the model-to-transistor agreement rows are still pending.

Energy is the integral of the `vdd` current times its voltage over each search window, from every simulator time point, computed by `measure/energy.py`. A window runs from the start of one search to the start of the next, so the idle cycle of a mode change is charged to the search before it, and writes are charged to no search. The kit buffers that drive the macro inputs sit on a separate logic supply, whose energy is listed apart and is not macro energy.

## Use

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice 45 with d_cosim, Icarus Verilog, xschem and `signoff` must be installed. `signoff` is the project's sign-off tool and is needed to run the benches: it supplies the kit's models, the corners and the leaf netlists, and judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make typical MODE=lp         # write the table, search it, print the low-power match vectors, addresses and energy
python3 -m pytest -q tests   # the measurement code's tests
```

The Python packages that the tests need are listed in `requirements.txt`.

`make typical` (with `MODE=fast`, the default) prints the fast-mode searches instead. A full-array run takes about 30 minutes of one core.

| Target | Function |
|---|---|
| `make netlist` | netlist the xschem leaves into `build/netlist` |
| `make cosim`, `make cases` | compile the controller's cosimulation top, and turn the test table into the command memory and the latch presets |
| `make typical` | the search bench at tt |
| `make corners` | the search and row benches at every corner |
| `make mc` | 40 mismatch samples of the row bench at ss_cold |
| `make test` | the measurement code's tests |
| `make row`, `make model`, `make fill-sweep`, `make datasheet` | not built yet; each says so and exits non-zero |

CI (`.ci/run`) installs what it uses, builds everything from source, runs the tests, runs `signoff run signoff/tcam.toml` whole, prints `signoff/pending` and its own wall time.

## Macro ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V (1.08 to 1.32 V); its current is the search energy |
| `wl_in[15:0]` | in | decoded wordline request |
| `we`, `wd1[11:0]`, `wd0[11:0]` | in | write enable and the two stored bits of each column |
| `key[11:0]` | in | search key, bit 11 most significant |
| `sl_en_pre`, `sl_en_main` | in | searchline enables for bits 11..9 and 8..0 |
| `pch_pre_b`, `pch_main`, `lp` | in | precharge controls and mode |
| `match[15:0]` | out | high where both segments of a word match |

Each bit is stored as (d1, d0): (1,0) is one, (0,1) zero and (0,0) don't-care. The empty code written by a clear request is (1,1) in bits 11..9 and (0,0) in bits 8..0, so an empty entry never matches and never precharges its main segment in low-power mode.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `tcam_cell`, `sl_driver`, `ml_precharge`, `ml_sense`, `write_driver`, `wl_driver`, `ctrl_driver` |
| `spice/` | `match_row` and `tcam16x12`, hand-written SPICE with estimated wire loads |
| `rtl/` | the controller `tcam_ctrl` and its cosimulation top |
| `benches/` | the plain ngspice decks `search` and `row` |
| `measure/` | energy integration, the ternary golden model, the test-case tooling and the search bench's post script |
| `tests/` | pytest tests; `tests/cases/` holds the search bench's route table and keys |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |

## Status

The whole macro runs on transistors with the cosimulated controller at all five corners. The drawn match row, the real-number model with its random-table and agreement rows, the controller's self-checking bench and flow, and the four planted faults are not built yet. Of the corner crossings outside the locked corners, only the row bench has been run (fast n at 1.08 V and 100 C, with fast or slow p, every row met). These items are listed in `signoff/pending` with their reasons.

The project's own configuration adds four rows to the specification's: stored bits after writes over the opposite value and the latch presets that make that test meaningful (bench `search`, every corner), the precharge turning off before the searchlines rise, and the single-bit miss delay at every corner rather than at ss_cold alone (bench `row`).
