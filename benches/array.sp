* TCAM16x12 drawn array: two words written over their opposite values, searched in both modes
.include ../spice/tcam16x12.sp
.include ../build/cases/array_sources.sp
.include ../build/cases/array_ic.sp

.param vdd=1.2

* macro supply through its source resistance and an ammeter
vsup vdd_src 0 {vdd}
rsup vdd_src vdd_pin 0.5
vmeas vdd_pin vdd 0

xdut wl_in_15 wl_in_14 wl_in_13 wl_in_12 wl_in_11 wl_in_10 wl_in_9 wl_in_8 wl_in_7 wl_in_6 wl_in_5
+ wl_in_4 wl_in_3 wl_in_2 wl_in_1 wl_in_0 we wd1_11 wd1_10 wd1_9 wd1_8 wd1_7 wd1_6 wd1_5 wd1_4 wd1_3
+ wd1_2 wd1_1 wd1_0 wd0_11 wd0_10 wd0_9 wd0_8 wd0_7 wd0_6 wd0_5 wd0_4 wd0_3 wd0_2 wd0_1 wd0_0 key_11
+ key_10 key_9 key_8 key_7 key_6 key_5 key_4 key_3 key_2 key_1 key_0 sl_en_pre sl_en_main pch_pre_b
+ pch_main lp match_15 match_14 match_13 match_12 match_11 match_10 match_9 match_8 match_7 match_6
+ match_5 match_4 match_3 match_2 match_1 match_0 vdd 0 tcam16x12

* each output sees the input of a controller register
cmatch_15 match_15 0 2f
cmatch_14 match_14 0 2f
cmatch_13 match_13 0 2f
cmatch_12 match_12 0 2f
cmatch_11 match_11 0 2f
cmatch_10 match_10 0 2f
cmatch_9 match_9 0 2f
cmatch_8 match_8 0 2f
cmatch_7 match_7 0 2f
cmatch_6 match_6 0 2f
cmatch_5 match_5 0 2f
cmatch_4 match_4 0 2f
cmatch_3 match_3 0 2f
cmatch_2 match_2 0 2f
cmatch_1 match_1 0 2f
cmatch_0 match_0 0 2f

* The run starts from the latch presets, as the search bench does, with the supply at its level.
* The deck has no XSPICE part, so it sets the trtol of 1 that the search deck gets from ngspice.
* At reltol=1e-3 its low-power energy read 0.7% below a run at 1e-4; at 5e-4 it reads within 0.5%.
.save v(vdd) i(vmeas) v(match_15) v(match_14) v(match_13) v(match_12) v(match_11) v(match_10)
+ v(match_9) v(match_8) v(match_7) v(match_6) v(match_5) v(match_4) v(match_3) v(match_2) v(match_1) v(match_0)
.options trtol=1 reltol=5e-4
.ic v(vdd)={vdd}
.tran 10p 54n 0 200p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.txt v(vdd) i(vmeas)
wrdata match.txt v(match_15) v(match_14) v(match_13) v(match_12) v(match_11) v(match_10) v(match_9)
+ v(match_8) v(match_7) v(match_6) v(match_5) v(match_4) v(match_3) v(match_2) v(match_1) v(match_0)

* the two written words before the first wordline rises and at the end
let first = floor(mean(time lt 2.4n) * length(time))
let last = length(time) - 1
foreach word 0 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let pd1 = v(xdut.xr{$word}_xc{$bit}_d1)[first]
    let pd0 = v(xdut.xr{$word}_xc{$bit}_d0)[first]
    echo preset $word $bit $&pd1 $&pd0
    let vd1 = v(xdut.xr{$word}_xc{$bit}_d1)[last]
    let vd0 = v(xdut.xr{$word}_xc{$bit}_d0)[last]
    echo latch $word $bit $&vd1 $&vd0
  end
end
.endc
.end
