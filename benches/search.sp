* TCAM16x12 search bench: full array, cosimulated controller, fast, low-power and 250 MHz searches
.include ../spice/match_row.sp
.include ../spice/tcam16x12.sp
.include ../build/cases/search_ic.sp

* defaults for a run by hand; signoff sets the corner's own
.param vdd=1.2
.param tw=65n tsw=195n tstop=237n

* macro supply, logic supply for the kit buffers, each through its source resistance and an ammeter
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_pin 0.5
vmeas_core vdd_pin vdd 0
vsupl vddl_src 0 {vdd}
rsupl vddl_src vddl_pin 0.5
vmeas_logic vddl_pin vddl 0

* The controller's clock reaches no analog block, so it stays in the event domain: 800 MHz for
* the writes until tw, 400 MHz until tsw, then 500 MHz. A pulse source would put four breakpoints
* in every cycle and cost a quarter of the run's time points. A write needs well under a 1.25 ns
* cycle, and the case file waits for the 400 MHz clock before its first search.
vclk_select clock_select 0 pwl(0 0 {tw} 0 {tw+1p} 1 {tsw} 1 {tsw+1p} 2)
aclk clock_select d_clk clock
.model clock d_osc(cntl_array=[0 1 2] freq_array=[800e6 400e6 500e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
vrst rst_src 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_src rst_n 50
aadc_ctl [rst_n] [d_rst_n] adc

.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* The cosimulation captures match on its ideal clock edge. The routed controller takes 588 ps
* of the evaluate cycle at slow with its 5% derate: the period less the row's pin-to-match delay
* and the slack of the match path (flow bench, cosim_launch_ns). This bench spends 222 ps of
* that itself at ss_cold, in the dac bridge's 50 ps edge and the kit buffers into sl_en_main and
* out of match (row bench, bench_buffers_ns, plus 25 ps), so the output delay is the other 366 ps.
* The precharge pins may lag the searchline enables by the routed skew, which the row bench covers.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tcam_cosim.vvp"] delay=366p

* controller to macro: dac bridges, then one kit buffer per macro input on the logic supply
actrl [d_rst_n d_clk d_match_15 d_match_14 d_match_13 d_match_12 d_match_11 d_match_10 d_match_9
+ d_match_8 d_match_7 d_match_6 d_match_5 d_match_4 d_match_3 d_match_2 d_match_1 d_match_0] [
+ d_wl_in_15 d_wl_in_14 d_wl_in_13 d_wl_in_12 d_wl_in_11 d_wl_in_10 d_wl_in_9 d_wl_in_8 d_wl_in_7
+ d_wl_in_6 d_wl_in_5 d_wl_in_4 d_wl_in_3 d_wl_in_2 d_wl_in_1 d_wl_in_0 d_we d_wd1_11 d_wd1_10
+ d_wd1_9 d_wd1_8 d_wd1_7 d_wd1_6 d_wd1_5 d_wd1_4 d_wd1_3 d_wd1_2 d_wd1_1 d_wd1_0 d_wd0_11
+ d_wd0_10 d_wd0_9 d_wd0_8 d_wd0_7 d_wd0_6 d_wd0_5 d_wd0_4 d_wd0_3 d_wd0_2 d_wd0_1 d_wd0_0
+ d_key_11 d_key_10 d_key_9 d_key_8 d_key_7 d_key_6 d_key_5 d_key_4 d_key_3 d_key_2 d_key_1
+ d_key_0 d_sl_en_pre d_sl_en_main d_pch_pre_b d_pch_main d_lp] ctrl
adac [d_wl_in_15 d_wl_in_14 d_wl_in_13 d_wl_in_12 d_wl_in_11 d_wl_in_10 d_wl_in_9 d_wl_in_8
+ d_wl_in_7 d_wl_in_6 d_wl_in_5 d_wl_in_4 d_wl_in_3 d_wl_in_2 d_wl_in_1 d_wl_in_0 d_we d_wd1_11
+ d_wd1_10 d_wd1_9 d_wd1_8 d_wd1_7 d_wd1_6 d_wd1_5 d_wd1_4 d_wd1_3 d_wd1_2 d_wd1_1 d_wd1_0
+ d_wd0_11 d_wd0_10 d_wd0_9 d_wd0_8 d_wd0_7 d_wd0_6 d_wd0_5 d_wd0_4 d_wd0_3 d_wd0_2 d_wd0_1
+ d_wd0_0 d_key_11 d_key_10 d_key_9 d_key_8 d_key_7 d_key_6 d_key_5 d_key_4 d_key_3 d_key_2
+ d_key_1 d_key_0 d_sl_en_pre d_sl_en_main d_pch_pre_b d_pch_main d_lp] [a_wl_in_15 a_wl_in_14
+ a_wl_in_13 a_wl_in_12 a_wl_in_11 a_wl_in_10 a_wl_in_9 a_wl_in_8 a_wl_in_7 a_wl_in_6 a_wl_in_5
+ a_wl_in_4 a_wl_in_3 a_wl_in_2 a_wl_in_1 a_wl_in_0 a_we a_wd1_11 a_wd1_10 a_wd1_9 a_wd1_8 a_wd1_7
+ a_wd1_6 a_wd1_5 a_wd1_4 a_wd1_3 a_wd1_2 a_wd1_1 a_wd1_0 a_wd0_11 a_wd0_10 a_wd0_9 a_wd0_8
+ a_wd0_7 a_wd0_6 a_wd0_5 a_wd0_4 a_wd0_3 a_wd0_2 a_wd0_1 a_wd0_0 a_key_11 a_key_10 a_key_9
+ a_key_8 a_key_7 a_key_6 a_key_5 a_key_4 a_key_3 a_key_2 a_key_1 a_key_0 a_sl_en_pre a_sl_en_main
+ a_pch_pre_b a_pch_main a_lp] dac
xbuf_wl_in_15 wl_in_15 a_wl_in_15 vddl 0 sg13g2_buf_1
xbuf_wl_in_14 wl_in_14 a_wl_in_14 vddl 0 sg13g2_buf_1
xbuf_wl_in_13 wl_in_13 a_wl_in_13 vddl 0 sg13g2_buf_1
xbuf_wl_in_12 wl_in_12 a_wl_in_12 vddl 0 sg13g2_buf_1
xbuf_wl_in_11 wl_in_11 a_wl_in_11 vddl 0 sg13g2_buf_1
xbuf_wl_in_10 wl_in_10 a_wl_in_10 vddl 0 sg13g2_buf_1
xbuf_wl_in_9 wl_in_9 a_wl_in_9 vddl 0 sg13g2_buf_1
xbuf_wl_in_8 wl_in_8 a_wl_in_8 vddl 0 sg13g2_buf_1
xbuf_wl_in_7 wl_in_7 a_wl_in_7 vddl 0 sg13g2_buf_1
xbuf_wl_in_6 wl_in_6 a_wl_in_6 vddl 0 sg13g2_buf_1
xbuf_wl_in_5 wl_in_5 a_wl_in_5 vddl 0 sg13g2_buf_1
xbuf_wl_in_4 wl_in_4 a_wl_in_4 vddl 0 sg13g2_buf_1
xbuf_wl_in_3 wl_in_3 a_wl_in_3 vddl 0 sg13g2_buf_1
xbuf_wl_in_2 wl_in_2 a_wl_in_2 vddl 0 sg13g2_buf_1
xbuf_wl_in_1 wl_in_1 a_wl_in_1 vddl 0 sg13g2_buf_1
xbuf_wl_in_0 wl_in_0 a_wl_in_0 vddl 0 sg13g2_buf_1
xbuf_we we a_we vddl 0 sg13g2_buf_1
xbuf_wd1_11 wd1_11 a_wd1_11 vddl 0 sg13g2_buf_1
xbuf_wd1_10 wd1_10 a_wd1_10 vddl 0 sg13g2_buf_1
xbuf_wd1_9 wd1_9 a_wd1_9 vddl 0 sg13g2_buf_1
xbuf_wd1_8 wd1_8 a_wd1_8 vddl 0 sg13g2_buf_1
xbuf_wd1_7 wd1_7 a_wd1_7 vddl 0 sg13g2_buf_1
xbuf_wd1_6 wd1_6 a_wd1_6 vddl 0 sg13g2_buf_1
xbuf_wd1_5 wd1_5 a_wd1_5 vddl 0 sg13g2_buf_1
xbuf_wd1_4 wd1_4 a_wd1_4 vddl 0 sg13g2_buf_1
xbuf_wd1_3 wd1_3 a_wd1_3 vddl 0 sg13g2_buf_1
xbuf_wd1_2 wd1_2 a_wd1_2 vddl 0 sg13g2_buf_1
xbuf_wd1_1 wd1_1 a_wd1_1 vddl 0 sg13g2_buf_1
xbuf_wd1_0 wd1_0 a_wd1_0 vddl 0 sg13g2_buf_1
xbuf_wd0_11 wd0_11 a_wd0_11 vddl 0 sg13g2_buf_1
xbuf_wd0_10 wd0_10 a_wd0_10 vddl 0 sg13g2_buf_1
xbuf_wd0_9 wd0_9 a_wd0_9 vddl 0 sg13g2_buf_1
xbuf_wd0_8 wd0_8 a_wd0_8 vddl 0 sg13g2_buf_1
xbuf_wd0_7 wd0_7 a_wd0_7 vddl 0 sg13g2_buf_1
xbuf_wd0_6 wd0_6 a_wd0_6 vddl 0 sg13g2_buf_1
xbuf_wd0_5 wd0_5 a_wd0_5 vddl 0 sg13g2_buf_1
xbuf_wd0_4 wd0_4 a_wd0_4 vddl 0 sg13g2_buf_1
xbuf_wd0_3 wd0_3 a_wd0_3 vddl 0 sg13g2_buf_1
xbuf_wd0_2 wd0_2 a_wd0_2 vddl 0 sg13g2_buf_1
xbuf_wd0_1 wd0_1 a_wd0_1 vddl 0 sg13g2_buf_1
xbuf_wd0_0 wd0_0 a_wd0_0 vddl 0 sg13g2_buf_1
xbuf_key_11 key_11 a_key_11 vddl 0 sg13g2_buf_1
xbuf_key_10 key_10 a_key_10 vddl 0 sg13g2_buf_1
xbuf_key_9 key_9 a_key_9 vddl 0 sg13g2_buf_1
xbuf_key_8 key_8 a_key_8 vddl 0 sg13g2_buf_1
xbuf_key_7 key_7 a_key_7 vddl 0 sg13g2_buf_1
xbuf_key_6 key_6 a_key_6 vddl 0 sg13g2_buf_1
xbuf_key_5 key_5 a_key_5 vddl 0 sg13g2_buf_1
xbuf_key_4 key_4 a_key_4 vddl 0 sg13g2_buf_1
xbuf_key_3 key_3 a_key_3 vddl 0 sg13g2_buf_1
xbuf_key_2 key_2 a_key_2 vddl 0 sg13g2_buf_1
xbuf_key_1 key_1 a_key_1 vddl 0 sg13g2_buf_1
xbuf_key_0 key_0 a_key_0 vddl 0 sg13g2_buf_1
xbuf_sl_en_pre sl_en_pre a_sl_en_pre vddl 0 sg13g2_buf_1
xbuf_sl_en_main sl_en_main a_sl_en_main vddl 0 sg13g2_buf_1
xbuf_pch_pre_b pch_pre_b a_pch_pre_b vddl 0 sg13g2_buf_1
xbuf_pch_main pch_main a_pch_main vddl 0 sg13g2_buf_1
xbuf_lp lp a_lp vddl 0 sg13g2_buf_1

* macro to controller: the capturing register's input stage, then adc bridges
xbuf_match_15 b_match_15 match_15 vddl 0 sg13g2_buf_1
xbuf_match_14 b_match_14 match_14 vddl 0 sg13g2_buf_1
xbuf_match_13 b_match_13 match_13 vddl 0 sg13g2_buf_1
xbuf_match_12 b_match_12 match_12 vddl 0 sg13g2_buf_1
xbuf_match_11 b_match_11 match_11 vddl 0 sg13g2_buf_1
xbuf_match_10 b_match_10 match_10 vddl 0 sg13g2_buf_1
xbuf_match_9 b_match_9 match_9 vddl 0 sg13g2_buf_1
xbuf_match_8 b_match_8 match_8 vddl 0 sg13g2_buf_1
xbuf_match_7 b_match_7 match_7 vddl 0 sg13g2_buf_1
xbuf_match_6 b_match_6 match_6 vddl 0 sg13g2_buf_1
xbuf_match_5 b_match_5 match_5 vddl 0 sg13g2_buf_1
xbuf_match_4 b_match_4 match_4 vddl 0 sg13g2_buf_1
xbuf_match_3 b_match_3 match_3 vddl 0 sg13g2_buf_1
xbuf_match_2 b_match_2 match_2 vddl 0 sg13g2_buf_1
xbuf_match_1 b_match_1 match_1 vddl 0 sg13g2_buf_1
xbuf_match_0 b_match_0 match_0 vddl 0 sg13g2_buf_1
aadc_match [b_match_15 b_match_14 b_match_13 b_match_12 b_match_11 b_match_10 b_match_9 b_match_8
+ b_match_7 b_match_6 b_match_5 b_match_4 b_match_3 b_match_2 b_match_1 b_match_0] [d_match_15
+ d_match_14 d_match_13 d_match_12 d_match_11 d_match_10 d_match_9 d_match_8 d_match_7 d_match_6
+ d_match_5 d_match_4 d_match_3 d_match_2 d_match_1 d_match_0] adc

xdut wl_in_15 wl_in_14 wl_in_13 wl_in_12 wl_in_11 wl_in_10 wl_in_9 wl_in_8 wl_in_7 wl_in_6 wl_in_5
+ wl_in_4 wl_in_3 wl_in_2 wl_in_1 wl_in_0 we wd1_11 wd1_10 wd1_9 wd1_8 wd1_7 wd1_6 wd1_5 wd1_4
+ wd1_3 wd1_2 wd1_1 wd1_0 wd0_11 wd0_10 wd0_9 wd0_8 wd0_7 wd0_6 wd0_5 wd0_4 wd0_3 wd0_2 wd0_1
+ wd0_0 key_11 key_10 key_9 key_8 key_7 key_6 key_5 key_4 key_3 key_2 key_1 key_0 sl_en_pre
+ sl_en_main pch_pre_b pch_main lp match_15 match_14 match_13 match_12 match_11 match_10 match_9
+ match_8 match_7 match_6 match_5 match_4 match_3 match_2 match_1 match_0 vdd 0 tcam16x12

* saved nodes: supplies; the latches are saved with their presets
.save v(vdd) i(vmeas_core) v(vddl) i(vmeas_logic)

* The operating point of the whole array takes minutes of gmin stepping, so the run starts
* from its initial conditions instead: every latch is preset to the complement of the bit that
* will be written, and reset holds the controller idle while the supply settles. The supplies
* start at their level too. Started from 0 V, the macro supply swung to -2 V in the first step
* at tt, ss_cold and sf_cold and erased the presets.
* The reltol here overrides the configuration's 1e-4, which took twice as long. trtol stays at
* the 1 that ngspice sets for a deck with XSPICE parts: at the SPICE default of 7 the dense row
* stopped on "timestep too small" as the searchlines rose at sf_cold and fs_hot, and its
* energies read 2 to 4% high against reltol=1e-4. A 200 ps step limit ran 16% faster than 50 ps
* with the same results.
.options xtrtol=1 reltol=1e-3
.ic v(vdd)={vdd} v(vddl)={vdd}
.tran 10p {tstop} 0 200p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(vdd) i(vmeas_core)
wrdata logic.txt v(vddl) i(vmeas_logic)

* latches before the first wordline rises and after the last search, read by the post script;
* the case file names them as the flat extracted row does when row_flat is set
set sep = "."
if row_flat = 1
  set sep = "_"
end
let first = floor(mean(time lt 5n) * length(time))
let last = length(time) - 1
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let pd1 = v(xdut.xr{$word}.xc{$bit}{$sep}d1)[first]
    let pd0 = v(xdut.xr{$word}.xc{$bit}{$sep}d0)[first]
    echo preset $word $bit $&pd1 $&pd0
    let vd1 = v(xdut.xr{$word}.xc{$bit}{$sep}d1)[last]
    let vd0 = v(xdut.xr{$word}.xc{$bit}{$sep}d0)[last]
    echo latch $word $bit $&vd1 $&vd0
  end
end
.endc
.end
