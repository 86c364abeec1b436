drawn sl_en_pre driver into the enables of the three pre-search searchline drivers
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffer at the pin
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

vsl_en_pre sl_en_pre_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_sl_en_pre sl_en_pre_pin sl_en_pre_src vddl 0 sg13g2_buf_1

xdut sl_en_pre_pin sl_en_pre vdd 0 sl_en_pre_driver

* en gates of three searchline drivers (sl_driver M4, M6, M10, M12, 0.15 um each) and the enable
* track: A from the corner to the split tie column, 14.7 um at 0.2 fF/um
xmen_load_p vdd sl_en_pre vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=6
xmen_load_n 0 sl_en_pre 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
csl_en_pre sl_en_pre 0 2.9f

.control
set num_threads=1
save v(vdd) v(sl_en_pre_pin) v(sl_en_pre)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran pin_rise when v(sl_en_pre_pin)=$&half rise=1
meas tran line_rise when v(sl_en_pre)=$&half rise=1
meas tran pin_fall when v(sl_en_pre_pin)=$&half fall=1
meas tran line_fall when v(sl_en_pre)=$&half fall=1
let rise_ns = (line_rise - pin_rise)*1e9
let fall_ns = (line_fall - pin_fall)*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
