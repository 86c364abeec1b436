# Controller testbench

The controller testbench (`benches/tcam_ctrl_tb.sv`) runs `tcam_ctrl` against `tcam16x12_model`, the real-number model of the macro, in Icarus Verilog at the 400 MHz controller clock. Every controller output reaches the model's pins through a transport delay of 588 ps (`LAUNCH_DELAY_PS`), the share of the evaluate cycle that the routed controller takes at slow from launch to capture (flow bench, `cosim_launch_ns`), and `match` returns to the controller without added delay. A host sequencer in the bench issues writes, clears and searches through the `req_valid` and `req_ready` handshake, and changes `mode_lp` only while the controller is idle.

The model takes its delays from the parameter file of the typical corner's characterisation (`model/params/tt.params`). The bench therefore checks the controller's logic with the macro's typical timing, and it has no process corner of its own.

## Expected responses

The bench keeps its own copy of the table, in which every word is empty (cleared), known (value and care) or unknown. A word is unknown at power-up and after a reset that cut its write in any cycle of the write. When the controller accepts a search, the bench computes the expected match vector from this table. A known word matches where every bit with care 1 equals the key, an empty word never matches, and an unknown word gives x, as the model does.

| Output | Expected |
|---|---|
| `rsp_valid` | high for exactly one cycle per search, set by the third rising edge after the accepting edge in fast mode and by the fifth in low-power mode, never for a write |
| `rsp_match` | the expected vector in every known word |
| `rsp_hit` | 1 when a known word matches, 0 when every word is known and none matches |
| `rsp_addr` | the lowest matching address, unless an unknown word lies below it |

A field that an unknown word could decide is not compared, because the controller passes the model's x on.

At every rising edge from the first reset on, the bench also checks the macro side. Every macro-side output, `req_ready` and `rsp_valid` must be 0 or 1. Outside a search, in writes and idle cycles, `pch_pre_b`, `pch_main`, `sl_en_pre` and `sl_en_main` must be low at the end of the cycle. A wordline may be high only with `we` high, and only one at a time.

## Reset test

After every fall of `rst_n`, every output of `tcam_ctrl` must be 0 or 1 in every bit: `req_ready`, `rsp_valid`, `rsp_hit`, `rsp_addr`, `rsp_match`, `wl_in`, `we`, `wd1`, `wd0`, `key`, `sl_en_pre`, `sl_en_main`, `pch_pre_b`, `pch_main` and `lp`. They are sampled 1 ps after `rst_n` falls and 1 ps after each of the first three rising edges after its release, and `rsp_valid` must be 0 on those edges. An x or z is a failure.

Reset falls at power-up, in the wordline pulse of a write, while a write sets up its bitlines, in the main precharge of a low-power search, in the evaluation of a fast search and while idle. It is released on a falling clock edge. A search cut by reset returns nothing, and the host issues it again. A write cut by reset leaves its word unknown, and the host writes the word again before it searches.

## Test groups

Each group is a separate simulation of the same image (`+group=NAME`) and starts with its own power-up reset, so a crash of the simulator costs only that group. Random tables and keys come from a 32-bit xorshift generator with a fixed seed, so every run is the same.

| Group | Searches | Content |
|---|---|---|
| `directed` | 32 | Table sorted by prefix length with cleared words. Keys that hit nothing (one of them the value of a cleared word), several hits where the lowest address wins, single-bit misses at bits 0 and 8 (main segment) and 11 and 9 (pre-search segment), don't-care hits, a default route at word 15, and sixteen equal words. Every key in both modes. |
| `back_to_back` | 40 | Sixteen searches with `req_valid` held in each mode, each taken in the last phase of the one before, and writes and searches joined without an idle cycle |
| `modes` | 32 | A random table, then single searches with the mode changed between them |
| `random` | 384 | Four random tables with one word in eight cleared and 25% don't-care bits, 48 searches in each mode per table. Three keys in four lie near a stored word (random don't-care bits, and in one case out of three one cared bit flipped), the rest are random, with random idle gaps. |
| `resets` | 78 | The resets of the reset test, each followed by the host's repeat, then a random table |
| `unknown` | 14 | Searches over unknown words after power-up, over a half-written table and after a reset cut the write of word 5, before the host writes it again |

## Running

| Command | Use |
|---|---|
| `make controller` | by hand, with logs in `build/controller` |
| `make controller PARAMS=FILE` | with another parameter file |
| `signoff sim signoff/tcam.toml controller` | as sign-off runs it (bench `controller`), `TCAM_PARAMS=FILE` for another parameter file |

`benches/controller.py` compiles the bench with `iverilog -g2012`, runs every group with vvp, keeps a log per group and prints the first 20 failure lines. It ends with the figures `searches`, `checks` and `failures`. A group that stops before its summary line counts as one failure more than it printed, and the runner then exits 1, as it does when the parameter file is missing or iverilog fails.

The planted fault `tests/faults/priority_highest.patch` reverses the loop of the priority encoder, so that it returns the highest matching address. It must fail the row `controller_bench`.

## Result

In the clean-clone run of `.ci/run` at commit ff50309, bench `controller` (with `model/params/tt.params`) passed every check:

| Group | Searches | Checks | Failed |
|---|---|---|---|
| `directed` | 32 | 873 | 0 |
| `back_to_back` | 40 | 486 | 0 |
| `modes` | 32 | 501 | 0 |
| `random` | 384 | 3090 | 0 |
| `resets` | 78 | 988 | 0 |
| `unknown` | 14 | 402 | 0 |

With the planted fault applied, the same run's fault check read `failures = 32`, every one a wrong `rsp_addr` where two or more words match, so the row `controller_bench` caught it.
