# Real-number model

`tcam16x12_model` (rtl/tcam16x12_model.sv) has the macro's ports and follows its phases. It stores each word as the pair (d1, d0) of every bit, tracks whether each matchline segment is charged, discharged or unknown, and gives `match[15:0]` as the AND of each word's two segment states. It reads one parameter file per corner, which `measure/characterise.py` writes from a slice run at that corner, and books the energy of every event when the event happens. `energy_fj()` returns the energy drawn since time zero, leakage included.

## Behaviour

A write completes when a wordline pulse that opened with `we` high closes with `we` still high and the bitline data unchanged. A pulse cut by a reset or by a change of `wd1`, `wd0` or `we` leaves the word unknown, and a word never written is unknown, so a search that reaches it gives an unknown match bit. A cleared word holds (1,1) in bits 11 to 9, which mismatches every key.

The pre-search segment is precharged while `pch_pre_b` is low and evaluated while `sl_en_pre` is high. The main segment is precharged while `pch_main` is high and the word's gate is open, and evaluated while `sl_en_main` is high. In fast mode every gate is open. In low-power mode a gate is open behind a pre-search match, or behind a miss, as the slice run shows the circuit does (`lp_gate_pre_match`, `lp_gate_pre_miss`), so a gate of the wrong polarity moves the model's energy as it moves the transistors'. A segment evaluated with m mismatches reads discharged t(m) after its enable edge, and one left discharged stays so, drawing nothing, until it is precharged again. The precharge drivers take the searchline enables, so an enable releases its segment's precharge whatever the precharge pin does, and a precharge or an evaluation cut short leaves the segment unknown.

A run that starts from a table preset in the latches (`PRESET_FILE`) starts with every main segment charged, as the model bench starts the array. Without a preset every segment starts discharged.

## Energy

With n the events of each kind in a window of length T, the energy of a window is

E = Σ [ (e_line − e_line,fall) · n_rises + e_line,fall · n_falls ] + e_key · n_key_toggles
  + Σ_words [ e_pre,p · n_pre_recharges + e_main,p · n_main_recharges + e_gate · n_open_gates
  + e_pre,d(m) + e_main,d(m) + e_rise · n_match_rises + e_fall · n_match_falls ]
  + 16 · Σ_segments [ e_eval · n_enable_rises + e_release · n_enable_falls ] + P_leak · T

where the first sum runs over the five control lines and the twelve searchlines (each searchline pulsing with its enable), every e is taken in the mode of the moment, and a segment's discharge energy is e_d(m) = a + b/m by its mismatch count m. Each line draws on both of its edges, and each share is booked on its own edge. This matters at the edges of a run, because a fast search's enables and `pch_pre_b` fall after the next search has started, so the falling share of the last search before an idle cycle lands in that search's own window.

| Parameter | Meaning |
|---|---|
| `e_searchline_fj` | one column's searchline up and down, driver and 16 rows of load |
| `e_searchline_fall_fj` | the part of `e_searchline_fj` drawn as the enable falls |
| `e_key_fj` | one key bit changing, through the searchline driver's key inverter |
| `e_pch_pre_line_fj`, `e_pch_main_line_fj`, `e_sl_en_pre_line_fj`, `e_sl_en_main_line_fj` | one pulse of each global line, with its driver; an enable's pulse includes what its precharge driver draws as the enable falls |
| `e_pch_pre_line_fall_fj`, `e_pch_main_line_fall_fj`, `e_sl_en_pre_line_fall_fj`, `e_sl_en_main_line_fall_fj` | the part of each pulse drawn on the pin's falling edge |
| `e_lp_line_fj` | one rise and fall of the mode line |
| `e_lp_line_fall_fj` | the part of `e_lp_line_fj` drawn as the mode line falls |
| `e_pre_precharge_fj`, `e_main_precharge_fj` | recharging a discharged segment, with its sense |
| `e_main_gate_fj` | the main precharge gate of one open word toggling with `pch_main` |
| `e_pre_discharge_fj`, `e_main_discharge_fj` | a charged segment falling with m mismatches, by m |
| `e_pre_evaluate_fj`, `e_main_evaluate_fj` | one word's share of an evaluation with no discharge (searchline coupling) |
| `e_pre_release_fj`, `e_main_release_fj` | one word's share as the segment's searchlines fall; in fast mode the main entry holds both segments |
| `e_match_rise_fj`, `e_match_fall_fj` | the match gate of one word switching |
| `p_leak_uw` | the macro's leakage power at rest |
| `t_pre_precharge_ps`, `t_main_precharge_ps` | precharge pin to the match output rising |
| `t_pre_evaluate_ps`, `t_main_evaluate_ps` | enable pin to the match output falling, by mismatch count |

