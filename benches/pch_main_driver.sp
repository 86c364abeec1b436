drawn pch_main driver into the pch_main line of 16 rows
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffers at the pins
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

* main precharge requested, then sl_en_main turns it off and lets it on again, as in a fast search
vpch_main pch_main_src 0 {vdd}
xb_pch_main pch_main_pin pch_main_src vddl 0 sg13g2_buf_1
vsl_en_main sl_en_main_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_sl_en_main sl_en_main_pin sl_en_main_src vddl 0 sg13g2_buf_1

xdut pch_main_pin sl_en_main_pin pch_main vdd 0 pch_main_driver

* 16 rows of main precharge gating inputs, one finger each, and the line's wiring in each row
xmmain_load_p vdd pch_main vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=16 $ ml_precharge M6, 0.2 um
xmmain_load_n 0 pch_main 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16 $ ml_precharge M8, 0.15 um
cpch_main pch_main 0 15.9f $ 16 rows at 0.994 fF, signoff extract of match_row at 8441662

.control
set num_threads=1
save v(vdd) v(sl_en_main_pin) v(pch_main)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran enable_rise when v(sl_en_main_pin)=$&half rise=1
meas tran line_fall when v(pch_main)=$&half fall=1
meas tran enable_fall when v(sl_en_main_pin)=$&half fall=1
meas tran line_rise when v(pch_main)=$&half rise=1 td=3n
let off_ns = (line_fall - enable_rise)*1e9
let on_ns = (line_rise - enable_fall)*1e9
echo "off_ns = $&off_ns"
echo "on_ns = $&on_ns"
.endc
.end
