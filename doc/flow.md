# Controller flow

The controller `tcam_ctrl` (`rtl/tcam_ctrl.sv`) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow of the IHP SG13G2 platform at 400 MHz (2.5 ns). `flow/run.py` runs the flow, times the routed design at the slow and the fast Liberty corner, each in a session of its own, and prints the figures of the controller rows. `make flow` runs it into `build/flow`, and `signoff sim signoff/tcam.toml flow` runs it as the command bench `flow` into the bench's own folder. The source folder is never written to. A run takes about one minute on four cores.

## Flow settings

The settings are in `flow/config.mk`. Everything not listed is the platform's default.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog |
| `CORNERS` | `slow fast` | repair sees both corners (slow 1.08 V and 125 C, fast 1.32 V and -40 C) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35%, 0.60 | a 195 um square die, 42% used after routing |
| `MAKE_TRACKS` | `flow/tracks.tcl` | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cell grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| `DONT_BUFFER_PORTS` | 1 | no port buffer on the match inputs or the sl_en outputs (see below) |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SDC is read again with the tree built, then timing is repaired |
| `SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN` | 0.02 ns, 0.05 ns | repair margins |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells in the fill |

After the tree is built, the flow loses `SDC_FILE`, so `flow/post_cts.tcl` reads the SDC through `TCAM_CTRL_SDC`. The port delays then count from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off tool's SDC helper), because both the host and the macro see the controller's own clock tree.

## Constraints

`flow/constraint.sdc` sets a 2.5 ns clock on `clk` and a timing derate of 0.95 early and 1.05 late on cells and nets. Every input is driven by a `sg13g2_buf_4`, and every output carries 5 fF, which is about one gate and a `sg13g2_buf_1` at the macro pin.

| Port | Delay (ns) | Reference | Reason |
|---|---|---|---|
| `sl_en_pre`, `sl_en_main`, `pch_pre_b`, `pch_main`, `lp` | output 0.35 | mean clock arrival | `ctrl_driver` and searchline driver, pin to 50% of the searchline at slow, 1.08 V, 0 C |
| `key[*]` | output 0.35 | mean clock arrival | the same drivers, so the key is settled before sl_en rises |
| `wl_in[*]`, `we`, `wd1[*]`, `wd0[*]` | output 0.35 | mean clock arrival | the write takes three cycles with the bitlines set a cycle ahead of the wordline, so the same budget is sound |
| `match[*]` | input, max: routed sl_en launch + 1.55 | clock port | valid one row delay after the searchline enables reach the macro |
| `match[*]` | input, min: 1.25 | clock port | match cannot change before the precharge turns on at the falling edge after capture |
| `mode_lp`, `req_*` | input 0.5 | mean clock arrival | host logic, 20% of the period |
| `req_ready`, `rsp_*` | output 0.5 | mean clock arrival | host logic, 20% of the period |
| `rst_n` | input 0.5 | mean clock arrival | taken as released by a host register on `clk`, so recovery and removal are timed instead of cut |

The match delay is the only one that changes from run to run. Its row delay is not written in the flow. `flow/run.py` takes the largest limit of the project rows in `signoff/tcam.toml` that hold the row bench's `pin_to_match_ns`: the `sl_en_main` macro pin at 50% to the row's match output at 50% for a single-bit miss, the worst of fast and low-power mode, on the extracted row. Row `pin_to_match_constraint` holds the nominal row at every corner to 1.40 ns, and row `pin_to_match_mismatch` holds the 40 mismatch samples at ss_cold to 1.55 ns, so the flow uses 1.55 ns. A redrawn row that is slower than the constraint therefore fails a row until the limit, and with it the constraint, is raised and the flow is run again. The flow prints the number it used as `row_delay_ns`. The launch is the latest arrival at `sl_en_pre` or `sl_en_main`, from the clock edge at the `clk` port, on the routed design with its extracted parasitics and the derate. Because the launch is only known after routing, the flow repairs against an estimate of 0.9 ns, and each corner is then timed twice: once for its launch, and once with the match delay set from it. The slow corner takes its own launch, as the row delay requires. The fast corner also takes its own launch and keeps the slow row delay, so that its clock tree is compared with itself and not with the slow one.

