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

The tables hold the model against the extracted leaves, from the model bench runs of the clean-clone CI run of commit 6587525 (`signoff run signoff/tcam.toml`, bench `model`). The mean error in each mode, as the bench prints it in `fast_energy_signed_error_pct` and `lp_energy_signed_error_pct` (%), is

| Corner | Fast | Low-power |
|---|---|---|
| tt | -0.25 | 2.90 |
| ss_cold | -0.66 | 1.41 |
| ff_hot | 0.80 | 3.33 |
| sf_cold | -0.77 | 2.35 |
| fs_hot | 0.28 | 3.13 |

The largest single-search error is the first low-power search after the mode change, 5.9 to 7.2% high at every corner but ss_cold, where it is 1.7% high and no search is off by more than 3.1%.

Every row of the next table is a line of the bench's log, so the table is refreshed with `grep '^| ' command.log` from each corner's run folder. The energies are those of each search's window, from its own start to the next search's start, so the last fast search also holds the idle cycle before the mode change.

| Corner | Search | Mode | Key | Array (fJ) | Model (fJ) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 0 | fast | 010011101001 | 687.6 | 683.5 | -0.60 |
| tt | 1 | fast | 111101100111 | 1189.0 | 1198.0 | +0.76 |
| tt | 2 | fast | 010011101000 | 1225.9 | 1212.1 | -1.12 |
| tt | 3 | fast | 011010101010 | 1238.6 | 1230.5 | -0.65 |
| tt | 4 | fast | 101101100111 | 1210.1 | 1217.3 | +0.60 |
| tt | 5 | fast | 100110011001 | 1220.7 | 1213.8 | -0.57 |
| tt | 6 | fast | 110110010110 | 1251.7 | 1257.6 | +0.47 |
| tt | 7 | fast | 000110111111 | 1514.9 | 1501.9 | -0.86 |
| tt | 8 | lp | 010011101001 | 662.5 | 710.2 | +7.20 |
| tt | 9 | lp | 111101100111 | 987.1 | 1002.1 | +1.52 |
| tt | 10 | lp | 010011101000 | 904.7 | 924.0 | +2.13 |
| tt | 11 | lp | 011010101010 | 890.9 | 900.7 | +1.10 |
| tt | 12 | lp | 101101100111 | 920.2 | 958.0 | +4.11 |
| tt | 13 | lp | 100110011001 | 902.7 | 902.1 | -0.07 |
| tt | 14 | lp | 110110010110 | 871.9 | 913.5 | +4.78 |
| tt | 15 | lp | 000110111111 | 863.1 | 895.3 | +3.72 |
| ss_cold | 0 | fast | 010011101001 | 549.5 | 544.0 | -1.01 |
| ss_cold | 1 | fast | 111101100111 | 960.2 | 958.7 | -0.15 |
| ss_cold | 2 | fast | 010011101000 | 988.7 | 969.3 | -1.96 |
| ss_cold | 3 | fast | 011010101010 | 999.6 | 984.6 | -1.50 |
| ss_cold | 4 | fast | 101101100111 | 974.7 | 974.3 | -0.04 |
| ss_cold | 5 | fast | 100110011001 | 985.0 | 971.6 | -1.37 |
| ss_cold | 6 | fast | 110110010110 | 1009.5 | 1006.5 | -0.31 |
| ss_cold | 7 | fast | 000110111111 | 1182.7 | 1190.5 | +0.65 |
| ss_cold | 8 | lp | 010011101001 | 574.5 | 584.2 | +1.69 |
| ss_cold | 9 | lp | 111101100111 | 796.1 | 801.7 | +0.69 |
| ss_cold | 10 | lp | 010011101000 | 727.8 | 736.6 | +1.20 |
| ss_cold | 11 | lp | 011010101010 | 717.9 | 718.0 | +0.02 |
| ss_cold | 12 | lp | 101101100111 | 740.2 | 763.3 | +3.12 |
| ss_cold | 13 | lp | 100110011001 | 726.8 | 721.6 | -0.72 |
| ss_cold | 14 | lp | 110110010110 | 707.6 | 727.7 | +2.84 |
| ss_cold | 15 | lp | 000110111111 | 695.6 | 713.4 | +2.56 |
| ff_hot | 0 | fast | 010011101001 | 875.9 | 875.9 | -0.01 |
| ff_hot | 1 | fast | 111101100111 | 1499.3 | 1528.8 | +1.97 |
| ff_hot | 2 | fast | 010011101000 | 1545.8 | 1550.5 | +0.30 |
| ff_hot | 3 | fast | 011010101010 | 1561.4 | 1572.9 | +0.74 |
| ff_hot | 4 | fast | 101101100111 | 1524.4 | 1555.2 | +2.02 |
| ff_hot | 5 | fast | 100110011001 | 1541.2 | 1549.2 | +0.52 |
| ff_hot | 6 | fast | 110110010110 | 1577.6 | 1609.2 | +2.00 |
| ff_hot | 7 | fast | 000110111111 | 1917.5 | 1897.8 | -1.03 |
| ff_hot | 8 | lp | 010011101001 | 853.0 | 903.1 | +5.88 |
| ff_hot | 9 | lp | 111101100111 | 1264.5 | 1293.2 | +2.27 |
| ff_hot | 10 | lp | 010011101000 | 1161.4 | 1193.2 | +2.74 |
| ff_hot | 11 | lp | 011010101010 | 1146.4 | 1163.8 | +1.52 |
| ff_hot | 12 | lp | 101101100111 | 1178.2 | 1235.3 | +4.85 |
| ff_hot | 13 | lp | 100110011001 | 1159.0 | 1166.7 | +0.67 |
| ff_hot | 14 | lp | 110110010110 | 1118.4 | 1179.3 | +5.45 |
| ff_hot | 15 | lp | 000110111111 | 1109.8 | 1155.2 | +4.09 |
| sf_cold | 0 | fast | 010011101001 | 555.3 | 550.8 | -0.82 |
| sf_cold | 1 | fast | 111101100111 | 964.3 | 965.7 | +0.15 |
| sf_cold | 2 | fast | 010011101000 | 993.5 | 976.8 | -1.68 |
| sf_cold | 3 | fast | 011010101010 | 1004.2 | 991.5 | -1.27 |
| sf_cold | 4 | fast | 101101100111 | 981.0 | 980.9 | -0.01 |
| sf_cold | 5 | fast | 100110011001 | 990.5 | 978.9 | -1.17 |
| sf_cold | 6 | fast | 110110010110 | 1014.6 | 1013.5 | -0.11 |
| sf_cold | 7 | fast | 000110111111 | 1227.0 | 1212.9 | -1.16 |
| sf_cold | 8 | lp | 010011101001 | 537.8 | 574.2 | +6.76 |
| sf_cold | 9 | lp | 111101100111 | 800.0 | 808.4 | +1.05 |
| sf_cold | 10 | lp | 010011101000 | 731.7 | 744.7 | +1.78 |
| sf_cold | 11 | lp | 011010101010 | 723.7 | 725.9 | +0.30 |
| sf_cold | 12 | lp | 101101100111 | 744.3 | 772.0 | +3.72 |
| sf_cold | 13 | lp | 100110011001 | 731.5 | 727.7 | -0.52 |
| sf_cold | 14 | lp | 110110010110 | 707.7 | 736.0 | +4.01 |
| sf_cold | 15 | lp | 000110111111 | 699.9 | 721.2 | +3.04 |
| fs_hot | 0 | fast | 010011101001 | 848.3 | 844.3 | -0.46 |
| fs_hot | 1 | fast | 111101100111 | 1461.4 | 1481.3 | +1.36 |
| fs_hot | 2 | fast | 010011101000 | 1505.8 | 1500.7 | -0.33 |
| fs_hot | 3 | fast | 011010101010 | 1520.6 | 1523.1 | +0.16 |
| fs_hot | 4 | fast | 101101100111 | 1486.1 | 1506.7 | +1.39 |
| fs_hot | 5 | fast | 100110011001 | 1501.0 | 1500.2 | -0.05 |
| fs_hot | 6 | fast | 110110010110 | 1538.3 | 1557.4 | +1.24 |
| fs_hot | 7 | fast | 000110111111 | 1863.8 | 1844.1 | -1.05 |
| fs_hot | 8 | lp | 010011101001 | 819.9 | 875.6 | +6.79 |
| fs_hot | 9 | lp | 111101100111 | 1219.5 | 1242.4 | +1.88 |
| fs_hot | 10 | lp | 010011101000 | 1117.3 | 1145.7 | +2.54 |
| fs_hot | 11 | lp | 011010101010 | 1102.0 | 1117.1 | +1.37 |
| fs_hot | 12 | lp | 101101100111 | 1139.0 | 1187.3 | +4.24 |
| fs_hot | 13 | lp | 100110011001 | 1115.6 | 1119.4 | +0.34 |
| fs_hot | 14 | lp | 110110010110 | 1078.5 | 1132.9 | +5.04 |
| fs_hot | 15 | lp | 000110111111 | 1067.5 | 1109.7 | +3.95 |