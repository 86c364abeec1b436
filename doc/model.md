# Real-number model

`tcam16x12_model` (rtl/tcam16x12_model.sv) has the macro's ports and follows its phases. It stores each word as the pair (d1, d0) of every bit, tracks whether each matchline segment is charged, discharged or unknown, and gives `match[15:0]` as the AND of each word's two segment states. It reads one parameter file per corner, which `measure/characterise.py` writes from a slice run at that corner, and books the energy of every event when the event happens. `energy_fj()` returns the energy drawn since time zero, leakage included.

## Behaviour

A write completes when a wordline pulse that opened with `we` high closes with `we` still high and the bitline data unchanged. A pulse cut by a reset or by a change of `wd1`, `wd0` or `we` leaves the word unknown, and a word never written is unknown, so a search that reaches it gives an unknown match bit. A cleared word holds (1,1) in bits 11 to 9, which mismatches every key.

The pre-search segment is precharged while `pch_pre_b` is low and evaluated while `sl_en_pre` is high. The main segment is precharged while `pch_main` is high and the word's gate is open, and evaluated while `sl_en_main` is high. In fast mode every gate is open. In low-power mode a gate is open behind a pre-search match, or behind a miss, as the slice run shows the circuit does (`lp_gate_pre_match`, `lp_gate_pre_miss`), so a gate of the wrong polarity moves the model's energy as it moves the transistors'. A segment evaluated with m mismatches reads discharged t(m) after its enable edge, and one left discharged stays so, drawing nothing, until it is precharged again. The precharge drivers take the searchline enables, so an enable releases its segment's precharge whatever the precharge pin does, and a precharge or an evaluation cut short leaves the segment unknown.

## Energy

With n the events of each kind in a window of length T, the energy of a window is

E = Σ e_line · n_pulses + 12 · e_sl · n_searches + e_key · n_key_toggles
  + Σ_words [ e_pre,p · n_pre_recharges + e_main,p · n_main_recharges + e_gate · n_open_gates
  + e_pre,d(m) + e_main,d(m) + e_rise · n_match_rises + e_fall · n_match_falls ]
  + 16 · (e_pre,eval + e_main,eval) · n_searches + P_leak · T

where every e is taken in the mode of the moment, a segment's discharge energy is e_d(m) = a + b/m by its mismatch count m, and each line pulse is booked on the edge that charges its line.

| Parameter | Meaning |
|---|---|
| `e_searchline_fj` | one column's searchline up and down, driver and 16 rows of load |
| `e_key_fj` | one key bit changing, through the searchline driver's key inverter |
| `e_pch_pre_line_fj`, `e_pch_main_line_fj`, `e_sl_en_pre_line_fj`, `e_sl_en_main_line_fj` | one pulse of each global line, with its driver |
| `e_lp_line_fj` | one rise and fall of the mode line |
| `e_pre_precharge_fj`, `e_main_precharge_fj` | recharging a discharged segment, with its sense |
| `e_main_gate_fj` | the main precharge gate of one open word toggling with `pch_main` |
| `e_pre_discharge_fj`, `e_main_discharge_fj` | a charged segment falling with m mismatches, by m |
| `e_pre_evaluate_fj`, `e_main_evaluate_fj` | one word's share of an evaluation with no discharge (searchline coupling) |
| `e_match_rise_fj`, `e_match_fall_fj` | the match gate of one word switching |
| `p_leak_uw` | the macro's leakage power at rest |
| `t_pre_precharge_ps`, `t_main_precharge_ps` | precharge pin to the match output rising |
| `t_pre_evaluate_ps`, `t_main_evaluate_ps` | enable pin to the match output falling, by mismatch count |

## Characterisation

The slice run holds four extracted match rows with stored words, every searchline and line driver, the write path at rest, and the gating inputs and wiring of the other twelve rows as load. Each block group has its own supply ammeter. A schedule of eight fast and eight low-power searches, timed as the controller launches them, makes every pre-search mismatch count and main-segment counts 1, 2, 3, 5 and 9 discharge a segment alone in both modes. The row energies come from a least-squares fit of every phase of every simulated row against the events seen in its waveforms, the line energies from each driver's supply over all pulses, the searchline energies from a fit over the searches' key changes, and the leakage from the idle cycles at the end. Low-power mode takes the match gate and precharge gate energies of fast mode, because in that mode a main segment is only recharged together with them.

The delays are the worst measured at each mismatch count, and a + b/m fitted to them where a count was not seen.

## Benches

| Bench | Corners | What it prints |
|---|---|---|
| `model` | all five | the mean energy per search of the model and of the full array on the search bench's eight fast and eight low-power keys, with the table preset in the latches, and their error in each mode (`fast_energy_error_pct`, `lp_energy_error_pct`); every search's error is in its log |
| `random_table` | tt | the fixed-seed random table on the model: both energies, the pre-search match rate and `lp_energy_ratio_pct` |
| `controller` | none | the controller's self-checking testbench around the model with the typical parameters (doc/controller.md) |

`make model CORNER=tt` runs the model bench at one corner and keeps the typical parameter file in model/params/tt.params, which the controller testbench and `make fill-sweep` read. That file is generated, and its first line says so.