## Printed figures

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup or recovery slack of the two corners |
| `hold_slack_ns` | worst hold or removal slack of the two corners |
| `setup_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_slow_ns`, `hold_slack_fast_ns` | the same at each corner |
| `clock_period_ns` | the clock period as the timing session read it from the SDC |
| `derate_pct` | the smaller of the early and the late derate in the SDC |
| `route_violations` | the detailed router's last violation count in its log |
| `launch_delay_ns` | routed slow-corner launch of `sl_en_pre` and `sl_en_main` (`launch_delay_fast_ns` at fast) |
| `match_input_delay_ns` | slow-corner match input delay, launch plus the row delay |
| `match_slack_slow_ns`, `match_slack_fast_ns` | setup slack of the match capture at each corner |
| `precharge_skew_slow_ns`, `precharge_skew_fast_ns` | latest precharge turn-off (`pch_pre_b` rising, `pch_main` falling) less the earliest `sl_en` rise at the pins, both launched by the rising edge |
| `cosim_launch_ns` | the share of the evaluate cycle that the controller takes at slow: the period less the row delay and the match path's slack |
| `macro_launch_max_ns` | latest clock-edge-to-pin delay over every macro input at slow, from the falling edge for outputs that it launches |
| `cell_count`, `cell_area_um2` | placed cells and their area, fill left out |

The script stops with a non-zero exit when the flow or a timing session fails, or when a figure or the router's violation count cannot be read. The timing reports of each corner are left in the run folder (`timing_slow.rpt`, `timing_fast.rpt`).

## Results

The figures below are from bench `flow` in the clean-clone run of `.ci/run` at commit 32d6b16, with a row delay of 1.55 ns. Every controller row is met.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 0.076 | 0.466 |
| Hold slack (ns) | 0.413 | 0.174 |
| Match path setup slack (ns) | 0.362 | 0.709 |
| sl_en launch (ns) | 0.860 | 0.367 |
| Match input delay (ns) | 2.410 | 1.917 |
| Precharge skew at the pins (ns) | 0.220 | 0.093 |

| Figure | Value |
|---|---|
| `setup_slack_ns` | 0.0759 |
| `hold_slack_ns` | 0.1736 |
| `clock_period_ns` | 2.5 |
| `derate_pct` | 5 |
| `route_violations` | 0 |
| `macro_launch_max_ns` | 1.0529 |
| `cosim_launch_ns` | 0.5882 |
| `cell_count` | 497 |
| `cell_area_um2` | 10556.2 |

The worst setup slack at slow is the recovery of `rst_n` into the falling-edge `key` registers, which have half a period. The worst hold slack is between the state registers at fast.

The precharge skew is the reason why each precharge driver of the macro also takes its segment's searchline enable: the turn-off of `pch_pre_b` and `pch_main` passes through the gate that joins their two registers and reaches the pins later than `sl_en`, and the macro alone kept its precharge off only 28 to 83 ps ahead of the searchlines. The row bench lags its precharge pins 0.25 ns behind the enables at every corner.

`cosim_launch_ns` is what the search bench's cosimulation must leave of the evaluate cycle to match this routed timing. The bench's own dac bridge and kit buffers take 222 ps of it at ss_cold, so its d_cosim delay is 366 ps.

## Match path

The match path sets the limits of the design. On the first run, with a port buffer on every input and output and an enable on `match_sample`, the routed launch at slow was 0.94 ns and the match path missed setup by about 0.17 ns. Its delay was made up of the output buffer after the sl_en register (0.13 ns), the input buffer on match (0.11 ns) and the enable multiplexer in front of `match_sample` (0.19 ns). With `match_sample` loading on every rising edge, the miss fell to 0.02 ns, and with the ports left unbuffered the path has the slack given above. Only the sample taken as the last phase ends is read, one cycle later, by the response registers, so the controller's outputs keep their cycle behaviour.
