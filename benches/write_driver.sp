drawn write driver, we to bitline into 16 rows
.param vdd=1.2

* supply
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid

* we has the edges of the schematic ctrl_driver into twelve write drivers and 11.1 fF of track at
* ss_cold, 171 ps rising and 158 ps falling from 10 to 90%. Two writes: wd1 high and wd0 low pull
* bl1b and bl0 down, then the opposite data pulls bl1 and bl0b down. Data changes while we is low.
vwe we 0 pwl(0 0 1n 0 1.214n {vdd} 3.5n {vdd} 3.698n 0 6n 0 6.214n {vdd} 8.5n {vdd} 8.698n 0)
vwd1 wd1 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vwd0 wd0 0 pwl(0 0 4.5n 0 4.55n {vdd})

xdut we wd1 wd0 bl1 bl1b bl0 bl0b vdd 0 write_driver

* Each bitline carries 16 rows: one 0.3 um access device with its wordline low, its source on a
* stored one so that its leakage opposes the pull-down, and the row's wiring, 0.83 fF on bl1 and
* bl0 and 1.07 fF on bl1b and bl0b (the largest of each kind from signoff extract of
* signoff/match_row.toml at 6d9bd70).
xmbl1_load bl1 0 vdd 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
cbl1 bl1 0 13.3f
xmbl1b_load bl1b 0 vdd 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
cbl1b bl1b 0 17.1f
xmbl0_load bl0 0 vdd 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
cbl0 bl0 0 13.3f
xmbl0b_load bl0b 0 vdd 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
cbl0b bl0b 0 17.1f

.control
set num_threads=1
save v(vdd_source) v(we) v(bl1) v(bl1b) v(bl0) v(bl0b)
tran 5p 10n 0 20p
let half = v(vdd_source)[0]/2

meas tran we_up1 when v(we)=$&half rise=1
meas tran we_down1 when v(we)=$&half fall=1
meas tran we_up2 when v(we)=$&half rise=2
meas tran we_down2 when v(we)=$&half fall=2
meas tran bl1b_down when v(bl1b)=$&half fall=1
meas tran bl0_down when v(bl0)=$&half fall=1
meas tran bl1b_up when v(bl1b)=$&half rise=1
meas tran bl0_up when v(bl0)=$&half rise=1
meas tran bl1_down when v(bl1)=$&half fall=1
meas tran bl0b_down when v(bl0b)=$&half fall=1
meas tran bl1_up when v(bl1)=$&half rise=1
meas tran bl0b_up when v(bl0b)=$&half rise=1

* bitlines that must stay high through each write
meas tran held1 min v(bl1) from=0 to=4.5n
meas tran held0b min v(bl0b) from=0 to=4.5n
meas tran held1b min v(bl1b) from=4.5n to=10n
meas tran held0 min v(bl0) from=4.5n to=10n

let fall_ns = (bl1b_down - we_up1)*1e9
let fall_ns = (fall_ns + (bl0_down - we_up1)*1e9 + abs(fall_ns - (bl0_down - we_up1)*1e9))/2
let fall_ns = (fall_ns + (bl1_down - we_up2)*1e9 + abs(fall_ns - (bl1_down - we_up2)*1e9))/2
let fall_ns = (fall_ns + (bl0b_down - we_up2)*1e9 + abs(fall_ns - (bl0b_down - we_up2)*1e9))/2
let rise_ns = (bl1b_up - we_down1)*1e9
let rise_ns = (rise_ns + (bl0_up - we_down1)*1e9 + abs(rise_ns - (bl0_up - we_down1)*1e9))/2
let rise_ns = (rise_ns + (bl1_up - we_down2)*1e9 + abs(rise_ns - (bl1_up - we_down2)*1e9))/2
let rise_ns = (rise_ns + (bl0b_up - we_down2)*1e9 + abs(rise_ns - (bl0b_up - we_down2)*1e9))/2
let delay_ns = fall_ns
if rise_ns > fall_ns
  let delay_ns = rise_ns
end
let held = held1
let held = (held + held0b - abs(held - held0b))/2
let held = (held + held1b - abs(held - held1b))/2
let held = (held + held0 - abs(held - held0))/2
let held_droop_mv = (v(vdd_source)[0] - held)*1e3
echo "delay_ns = $&delay_ns"
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "held_droop_mv = $&held_droop_mv"
.endc
.end
