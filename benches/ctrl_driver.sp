drawn we driver into the we line of 12 write drivers
.param vdd=1.2

* supplies: the macro's, and the logic supply of the kit buffer at the pin
vmacro vdd 0 {vdd}
vlogic vddl 0 {vdd}

* write enable pin through a kit buffer: a write and back
vwe we_src 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
xb_we we_pin we_src vddl 0 sg13g2_buf_1

xdut we_pin we vdd 0 ctrl_driver

* 12 write drivers' input inverters on the line, one finger each, and the track through the
* strip at the architecture's 0.2 fF/um over 12 columns of 4.3 um and three tie columns
xmwe_load_p vdd we vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=12 $ write_driver M1, 0.6 um
xmwe_load_n 0 we 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=12 $ write_driver M2, 0.3 um
cwe we 0 11.1f $ 55.3 um

.control
set num_threads=1
save v(vdd) v(we_pin) v(we)
tran 2p 7n 0 10p
let half = v(vdd)[0]/2
meas tran pin_rise when v(we_pin)=$&half rise=1
meas tran line_rise when v(we)=$&half rise=1
meas tran pin_fall when v(we_pin)=$&half fall=1
meas tran line_fall when v(we)=$&half fall=1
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
