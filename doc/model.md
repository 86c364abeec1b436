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

The tables hold the model against the extracted dense row, from the model bench runs of the clean-clone CI run of commit 999bfd0 (`signoff run signoff/tcam.toml`, bench `model`). The mean error in each mode, as the bench prints it in `fast_energy_signed_error_pct` and `lp_energy_signed_error_pct` (%), is

| Corner | Fast | Low-power |
|---|---|---|
| tt | -1.28 | -0.07 |
| ss_cold | 0.62 | 2.45 |
| ff_hot | -0.08 | 1.53 |
| sf_cold | -2.24 | 1.25 |

The full-array runs at fs_hot did not finish in that run, so those corners are missing here.

Every row of the next table is a line of the bench's log, so the table is refreshed with `grep '^| ' command.log` from each corner's run folder. The energies are those of each search's window, from its own start to the next search's start, so the last fast search also holds the idle cycle before the mode change.

| Corner | Search | Mode | Key | Array (fJ) | Model (fJ) | Error (%) |
|---|---|---|---|---|---|---|
| tt | 0 | fast | 010011101001 | 707.8 | 702.7 | -0.73 |
| tt | 1 | fast | 111101100111 | 1229.4 | 1225.6 | -0.31 |
| tt | 2 | fast | 010011101000 | 1265.0 | 1240.6 | -1.94 |
| tt | 3 | fast | 011010101010 | 1282.4 | 1262.6 | -1.55 |
| tt | 4 | fast | 101101100111 | 1249.7 | 1245.8 | -0.31 |
| tt | 5 | fast | 100110011001 | 1261.7 | 1241.7 | -1.59 |
| tt | 6 | fast | 110110010110 | 1294.9 | 1290.0 | -0.38 |
| tt | 7 | fast | 000110111111 | 1571.9 | 1528.1 | -2.78 |
| tt | 8 | lp | 010011101001 | 707.2 | 739.8 | +4.61 |
| tt | 9 | lp | 111101100111 | 1078.8 | 1065.8 | -1.20 |
| tt | 10 | lp | 010011101000 | 987.3 | 984.3 | -0.30 |
| tt | 11 | lp | 011010101010 | 981.3 | 964.1 | -1.75 |
| tt | 12 | lp | 101101100111 | 1004.9 | 1021.1 | +1.61 |
| tt | 13 | lp | 100110011001 | 994.5 | 962.1 | -3.26 |
| tt | 14 | lp | 110110010110 | 976.7 | 981.0 | +0.44 |
| tt | 15 | lp | 000110111111 | 950.9 | 958.4 | +0.79 |
| ss_cold | 0 | fast | 010011101001 | 560.4 | 557.0 | -0.60 |
| ss_cold | 1 | fast | 111101100111 | 961.1 | 971.0 | +1.04 |
| ss_cold | 2 | fast | 010011101000 | 986.8 | 981.0 | -0.58 |
| ss_cold | 3 | fast | 011010101010 | 1001.9 | 999.4 | -0.25 |
| ss_cold | 4 | fast | 101101100111 | 974.9 | 986.0 | +1.14 |
| ss_cold | 5 | fast | 100110011001 | 985.5 | 983.3 | -0.22 |
| ss_cold | 6 | fast | 110110010110 | 1010.8 | 1020.4 | +0.95 |
| ss_cold | 7 | fast | 000110111111 | 1168.4 | 1199.4 | +2.65 |
| ss_cold | 8 | lp | 010011101001 | 593.3 | 605.4 | +2.04 |
| ss_cold | 9 | lp | 111101100111 | 823.5 | 841.8 | +2.23 |
| ss_cold | 10 | lp | 010011101000 | 759.5 | 775.4 | +2.10 |
| ss_cold | 11 | lp | 011010101010 | 751.9 | 760.4 | +1.13 |
| ss_cold | 12 | lp | 101101100111 | 773.6 | 802.9 | +3.79 |
| ss_cold | 13 | lp | 100110011001 | 756.0 | 762.2 | +0.83 |
| ss_cold | 14 | lp | 110110010110 | 745.5 | 772.3 | +3.60 |
| ss_cold | 15 | lp | 000110111111 | 726.7 | 755.0 | +3.89 |
| ff_hot | 0 | fast | 010011101001 | 912.2 | 905.2 | -0.77 |
| ff_hot | 1 | fast | 111101100111 | 1552.9 | 1571.1 | +1.17 |
| ff_hot | 2 | fast | 010011101000 | 1603.3 | 1594.1 | -0.57 |
| ff_hot | 3 | fast | 011010101010 | 1621.5 | 1620.6 | -0.05 |
| ff_hot | 4 | fast | 101101100111 | 1582.5 | 1598.3 | +1.00 |
| ff_hot | 5 | fast | 100110011001 | 1597.6 | 1592.3 | -0.34 |
| ff_hot | 6 | fast | 110110010110 | 1637.0 | 1657.2 | +1.23 |
| ff_hot | 7 | fast | 000110111111 | 1985.5 | 1944.1 | -2.09 |
| ff_hot | 8 | lp | 010011101001 | 896.2 | 940.8 | +4.97 |
| ff_hot | 9 | lp | 111101100111 | 1364.8 | 1364.2 | -0.05 |
| ff_hot | 10 | lp | 010011101000 | 1252.6 | 1260.3 | +0.62 |
| ff_hot | 11 | lp | 011010101010 | 1239.5 | 1234.8 | -0.38 |
| ff_hot | 12 | lp | 101101100111 | 1262.1 | 1304.5 | +3.37 |
| ff_hot | 13 | lp | 100110011001 | 1253.3 | 1234.8 | -1.48 |
| ff_hot | 14 | lp | 110110010110 | 1211.9 | 1253.3 | +3.41 |
| ff_hot | 15 | lp | 000110111111 | 1189.1 | 1225.0 | +3.02 |
| sf_cold | 0 | fast | 010011101001 | 578.1 | 564.1 | -2.43 |
| sf_cold | 1 | fast | 111101100111 | 1000.0 | 986.5 | -1.35 |
| sf_cold | 2 | fast | 010011101000 | 1027.1 | 997.3 | -2.91 |
| sf_cold | 3 | fast | 011010101010 | 1043.3 | 1016.0 | -2.61 |
| sf_cold | 4 | fast | 101101100111 | 1016.6 | 1002.2 | -1.41 |
| sf_cold | 5 | fast | 100110011001 | 1026.9 | 999.4 | -2.67 |
| sf_cold | 6 | fast | 110110010110 | 1054.3 | 1037.6 | -1.58 |
| sf_cold | 7 | fast | 000110111111 | 1273.3 | 1236.6 | -2.88 |
| sf_cold | 8 | lp | 010011101001 | 563.6 | 595.3 | +5.62 |
| sf_cold | 9 | lp | 111101100111 | 851.0 | 850.7 | -0.03 |
| sf_cold | 10 | lp | 010011101000 | 780.9 | 784.5 | +0.46 |
| sf_cold | 11 | lp | 011010101010 | 765.4 | 769.4 | +0.52 |
| sf_cold | 12 | lp | 101101100111 | 794.3 | 812.8 | +2.33 |
| sf_cold | 13 | lp | 100110011001 | 780.1 | 768.9 | -1.44 |
| sf_cold | 14 | lp | 110110010110 | 764.9 | 781.3 | +2.15 |
| sf_cold | 15 | lp | 000110111111 | 750.3 | 763.5 | +1.75 |

On the first drawing the first low-power search read 10.2% low at ss_cold and 5.6% low at sf_cold, because the recharge of the pre-search segments that the last fast search discharged ran past the start of the first low-power search, while the model books it at the gate edge. On the dense row, whose pre-search segments are lighter, the first low-power search reads from 2.0% to 5.6% high at the four corners that ran, and it is the largest single-search error there.