drawn sl_en_main driver into the enables of the nine main searchline drivers
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffer at the pin
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

vsl_en_main sl_en_main_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_sl_en_main sl_en_main_pin sl_en_main_src vddl 0 sg13g2_buf_1

xdut sl_en_main_pin sl_en_main vdd 0 sl_en_main_driver

* en gates of nine searchline drivers (sl_driver M4, M6, M10, M12, 0.15 um each) and the enable
* track: B from the corner to the split tie column, then A to bit 0, 55.3 um at 0.2 fF/um
xmen_load_p vdd sl_en_main vdd vdd sg13_lv_pmos w=2.7u l=0.13u ng=18
xmen_load_n 0 sl_en_main 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=18
csl_en_main sl_en_main 0 11.1f

.control
set num_threads=1
save v(vdd) v(sl_en_main_pin) v(sl_en_main)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran pin_rise when v(sl_en_main_pin)=$&half rise=1
meas tran line_rise when v(sl_en_main)=$&half rise=1
meas tran pin_fall when v(sl_en_main_pin)=$&half fall=1
meas tran line_fall when v(sl_en_main)=$&half fall=1
let rise_ns = (line_rise - pin_rise)*1e9
let fall_ns = (line_fall - pin_fall)*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
