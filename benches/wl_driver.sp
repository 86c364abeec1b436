drawn wordline driver into one row's wordline
.param vdd=1.2

* supply
vmacro vdd 0 {vdd}

* the decoded request through a kit buffer, as the controller's launch reaches the pin
vrequest request 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
xb_request in request vdd 0 sg13g2_buf_1

xdut in wl vdd 0 wl_driver

* one row's wordline: 12 cells of four 0.3 um access gates, and the wiring of the extracted row
xmaccess_load 0 wl 0 0 sg13_lv_nmos w=14.4u l=0.13u ng=48
cwl wl 0 10.8f $ signoff extract of match_row at c0bfbde, 10.82 fF on wl

.control
set num_threads=1
save v(vdd) v(in) v(wl)
tran 2p 5n 0 10p
let half = v(vdd)[0]/2
meas tran in_rise when v(in)=$&half rise=1
meas tran wl_rise when v(wl)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
meas tran wl_fall when v(wl)=$&half fall=1
let rise_ns = (wl_rise - in_rise)*1e9
let fall_ns = (wl_fall - in_fall)*1e9
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
