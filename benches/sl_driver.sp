drawn searchline driver, enable to searchline into 16 rows
.param vdd=1.2

* supply
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid

* The enable has the edges of sl_en_main at the drivers at ss_cold, 158 ps rising and 389 ps
* falling from 10 to 90%, taken from the schematic sl_en_main_driver into nine drivers and
* 19 fF of track (2.1 fF a column in the drawn driver's extraction). Key changes in the middle
* of precharge.
ven en 0 pwl(0 0 1n 0 1.2n {vdd} 3.5n {vdd} 3.99n 0 6n 0 6.2n {vdd} 8.5n {vdd} 8.99n 0)
vkey key 0 pwl(0 {vdd} 4.75n {vdd} 4.8n 0)

xdut key en sl slb vdd 0 sl_driver

* each line carries 16 rows, each with one 0.15 um search device gate and 0.93 fF of wiring
* (row_wiring_sl_0_ff from signoff extract of signoff/match_row.toml, the largest of the 24 lines)
xmsl_load 0 sl 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
csl sl 0 14.9f
xmslb_load 0 slb 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=16
cslb slb 0 14.9f

.control
set num_threads=1
save v(vdd_source) v(en) v(sl) v(slb)
tran 5p 10n 0 20p
let half = v(vdd_source)[0]/2

meas tran en_up1 when v(en)=$&half rise=1
meas tran sl_up when v(sl)=$&half rise=1
meas tran en_down1 when v(en)=$&half fall=1
meas tran sl_down when v(sl)=$&half fall=1
meas tran en_up2 when v(en)=$&half rise=2
meas tran slb_up when v(slb)=$&half rise=1
meas tran en_down2 when v(en)=$&half fall=2
meas tran slb_down when v(slb)=$&half fall=1
meas tran slb_idle max v(slb) from=0 to=5n
meas tran sl_idle max v(sl) from=5n to=10n

let sl_rise_ns = (sl_up - en_up1)*1e9
let slb_rise_ns = (slb_up - en_up2)*1e9
let delay_ns = sl_rise_ns
if slb_rise_ns > sl_rise_ns
  let delay_ns = slb_rise_ns
end
let sl_fall_ns = (sl_down - en_down1)*1e9
let slb_fall_ns = (slb_down - en_down2)*1e9
let idle_mv = sl_idle*1e3
if slb_idle > sl_idle
  let idle_mv = slb_idle*1e3
end
echo "delay_ns = $&delay_ns"
echo "sl_rise_ns = $&sl_rise_ns"
echo "slb_rise_ns = $&slb_rise_ns"
echo "sl_fall_ns = $&sl_fall_ns"
echo "slb_fall_ns = $&slb_fall_ns"
echo "idle_line_mv = $&idle_mv"
.endc
.end
