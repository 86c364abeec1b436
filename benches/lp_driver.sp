drawn lp driver into the lp line of 16 rows
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffer at the pin
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

* mode pin through a kit buffer: into low-power mode and back
vlp lp_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_lp lp_pin lp_src vddl 0 sg13g2_buf_1

xdut lp_pin lp vdd 0 lp_driver

* 16 rows of low-power gating inputs, one finger each, and the line's wiring in each row
xmlp_load_p vdd lp vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 $ ml_precharge M2, 0.15 um
xmlp_load_n 0 lp 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 $ ml_precharge M4, 0.3 um
clp lp 0 17.1f $ 16 rows at 1.066 fF, signoff extract of match_row at 8441662

.control
set num_threads=1
save v(vdd) v(lp_pin) v(lp)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran pin_rise when v(lp_pin)=$&half rise=1
meas tran line_rise when v(lp)=$&half rise=1
meas tran pin_fall when v(lp_pin)=$&half fall=1
meas tran line_fall when v(lp)=$&half fall=1
let rise_ns = (line_rise - pin_rise)*1e9
let fall_ns = (line_fall - pin_fall)*1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
