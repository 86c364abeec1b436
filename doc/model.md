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

The tables hold the model against the extracted dense row, from the model bench runs of the clean-clone CI run of commit 32d6b16 (`signoff run signoff/tcam.toml`, bench `model`). The mean error in each mode, as the bench prints it in `fast_energy_signed_error_pct` and `lp_energy_signed_error_pct` (%), is

| Corner | Fast | Low-power |
|---|---|---|
| tt | -0.08 | 3.34 |
| ss_cold | -0.55 | 1.72 |
| ff_hot | 0.67 | 3.25 |
| sf_cold | -0.79 | 2.78 |
| fs_hot | 0.38 | 3.35 |

The largest single-search error is the first low-power search after the mode change, 5.7 to 7.4% high at every corner but ss_cold (2.2%).

Every row of the next table is a line of the bench's log, so the table is refreshed with `grep '^| ' command.log` from each corner's run folder. The energies are those of each search's window, from its own start to the next search's start, so the last fast search also holds the idle cycle before the mode change.

| Corner | Search | Mode | Key | Array (fJ) | Model (fJ) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 0 | fast | 010011101001 | 696.6 | 692.9 | -0.54 |
| tt | 1 | fast | 111101100111 | 1188.7 | 1199.5 | +0.91 |
| tt | 2 | fast | 010011101000 | 1225.0 | 1212.9 | -0.99 |
| tt | 3 | fast | 011010101010 | 1239.8 | 1234.2 | -0.45 |
| tt | 4 | fast | 101101100111 | 1208.0 | 1217.9 | +0.82 |
| tt | 5 | fast | 100110011001 | 1220.2 | 1213.7 | -0.53 |
| tt | 6 | fast | 110110010110 | 1250.9 | 1259.9 | +0.72 |
| tt | 7 | fast | 000110111111 | 1502.5 | 1493.1 | -0.63 |
| tt | 8 | lp | 010011101001 | 666.3 | 715.8 | +7.43 |
| tt | 9 | lp | 111101100111 | 984.0 | 1002.4 | +1.87 |
| tt | 10 | lp | 010011101000 | 900.6 | 923.5 | +2.55 |
| tt | 11 | lp | 011010101010 | 888.6 | 902.9 | +1.61 |
| tt | 12 | lp | 101101100111 | 915.3 | 957.8 | +4.64 |
| tt | 13 | lp | 100110011001 | 898.7 | 901.2 | +0.27 |
| tt | 14 | lp | 110110010110 | 868.6 | 914.6 | +5.29 |
| tt | 15 | lp | 000110111111 | 859.1 | 896.1 | +4.31 |
| ss_cold | 0 | fast | 010011101001 | 555.8 | 549.8 | -1.07 |
| ss_cold | 1 | fast | 111101100111 | 956.2 | 956.2 | -0.01 |
| ss_cold | 2 | fast | 010011101000 | 983.8 | 965.8 | -1.84 |
| ss_cold | 3 | fast | 011010101010 | 996.7 | 983.7 | -1.31 |
| ss_cold | 4 | fast | 101101100111 | 969.9 | 970.6 | +0.07 |
| ss_cold | 5 | fast | 100110011001 | 980.7 | 967.6 | -1.33 |
| ss_cold | 6 | fast | 110110010110 | 1005.9 | 1004.1 | -0.17 |
| ss_cold | 7 | fast | 000110111111 | 1168.5 | 1177.8 | +0.80 |
| ss_cold | 8 | lp | 010011101001 | 575.6 | 588.1 | +2.17 |
| ss_cold | 9 | lp | 111101100111 | 791.7 | 798.8 | +0.89 |
| ss_cold | 10 | lp | 010011101000 | 722.2 | 733.3 | +1.55 |
| ss_cold | 11 | lp | 011010101010 | 714.6 | 717.0 | +0.33 |
| ss_cold | 12 | lp | 101101100111 | 735.5 | 760.1 | +3.35 |
| ss_cold | 13 | lp | 100110011001 | 721.5 | 718.2 | -0.46 |
| ss_cold | 14 | lp | 110110010110 | 703.8 | 725.6 | +3.09 |
| ss_cold | 15 | lp | 000110111111 | 690.4 | 711.4 | +3.04 |
| ff_hot | 0 | fast | 010011101001 | 890.2 | 888.8 | -0.16 |
| ff_hot | 1 | fast | 111101100111 | 1508.1 | 1535.4 | +1.81 |
| ff_hot | 2 | fast | 010011101000 | 1554.9 | 1556.9 | +0.13 |
| ff_hot | 3 | fast | 011010101010 | 1571.7 | 1582.7 | +0.70 |
| ff_hot | 4 | fast | 101101100111 | 1531.1 | 1561.3 | +1.98 |
| ff_hot | 5 | fast | 100110011001 | 1548.9 | 1554.4 | +0.35 |
| ff_hot | 6 | fast | 110110010110 | 1589.2 | 1617.6 | +1.79 |
| ff_hot | 7 | fast | 000110111111 | 1916.7 | 1894.2 | -1.17 |
| ff_hot | 8 | lp | 010011101001 | 863.4 | 912.6 | +5.69 |
| ff_hot | 9 | lp | 111101100111 | 1270.8 | 1296.1 | +1.99 |
| ff_hot | 10 | lp | 010011101000 | 1163.7 | 1195.5 | +2.73 |
| ff_hot | 11 | lp | 011010101010 | 1149.0 | 1169.2 | +1.75 |
| ff_hot | 12 | lp | 101101100111 | 1181.2 | 1238.1 | +4.82 |
| ff_hot | 13 | lp | 100110011001 | 1164.7 | 1168.0 | +0.28 |
| ff_hot | 14 | lp | 110110010110 | 1122.3 | 1183.3 | +5.43 |
| ff_hot | 15 | lp | 000110111111 | 1112.8 | 1158.8 | +4.14 |
| sf_cold | 0 | fast | 010011101001 | 563.0 | 557.3 | -1.02 |
| sf_cold | 1 | fast | 111101100111 | 964.2 | 965.3 | +0.11 |
| sf_cold | 2 | fast | 010011101000 | 993.3 | 975.6 | -1.78 |
| sf_cold | 3 | fast | 011010101010 | 1005.1 | 993.0 | -1.21 |
| sf_cold | 4 | fast | 101101100111 | 979.6 | 979.6 | -0.00 |
| sf_cold | 5 | fast | 100110011001 | 990.0 | 977.1 | -1.30 |
| sf_cold | 6 | fast | 110110010110 | 1014.9 | 1013.7 | -0.12 |
| sf_cold | 7 | fast | 000110111111 | 1216.9 | 1204.0 | -1.06 |
| sf_cold | 8 | lp | 010011101001 | 541.5 | 577.9 | +6.73 |
| sf_cold | 9 | lp | 111101100111 | 798.2 | 807.5 | +1.16 |
| sf_cold | 10 | lp | 010011101000 | 727.3 | 743.2 | +2.18 |
| sf_cold | 11 | lp | 011010101010 | 719.2 | 726.8 | +1.06 |
| sf_cold | 12 | lp | 101101100111 | 738.4 | 770.6 | +4.37 |
| sf_cold | 13 | lp | 100110011001 | 727.5 | 725.9 | -0.22 |
| sf_cold | 14 | lp | 110110010110 | 704.8 | 736.0 | +4.42 |
| sf_cold | 15 | lp | 000110111111 | 694.8 | 721.0 | +3.77 |
| fs_hot | 0 | fast | 010011101001 | 858.8 | 856.0 | -0.33 |
| fs_hot | 1 | fast | 111101100111 | 1462.4 | 1485.0 | +1.55 |
| fs_hot | 2 | fast | 010011101000 | 1508.7 | 1503.6 | -0.34 |
| fs_hot | 3 | fast | 011010101010 | 1526.6 | 1529.7 | +0.21 |
| fs_hot | 4 | fast | 101101100111 | 1487.2 | 1509.5 | +1.50 |
| fs_hot | 5 | fast | 100110011001 | 1502.4 | 1502.2 | -0.02 |
| fs_hot | 6 | fast | 110110010110 | 1540.4 | 1562.5 | +1.43 |
| fs_hot | 7 | fast | 000110111111 | 1853.9 | 1836.1 | -0.96 |
| fs_hot | 8 | lp | 010011101001 | 827.0 | 882.5 | +6.71 |
| fs_hot | 9 | lp | 111101100111 | 1219.6 | 1243.0 | +1.92 |
| fs_hot | 10 | lp | 010011101000 | 1116.8 | 1145.8 | +2.60 |
| fs_hot | 11 | lp | 011010101010 | 1100.9 | 1120.4 | +1.77 |
| fs_hot | 12 | lp | 101101100111 | 1135.6 | 1187.8 | +4.59 |
| fs_hot | 13 | lp | 100110011001 | 1112.7 | 1118.6 | +0.53 |
| fs_hot | 14 | lp | 110110010110 | 1073.8 | 1134.9 | +5.70 |
| fs_hot | 15 | lp | 000110111111 | 1067.6 | 1111.3 | +4.09 |