## Characterisation

The slice run holds four extracted match rows with stored words, every searchline and line driver, the write path at rest, and the gating inputs and wiring of the other twelve rows as load. Each block group has its own supply ammeter. A schedule of eight fast and eight low-power searches, timed as the controller launches them, makes every pre-search mismatch count and main-segment counts 1, 2, 3, 5 and 9 discharge a segment alone in both modes. An idle cycle follows every second fast search, so the searchlines fall once in a cycle without the next search's precharge. The row energies come from a least-squares fit of every phase of every simulated row against the events seen in its waveforms. The line and searchline energies come from fits of each driver's supply over half-cycle windows that open on the control edges, against the rising and falling edges and the key changes in each window, and the leakage from the idle cycles at the end. Low-power mode takes the match gate and precharge gate energies of fast mode, because in that mode a main segment is only recharged together with them.

The delays are the worst measured at each mismatch count, and a + b/m fitted to them where a count was not seen.

## Benches

| Bench | Corners | What it prints |
|---|---|---|
| `model` | all five | the mean energy per search of the model and of the full array on the search bench's eight fast and eight low-power keys, with the table preset in the latches, and their error in each mode (`fast_energy_error_pct`, `lp_energy_error_pct`); every search's energies and error are in its log as rows of the table below |
| `random_table` | tt | the fixed-seed random table on the model: both energies, the pre-search match rate and `lp_energy_ratio_pct` |
| `controller` | none | the controller's self-checking testbench around the model with the typical parameters (doc/controller.md) |

`make model CORNER=tt` runs the model bench at one corner and keeps the typical parameter file in model/params/tt.params, which the controller testbench and `make fill-sweep` read. That file is generated, and its first line says so.

## Per-search errors

The tables hold the model against the extracted row, from the model bench runs of commit 45346b1 (`make model CORNER=tt` at tt, and `signoff sim signoff/tcam.toml model --corner CORNER --out build/fix2_CORNER` at the other corners). The mean error in each mode, as the bench prints it in `fast_energy_signed_error_pct` and `lp_energy_signed_error_pct` (%), is

| Corner | Fast | Low-power |
|---|---|---|
| tt | -1.67 | -0.14 |
| ss_cold | -0.45 | -1.01 |
| ff_hot | -1.00 | -0.02 |
| sf_cold | -1.11 | -0.80 |
| fs_hot | -1.43 | -0.73 |

Every row of the next table is a line of the bench's log, so the table is refreshed with `grep '^| ' command.log` from each corner's run folder. The energies are those of each search's window, from its own start to the next search's start, so the last fast search also holds the idle cycle before the mode change.

