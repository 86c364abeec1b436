drawn pch_pre_b driver into the pch_pre_b line of 16 rows
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffers at the pins
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

* pre-search precharge on, then sl_en_pre turns it off and lets it on again, as in a search
vpch_pre_b pch_pre_b_src 0 0
xb_pch_pre_b pch_pre_b_pin pch_pre_b_src vddl 0 sg13g2_buf_1
vsl_en_pre sl_en_pre_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_sl_en_pre sl_en_pre_pin sl_en_pre_src vddl 0 sg13g2_buf_1

xdut pch_pre_b_pin sl_en_pre_pin pch_pre_b vdd 0 pch_pre_driver

* 16 rows of pre-search precharge devices, one finger each, and the line's wiring in each row
xmpre_load vdd pch_pre_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=16 $ ml_precharge M1, 0.2 um
cpch_pre_b pch_pre_b 0 11.7f $ 16 rows at 0.734 fF, signoff extract of match_row at 8441662

.control
set num_threads=1
save v(vdd) v(sl_en_pre_pin) v(pch_pre_b)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran enable_rise when v(sl_en_pre_pin)=$&half rise=1
meas tran line_rise when v(pch_pre_b)=$&half rise=1
meas tran enable_fall when v(sl_en_pre_pin)=$&half fall=1
meas tran line_fall when v(pch_pre_b)=$&half fall=1 td=3n
let off_ns = (line_rise - enable_rise)*1e9
let on_ns = (line_fall - enable_fall)*1e9
echo "off_ns = $&off_ns"
echo "on_ns = $&on_ns"
.endc
.end