| Corner | Search | Mode | Key | Array (fJ) | Model (fJ) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 0 | fast | 010011101001 | 1223.9 | 1194.3 | -2.42 |
| tt | 1 | fast | 111101100111 | 2150.8 | 2120.0 | -1.43 |
| tt | 2 | fast | 010011101000 | 2180.6 | 2135.8 | -2.05 |
| tt | 3 | fast | 011010101010 | 2223.5 | 2187.6 | -1.61 |
| tt | 4 | fast | 101101100111 | 2176.1 | 2154.7 | -0.98 |
| tt | 5 | fast | 100110011001 | 2189.6 | 2153.0 | -1.67 |
| tt | 6 | fast | 110110010110 | 2260.7 | 2235.7 | -1.11 |
| tt | 7 | fast | 000110111111 | 2736.4 | 2674.7 | -2.25 |
| tt | 8 | lp | 010011101001 | 1187.9 | 1198.3 | +0.88 |
| tt | 9 | lp | 111101100111 | 1781.3 | 1766.7 | -0.82 |
| tt | 10 | lp | 010011101000 | 1618.9 | 1617.8 | -0.07 |
| tt | 11 | lp | 011010101010 | 1587.1 | 1586.0 | -0.07 |
| tt | 12 | lp | 101101100111 | 1664.0 | 1680.4 | +0.99 |
| tt | 13 | lp | 100110011001 | 1614.7 | 1582.9 | -1.97 |
| tt | 14 | lp | 110110010110 | 1604.6 | 1611.0 | +0.40 |
| tt | 15 | lp | 000110111111 | 1581.0 | 1578.0 | -0.19 |
| ss_cold | 0 | fast | 010011101001 | 981.6 | 956.8 | -2.52 |
| ss_cold | 1 | fast | 111101100111 | 1699.8 | 1683.8 | -0.94 |
| ss_cold | 2 | fast | 010011101000 | 1724.8 | 1694.5 | -1.76 |
| ss_cold | 3 | fast | 011010101010 | 1759.0 | 1735.8 | -1.32 |
| ss_cold | 4 | fast | 101101100111 | 1719.9 | 1710.8 | -0.53 |
| ss_cold | 5 | fast | 100110011001 | 1736.1 | 1710.6 | -1.47 |
| ss_cold | 6 | fast | 110110010110 | 1791.8 | 1773.8 | -1.00 |
| ss_cold | 7 | fast | 000110111111 | 2018.7 | 2104.5 | +4.25 |
| ss_cold | 8 | lp | 010011101001 | 1084.5 | 974.0 | -10.18 |
| ss_cold | 9 | lp | 111101100111 | 1402.8 | 1398.7 | -0.29 |
| ss_cold | 10 | lp | 010011101000 | 1272.8 | 1276.9 | +0.32 |
| ss_cold | 11 | lp | 011010101010 | 1252.5 | 1251.1 | -0.12 |
| ss_cold | 12 | lp | 101101100111 | 1309.2 | 1324.1 | +1.14 |
| ss_cold | 13 | lp | 100110011001 | 1272.9 | 1256.0 | -1.33 |
| ss_cold | 14 | lp | 110110010110 | 1260.1 | 1268.5 | +0.67 |
| ss_cold | 15 | lp | 000110111111 | 1241.4 | 1245.1 | +0.30 |
| ff_hot | 0 | fast | 010011101001 | 1549.0 | 1528.0 | -1.35 |
| ff_hot | 1 | fast | 111101100111 | 2719.6 | 2705.7 | -0.51 |
| ff_hot | 2 | fast | 010011101000 | 2767.5 | 2728.1 | -1.42 |
| ff_hot | 3 | fast | 011010101010 | 2816.8 | 2792.5 | -0.86 |
| ff_hot | 4 | fast | 101101100111 | 2753.9 | 2749.4 | -0.17 |
| ff_hot | 5 | fast | 100110011001 | 2779.6 | 2749.2 | -1.09 |
| ff_hot | 6 | fast | 110110010110 | 2869.9 | 2856.9 | -0.46 |
| ff_hot | 7 | fast | 000110111111 | 3481.7 | 3410.1 | -2.06 |
| ff_hot | 8 | lp | 010011101001 | 1512.1 | 1521.0 | +0.59 |
| ff_hot | 9 | lp | 111101100111 | 2291.8 | 2267.5 | -1.06 |
| ff_hot | 10 | lp | 010011101000 | 2064.9 | 2074.0 | +0.44 |
| ff_hot | 11 | lp | 011010101010 | 2048.1 | 2033.6 | -0.71 |
| ff_hot | 12 | lp | 101101100111 | 2121.0 | 2153.2 | +1.52 |
| ff_hot | 13 | lp | 100110011001 | 2079.7 | 2030.9 | -2.34 |
| ff_hot | 14 | lp | 110110010110 | 2036.8 | 2064.5 | +1.36 |
| ff_hot | 15 | lp | 000110111111 | 2015.8 | 2021.7 | +0.29 |
| sf_cold | 0 | fast | 010011101001 | 989.3 | 962.0 | -2.75 |
| sf_cold | 1 | fast | 111101100111 | 1728.8 | 1708.7 | -1.16 |
| sf_cold | 2 | fast | 010011101000 | 1759.4 | 1721.7 | -2.14 |
| sf_cold | 3 | fast | 011010101010 | 1789.5 | 1763.2 | -1.47 |
| sf_cold | 4 | fast | 101101100111 | 1749.7 | 1736.8 | -0.74 |
| sf_cold | 5 | fast | 100110011001 | 1768.6 | 1735.7 | -1.86 |
| sf_cold | 6 | fast | 110110010110 | 1822.6 | 1802.2 | -1.12 |
| sf_cold | 7 | fast | 000110111111 | 2129.7 | 2155.4 | +1.20 |
| sf_cold | 8 | lp | 010011101001 | 1019.2 | 962.5 | -5.56 |
| sf_cold | 9 | lp | 111101100111 | 1431.4 | 1419.5 | -0.83 |
| sf_cold | 10 | lp | 010011101000 | 1302.8 | 1297.9 | -0.38 |
| sf_cold | 11 | lp | 011010101010 | 1276.3 | 1272.1 | -0.33 |
| sf_cold | 12 | lp | 101101100111 | 1338.1 | 1348.0 | +0.74 |
| sf_cold | 13 | lp | 100110011001 | 1297.4 | 1271.1 | -2.03 |
| sf_cold | 14 | lp | 110110010110 | 1280.4 | 1291.5 | +0.86 |
| sf_cold | 15 | lp | 000110111111 | 1263.9 | 1265.4 | +0.12 |
| fs_hot | 0 | fast | 010011101001 | 1498.9 | 1483.1 | -1.06 |
| fs_hot | 1 | fast | 111101100111 | 2649.5 | 2624.6 | -0.94 |
| fs_hot | 2 | fast | 010011101000 | 2697.6 | 2645.4 | -1.93 |
| fs_hot | 3 | fast | 011010101010 | 2747.4 | 2708.5 | -1.41 |
| fs_hot | 4 | fast | 101101100111 | 2685.8 | 2667.9 | -0.67 |
| fs_hot | 5 | fast | 100110011001 | 2707.8 | 2665.1 | -1.58 |
| fs_hot | 6 | fast | 110110010110 | 2793.7 | 2769.1 | -0.88 |
| fs_hot | 7 | fast | 000110111111 | 3389.9 | 3303.9 | -2.54 |
| fs_hot | 8 | lp | 010011101001 | 1466.5 | 1476.8 | +0.70 |
| fs_hot | 9 | lp | 111101100111 | 2220.3 | 2185.8 | -1.55 |
| fs_hot | 10 | lp | 010011101000 | 2013.3 | 2000.2 | -0.65 |
| fs_hot | 11 | lp | 011010101010 | 1978.8 | 1961.3 | -0.88 |
| fs_hot | 12 | lp | 101101100111 | 2066.3 | 2077.5 | +0.54 |
| fs_hot | 13 | lp | 100110011001 | 2010.5 | 1957.2 | -2.65 |
| fs_hot | 14 | lp | 110110010110 | 1993.7 | 1991.9 | -0.09 |
| fs_hot | 15 | lp | 000110111111 | 1965.6 | 1950.2 | -0.78 |

The first low-power search reads 10.2% low at ss_cold and 5.6% low at sf_cold, and the last fast search high by part of the same energy. At the cold corners the recharge of the pre-search segments that the last fast search discharged runs past the start of the first low-power search, while the model books it at the gate edge.
