critical match row, both search modes
.include ../spice/match_row.sp
.param vdd=1.2

* supplies
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid
vlogic vddl_source 0 {vdd}
rlogic vddl_source vddl 0.5

* stimulus through kit buffers on the logic supply
* The routed controller's precharge turn-off reaches its pins up to 0.21 ns after the
* searchline enables at slow (flow bench, precharge_skew_ns), so the precharge pins lag here.
* The enables themselves must release the precharge.
.param pch_lag=0.25n
* searches in 2.5 ns phases: fast with bit 0 missing, fast exact, low-power with bit 4 missing,
* low-power with bit 10 missing and the main bits matching, low-power exact
* Keys change on the falling clock edge in the middle of precharge, as the controller launches
* them. A key edge on the falling edge of sl_en glitches the searchline driver.
vpch_pre_b pch_pre_b_src 0 pwl(0 0 {5n+pch_lag} 0 {5.05n+pch_lag} {vdd} 8.75n {vdd} 8.8n 0 {10n+pch_lag} 0 {10.05n+pch_lag} {vdd} 13.75n {vdd} 13.8n 0 {15n+pch_lag} 0 {15.05n+pch_lag} {vdd} 23.75n {vdd} 23.8n 0 {25n+pch_lag} 0 {25.05n+pch_lag} {vdd} 33.75n {vdd} 33.8n 0 {35n+pch_lag} 0 {35.05n+pch_lag} {vdd})
xb_pch_pre_b pch_pre_b_pin pch_pre_b_src vddl 0 sg13g2_buf_1
vpch_main pch_main_src 0 pwl(0 0 3.75n 0 3.8n {vdd} {5n+pch_lag} {vdd} {5.05n+pch_lag} 0 8.75n 0 8.8n {vdd} {10n+pch_lag} {vdd} {10.05n+pch_lag} 0 18.75n 0 18.8n {vdd} {20n+pch_lag} {vdd} {20.05n+pch_lag} 0 28.75n 0 28.8n {vdd} {30n+pch_lag} {vdd} {30.05n+pch_lag} 0 38.75n 0 38.8n {vdd} {40n+pch_lag} {vdd} {40.05n+pch_lag} 0)
xb_pch_main pch_main_pin pch_main_src vddl 0 sg13g2_buf_1
vlp lp_src 0 pwl(0 0 12.5n 0 12.55n {vdd})
xb_lp lp_pin lp_src vddl 0 sg13g2_buf_1
vsl_en_pre sl_en_pre_src 0 pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0 25n 0 25.05n {vdd} 27.5n {vdd} 27.55n 0 35n 0 35.05n {vdd} 37.5n {vdd} 37.55n 0)
xb_sl_en_pre sl_en_pre_pin sl_en_pre_src vddl 0 sg13g2_buf_1
vsl_en_main sl_en_main_src 0 pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 20n 0 20.05n {vdd} 22.5n {vdd} 22.55n 0 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0 40n 0 40.05n {vdd} 42.5n {vdd} 42.55n 0)
xb_sl_en_main sl_en_main_pin sl_en_main_src vddl 0 sg13g2_buf_1
vkey11 key11_src 0 pwl(0 {vdd})
xb_key11 key_11 key11_src vddl 0 sg13g2_buf_1
vkey10 key10_src 0 pwl(0 0 23.75n 0 23.8n {vdd} 33.75n {vdd} 33.8n 0)
xb_key10 key_10 key10_src vddl 0 sg13g2_buf_1
vkey9 key9_src 0 pwl(0 {vdd})
xb_key9 key_9 key9_src vddl 0 sg13g2_buf_1
vkey8 key8_src 0 pwl(0 {vdd})
xb_key8 key_8 key8_src vddl 0 sg13g2_buf_1
vkey7 key7_src 0 pwl(0 0)
xb_key7 key_7 key7_src vddl 0 sg13g2_buf_1
vkey6 key6_src 0 pwl(0 {vdd})
xb_key6 key_6 key6_src vddl 0 sg13g2_buf_1
vkey5 key5_src 0 pwl(0 {vdd})
xb_key5 key_5 key5_src vddl 0 sg13g2_buf_1
vkey4 key4_src 0 pwl(0 0 13.75n 0 13.8n {vdd} 23.75n {vdd} 23.8n 0)
xb_key4 key_4 key4_src vddl 0 sg13g2_buf_1
vkey3 key3_src 0 pwl(0 0)
xb_key3 key_3 key3_src vddl 0 sg13g2_buf_1
vkey2 key2_src 0 pwl(0 {vdd})
xb_key2 key_2 key2_src vddl 0 sg13g2_buf_1
vkey1 key1_src 0 pwl(0 {vdd})
xb_key1 key_1 key1_src vddl 0 sg13g2_buf_1
vkey0 key0_src 0 pwl(0 0 8.75n 0 8.8n {vdd})
xb_key0 key_0 key0_src vddl 0 sg13g2_buf_1

* global line drivers
xd_pch_pre_b pch_pre_b_pin sl_en_pre_pin pch_pre_b vdd 0 pch_pre_driver
xd_pch_main pch_main_pin sl_en_main_pin pch_main vdd 0 pch_main_driver
xd_lp lp_pin lp vdd 0 lp_driver
xd_sl_en_pre sl_en_pre_pin sl_en_pre vdd 0 sl_en_pre_driver
xd_sl_en_main sl_en_main_pin sl_en_main vdd 0 sl_en_main_driver
cpch_pre_b pch_pre_b 0 11f $ 15 other drawn rows at 0.73 fF each
cpch_main pch_main 0 14.9f $ 15 other drawn rows at 0.99 fF each
clp lp 0 16f $ 15 other drawn rows at 1.07 fF each

* precharge gating inputs of 15 other rows, one finger per row
xmpre_load vdd pch_pre_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15 $ ml_precharge M1, 0.2 um
xmmain_load_p vdd pch_main vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15 $ ml_precharge M6, 0.2 um
xmmain_load_n 0 pch_main 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15 $ ml_precharge M8, 0.15 um
xmlp_load_p vdd lp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15 $ ml_precharge M2, 0.15 um
xmlp_load_n 0 lp 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ ml_precharge M4, 0.3 um

* searchline drivers
xsd11 key_11 sl_en_pre sl_11 slb_11 vdd 0 sl_driver
xsd10 key_10 sl_en_pre sl_10 slb_10 vdd 0 sl_driver
xsd9 key_9 sl_en_pre sl_9 slb_9 vdd 0 sl_driver
xsd8 key_8 sl_en_main sl_8 slb_8 vdd 0 sl_driver
xsd7 key_7 sl_en_main sl_7 slb_7 vdd 0 sl_driver
xsd6 key_6 sl_en_main sl_6 slb_6 vdd 0 sl_driver
xsd5 key_5 sl_en_main sl_5 slb_5 vdd 0 sl_driver
xsd4 key_4 sl_en_main sl_4 slb_4 vdd 0 sl_driver
xsd3 key_3 sl_en_main sl_3 slb_3 vdd 0 sl_driver
xsd2 key_2 sl_en_main sl_2 slb_2 vdd 0 sl_driver
xsd1 key_1 sl_en_main sl_1 slb_1 vdd 0 sl_driver
xsd0 key_0 sl_en_main sl_0 slb_0 vdd 0 sl_driver

* searchline load of 15 other rows, one 0.15 um search device and 0.7 fF of wiring per row
xmsl_11_load 0 sl_11 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_11 sl_11 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_11_load 0 slb_11 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_11 slb_11 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_10_load 0 sl_10 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_10 sl_10 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_10_load 0 slb_10 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_10 slb_10 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_9_load 0 sl_9 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_9 sl_9 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_9_load 0 slb_9 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_9 slb_9 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_8_load 0 sl_8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_8 sl_8 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_8_load 0 slb_8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_8 slb_8 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_7_load 0 sl_7 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_7 sl_7 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_7_load 0 slb_7 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_7 slb_7 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_6_load 0 sl_6 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_6 sl_6 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_6_load 0 slb_6 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_6 slb_6 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_5_load 0 sl_5 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_5 sl_5 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_5_load 0 slb_5 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_5 slb_5 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_4_load 0 sl_4 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_4 sl_4 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_4_load 0 slb_4 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_4 slb_4 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_3_load 0 sl_3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_3 sl_3 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_3_load 0 slb_3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_3 slb_3 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_2_load 0 sl_2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_2 sl_2 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_2_load 0 slb_2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_2 slb_2 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_1_load 0 sl_1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_1 sl_1 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_1_load 0 slb_1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_1 slb_1 0 14f $ 15 other drawn rows at 0.93 fF each
xmsl_0_load 0 sl_0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_0 sl_0 0 14f $ 15 other drawn rows at 0.93 fF each
xmslb_0_load 0 slb_0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_0 slb_0 0 14f $ 15 other drawn rows at 0.93 fF each

* critical row, write path idle
xdut 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0 slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0
+ pch_pre_b pch_main lp match vdd 0 match_row
xb_match match_out match vddl 0 sg13g2_buf_1

* stored route 101101100111
.ic v(xdut.xc11.d1)=1 v(xdut.xc11.d0)=0
.ic v(xdut.xc10.d1)=0 v(xdut.xc10.d0)=1
.ic v(xdut.xc9.d1)=1 v(xdut.xc9.d0)=0
.ic v(xdut.xc8.d1)=1 v(xdut.xc8.d0)=0
.ic v(xdut.xc7.d1)=0 v(xdut.xc7.d0)=1
.ic v(xdut.xc6.d1)=1 v(xdut.xc6.d0)=0
.ic v(xdut.xc5.d1)=1 v(xdut.xc5.d0)=0
.ic v(xdut.xc4.d1)=0 v(xdut.xc4.d0)=1
.ic v(xdut.xc3.d1)=0 v(xdut.xc3.d0)=1
.ic v(xdut.xc2.d1)=1 v(xdut.xc2.d0)=0
.ic v(xdut.xc1.d1)=1 v(xdut.xc1.d0)=0
.ic v(xdut.xc0.d1)=1 v(xdut.xc0.d0)=0
* the same state as a first guess, which the operating point needs in some mismatch samples
.nodeset v(xdut.xc11.d1)=1 v(xdut.xc11.d1b)=0 v(xdut.xc11.d0)=0 v(xdut.xc11.d0b)=1
.nodeset v(xdut.xc10.d1)=0 v(xdut.xc10.d1b)=1 v(xdut.xc10.d0)=1 v(xdut.xc10.d0b)=0
.nodeset v(xdut.xc9.d1)=1 v(xdut.xc9.d1b)=0 v(xdut.xc9.d0)=0 v(xdut.xc9.d0b)=1
.nodeset v(xdut.xc8.d1)=1 v(xdut.xc8.d1b)=0 v(xdut.xc8.d0)=0 v(xdut.xc8.d0b)=1
.nodeset v(xdut.xc7.d1)=0 v(xdut.xc7.d1b)=1 v(xdut.xc7.d0)=1 v(xdut.xc7.d0b)=0
.nodeset v(xdut.xc6.d1)=1 v(xdut.xc6.d1b)=0 v(xdut.xc6.d0)=0 v(xdut.xc6.d0b)=1
.nodeset v(xdut.xc5.d1)=1 v(xdut.xc5.d1b)=0 v(xdut.xc5.d0)=0 v(xdut.xc5.d0b)=1
.nodeset v(xdut.xc4.d1)=0 v(xdut.xc4.d1b)=1 v(xdut.xc4.d0)=1 v(xdut.xc4.d0b)=0
.nodeset v(xdut.xc3.d1)=0 v(xdut.xc3.d1b)=1 v(xdut.xc3.d0)=1 v(xdut.xc3.d0b)=0
.nodeset v(xdut.xc2.d1)=1 v(xdut.xc2.d1b)=0 v(xdut.xc2.d0)=0 v(xdut.xc2.d0b)=1
.nodeset v(xdut.xc1.d1)=1 v(xdut.xc1.d1b)=0 v(xdut.xc1.d0)=0 v(xdut.xc1.d0b)=1
.nodeset v(xdut.xc0.d1)=1 v(xdut.xc0.d1b)=0 v(xdut.xc0.d0)=0 v(xdut.xc0.d0b)=1
* The main segment starts charged and held by its keeper, as a match leaves it. With pch_main low
* that loop is bistable, and with only a first guess one mismatch sample at ff_hot fell back to
* a transient op. Started discharged instead, its compare-stack nodes were still charging at the
* first search, which read 11 ps early from pin to match at ss_cold.
.ic v(xdut.mlm)={vdd}
.nodeset v(xdut.mlp)=1 v(xdut.mlp_miss)=0 v(xdut.mlm_miss)=0 v(match)=1

* sense trip, separate copy on a slow triangle
vramp trip_in 0 pwl(0 0.3 21.3n 1 42.6n 0.3)
xtrip trip_in trip_out vdd 0 ml_sense
ctrip trip_out 0 2f $ a sense output load

.control
set num_threads=1
save v(vdd_source) v(sl_en_main_src) v(match_out) v(sl_en_pre_pin) v(sl_en_main_pin) v(pch_main_src) v(pch_pre_b_src) v(trip_in) v(trip_out) v(sl_11) v(slb_0) v(sl_4) v(pch_pre_b) v(xdut.xpch.pch_main_b) v(xdut.mlp) v(xdut.mlm) v(xdut.mlp_miss) v(xdut.mlm_miss) v(match)
save v(xdut.xc11.d1) v(xdut.xc11.d1b) v(xdut.xc11.d0) v(xdut.xc11.d0b) v(xdut.xc11.x1) v(xdut.xc11.x0)
save v(xdut.xc10.d1) v(xdut.xc10.d1b) v(xdut.xc10.d0) v(xdut.xc10.d0b) v(xdut.xc10.x1) v(xdut.xc10.x0)
save v(xdut.xc9.d1) v(xdut.xc9.d1b) v(xdut.xc9.d0) v(xdut.xc9.d0b) v(xdut.xc9.x1) v(xdut.xc9.x0)
save v(xdut.xc8.d1) v(xdut.xc8.d1b) v(xdut.xc8.d0) v(xdut.xc8.d0b) v(xdut.xc8.x1) v(xdut.xc8.x0)
save v(xdut.xc7.d1) v(xdut.xc7.d1b) v(xdut.xc7.d0) v(xdut.xc7.d0b) v(xdut.xc7.x1) v(xdut.xc7.x0)
save v(xdut.xc6.d1) v(xdut.xc6.d1b) v(xdut.xc6.d0) v(xdut.xc6.d0b) v(xdut.xc6.x1) v(xdut.xc6.x0)
save v(xdut.xc5.d1) v(xdut.xc5.d1b) v(xdut.xc5.d0) v(xdut.xc5.d0b) v(xdut.xc5.x1) v(xdut.xc5.x0)
save v(xdut.xc4.d1) v(xdut.xc4.d1b) v(xdut.xc4.d0) v(xdut.xc4.d0b) v(xdut.xc4.x1) v(xdut.xc4.x0)
save v(xdut.xc3.d1) v(xdut.xc3.d1b) v(xdut.xc3.d0) v(xdut.xc3.d0b) v(xdut.xc3.x1) v(xdut.xc3.x0)
save v(xdut.xc2.d1) v(xdut.xc2.d1b) v(xdut.xc2.d0) v(xdut.xc2.d0b) v(xdut.xc2.x1) v(xdut.xc2.x0)
save v(xdut.xc1.d1) v(xdut.xc1.d1b) v(xdut.xc1.d0) v(xdut.xc1.d0b) v(xdut.xc1.x1) v(xdut.xc1.x0)
save v(xdut.xc0.d1) v(xdut.xc0.d1b) v(xdut.xc0.d0) v(xdut.xc0.d0b) v(xdut.xc0.x1) v(xdut.xc0.x0)
tran 10p 42.6n 0 50p
set wr_singlescale
set wr_vecnames
wrdata row_waves.txt v(xdut.mlp) v(xdut.mlm) v(match) v(sl_en_pre_pin) v(sl_en_main_pin)
let half = v(vdd_source)[0]/2
let low = v(vdd_source)[0]/10
let off = v(vdd_source)[0]*0.7

* the sense output lags the ramp by nanoseconds near its trip, so the rising and falling crossings are averaged
meas tran trip_up find v(trip_in) when v(trip_out)=$&half fall=1
meas tran trip_down find v(trip_in) when v(trip_out)=$&half rise=1
let trip = (trip_up + trip_down)/2

* decisions at the end of each evaluation
meas tran mlp_s1 find v(xdut.mlp) at=7.45n
meas tran mlp_miss_s1 find v(xdut.mlp_miss) at=7.45n
meas tran mlm_s1 find v(xdut.mlm) at=7.45n
meas tran mlm_miss_s1 find v(xdut.mlm_miss) at=7.45n
meas tran match_s1 find v(match) at=7.45n
meas tran mlp_s2 find v(xdut.mlp) at=12.45n
meas tran mlp_miss_s2 find v(xdut.mlp_miss) at=12.45n
meas tran mlm_s2 find v(xdut.mlm) at=12.45n
meas tran mlm_miss_s2 find v(xdut.mlm_miss) at=12.45n
meas tran match_s2 find v(match) at=12.45n
meas tran mlp_s3a find v(xdut.mlp) at=17.45n
meas tran mlp_miss_s3a find v(xdut.mlp_miss) at=17.45n
meas tran mlp_s3b find v(xdut.mlp) at=22.45n
meas tran mlp_miss_s3b find v(xdut.mlp_miss) at=22.45n
meas tran mlm_s3b find v(xdut.mlm) at=22.45n
meas tran mlm_miss_s3b find v(xdut.mlm_miss) at=22.45n
meas tran match_s3b find v(match) at=22.45n
meas tran mlp_s4a find v(xdut.mlp) at=27.45n
meas tran mlp_miss_s4a find v(xdut.mlp_miss) at=27.45n
* a main segment left discharged by the search before must still read miss
meas tran mlp_s4b find v(xdut.mlp) at=32.45n
meas tran mlp_miss_s4b find v(xdut.mlp_miss) at=32.45n
meas tran mlm_s4b find v(xdut.mlm) at=32.45n
meas tran mlm_miss_s4b find v(xdut.mlm_miss) at=32.45n
meas tran match_s4b find v(match) at=32.45n
meas tran mlp_s5a find v(xdut.mlp) at=37.45n
meas tran mlp_miss_s5a find v(xdut.mlp_miss) at=37.45n
meas tran mlp_s5b find v(xdut.mlp) at=42.45n
meas tran mlp_miss_s5b find v(xdut.mlp_miss) at=42.45n
meas tran mlm_s5b find v(xdut.mlm) at=42.45n
meas tran mlm_miss_s5b find v(xdut.mlm_miss) at=42.45n
meas tran match_s5b find v(match) at=42.45n

* single-bit miss delay, searchline 50% to the sense trip
meas tran sl_fast when v(slb_0)=$&half rise=1 td=4.9n
meas tran ml_fast when v(xdut.mlm)=$&trip fall=1 td=4.9n
meas tran sl_lp when v(sl_4)=$&half rise=1 td=19.9n
meas tran ml_lp when v(xdut.mlm)=$&trip fall=1 td=19.9n
let delay_fast = ml_fast - sl_fast
let delay_lp = ml_lp - sl_lp
let miss_delay = delay_fast
let miss_delay = (miss_delay + delay_lp + abs(miss_delay - (delay_lp)))/2

* precharge overlap, gate at 70% of the supply against the first searchline at 10%
meas tran sl_pre_start when v(sl_11)=$&low rise=1 td=9.9n
meas tran pch_pre_off when v(pch_pre_b)=$&off rise=1 td=9.9n
meas tran sl_main_start when v(slb_0)=$&low rise=1 td=4.9n
meas tran pch_main_off when v(xdut.xpch.pch_main_b)=$&off rise=1 td=4.9n
meas tran sl_lp_start when v(sl_4)=$&low rise=1 td=19.9n
meas tran pch_lp_off when v(xdut.xpch.pch_main_b)=$&off rise=1 td=18.85n
let overlap = pch_pre_off - sl_pre_start
let overlap = (overlap + pch_main_off - sl_main_start + abs(overlap - (pch_main_off - sl_main_start)))/2
let overlap = (overlap + pch_lp_off - sl_lp_start + abs(overlap - (pch_lp_off - sl_lp_start)))/2

* precharge, pin to 90% of the supply
let high = v(vdd_source)[0]*0.9
meas tran pch_main_pin when v(pch_main_src)=$&half rise=1 td=8.65n
meas tran mlm_high when v(xdut.mlm)=$&high rise=1 td=8.65n
meas tran pch_pre_pin when v(pch_pre_b_src)=$&half fall=1 td=33.65n
meas tran mlp_high when v(xdut.mlp)=$&high rise=1 td=33.65n
let pch_time = mlm_high - pch_main_pin
let pch_time = (pch_time + mlp_high - pch_pre_pin + abs(pch_time - (mlp_high - pch_pre_pin)))/2

* macro pin to match output, single-bit miss in the main segment, for the controller's input delay
meas tran pin_fast when v(sl_en_main_pin)=$&half rise=1 td=4.9n
meas tran match_fast when v(match)=$&half fall=1 td=4.9n
meas tran pin_lp when v(sl_en_main_pin)=$&half rise=1 td=19.9n
meas tran match_lp when v(match)=$&half fall=1 td=19.9n
let pin_to_match = match_fast - pin_fast
let pin_to_match = (pin_to_match + match_lp - pin_lp + abs(pin_to_match - (match_lp - pin_lp)))/2

* the bench's own share of that path, as the search bench has it: the kit buffer into the
* sl_en_main pin and the one after match, timed from the source edge's 50% point
meas tran source_fast when v(sl_en_main_src)=$&half rise=1 td=4.9n
meas tran captured_fast when v(match_out)=$&half fall=1 td=4.9n
let bench_buffers = captured_fast - source_fast - (match_fast - pin_fast)

* searchline edge
meas tran sl_rise trig v(sl_11) val=$&low rise=1 td=4.9n targ v(sl_11) val=$&high rise=1 td=4.9n

* state before the first search: largest change of any latch, compare-stack node, segment,
* sense output or match over the 0.5 ns before the searchline enables rise
let settle_drift = 0
foreach node xdut.mlp xdut.mlm xdut.mlp_miss xdut.mlm_miss match xdut.xc11.d1 xdut.xc11.d1b xdut.xc11.d0 xdut.xc11.d0b xdut.xc11.x1 xdut.xc11.x0 xdut.xc10.d1 xdut.xc10.d1b xdut.xc10.d0 xdut.xc10.d0b xdut.xc10.x1 xdut.xc10.x0 xdut.xc9.d1 xdut.xc9.d1b xdut.xc9.d0 xdut.xc9.d0b xdut.xc9.x1 xdut.xc9.x0 xdut.xc8.d1 xdut.xc8.d1b xdut.xc8.d0 xdut.xc8.d0b xdut.xc8.x1 xdut.xc8.x0 xdut.xc7.d1 xdut.xc7.d1b xdut.xc7.d0 xdut.xc7.d0b xdut.xc7.x1 xdut.xc7.x0 xdut.xc6.d1 xdut.xc6.d1b xdut.xc6.d0 xdut.xc6.d0b xdut.xc6.x1 xdut.xc6.x0 xdut.xc5.d1 xdut.xc5.d1b xdut.xc5.d0 xdut.xc5.d0b xdut.xc5.x1 xdut.xc5.x0 xdut.xc4.d1 xdut.xc4.d1b xdut.xc4.d0 xdut.xc4.d0b xdut.xc4.x1 xdut.xc4.x0 xdut.xc3.d1 xdut.xc3.d1b xdut.xc3.d0 xdut.xc3.d0b xdut.xc3.x1 xdut.xc3.x0 xdut.xc2.d1 xdut.xc2.d1b xdut.xc2.d0 xdut.xc2.d0b xdut.xc2.x1 xdut.xc2.x0 xdut.xc1.d1 xdut.xc1.d1b xdut.xc1.d0 xdut.xc1.d0b xdut.xc1.x1 xdut.xc1.x0 xdut.xc0.d1 xdut.xc0.d1b xdut.xc0.d0 xdut.xc0.d0b xdut.xc0.x1 xdut.xc0.x0
  meas tran settle_from find v($node) at=4.45n
  meas tran settle_to find v($node) at=4.95n
  let step = abs(settle_to - settle_from)
  let settle_drift = (settle_drift + step + abs(settle_drift - step))/2
end

* results
let match_margin = mlp_s1
let match_margin = (match_margin + mlp_s2 - abs(match_margin - (mlp_s2)))/2
let match_margin = (match_margin + mlm_s2 - abs(match_margin - (mlm_s2)))/2
let match_margin = (match_margin + mlp_s3a - abs(match_margin - (mlp_s3a)))/2
let match_margin = (match_margin + mlp_s3b - abs(match_margin - (mlp_s3b)))/2
let match_margin = (match_margin + mlp_s5a - abs(match_margin - (mlp_s5a)))/2
let match_margin = (match_margin + mlp_s5b - abs(match_margin - (mlp_s5b)))/2
let match_margin = (match_margin + mlm_s5b - abs(match_margin - (mlm_s5b)))/2
let wrong = (mlp_miss_s1 gt half) + (mlm_miss_s1 lt half) + (match_s1 gt half) + (mlp_miss_s2 gt half) + (mlm_miss_s2 gt half) + (match_s2 lt half) + (mlp_miss_s3a gt half) + (mlp_miss_s3b gt half) + (mlm_miss_s3b lt half) + (match_s3b gt half) + (mlp_miss_s4a lt half) + (mlp_miss_s4b lt half) + (mlm_miss_s4b lt half) + (match_s4b gt half) + (mlp_miss_s5a gt half) + (mlp_miss_s5b gt half) + (mlm_miss_s5b gt half) + (match_s5b lt half)
let decision_margin = mlp_s1 - trip
let decision_margin = (decision_margin + trip - mlm_s1 - abs(decision_margin - (trip - mlm_s1)))/2
let decision_margin = (decision_margin + mlp_s2 - trip - abs(decision_margin - (mlp_s2 - trip)))/2
let decision_margin = (decision_margin + mlm_s2 - trip - abs(decision_margin - (mlm_s2 - trip)))/2
let decision_margin = (decision_margin + mlp_s3a - trip - abs(decision_margin - (mlp_s3a - trip)))/2
let decision_margin = (decision_margin + mlp_s3b - trip - abs(decision_margin - (mlp_s3b - trip)))/2
let decision_margin = (decision_margin + trip - mlm_s3b - abs(decision_margin - (trip - mlm_s3b)))/2
let decision_margin = (decision_margin + trip - mlp_s4a - abs(decision_margin - (trip - mlp_s4a)))/2
let decision_margin = (decision_margin + trip - mlp_s4b - abs(decision_margin - (trip - mlp_s4b)))/2
let decision_margin = (decision_margin + trip - mlm_s4b - abs(decision_margin - (trip - mlm_s4b)))/2
let decision_margin = (decision_margin + mlp_s5a - trip - abs(decision_margin - (mlp_s5a - trip)))/2
let decision_margin = (decision_margin + mlp_s5b - trip - abs(decision_margin - (mlp_s5b - trip)))/2
let decision_margin = (decision_margin + mlm_s5b - trip - abs(decision_margin - (mlm_s5b - trip)))/2
let miss_delay_ns = miss_delay*1e9
let match_margin_mv = (match_margin - trip)*1e3
let decision_margin_mv = decision_margin*1e3
let pch_overlap_ps = overlap*1e12
let trip_mv = trip*1e3
let precharge_ns = pch_time*1e9
let sl_rise_ps = sl_rise*1e12
let pin_to_match_ns = pin_to_match*1e9
let bench_buffers_ns = bench_buffers*1e9
let settle_drift_mv = settle_drift*1e3
echo "miss_delay_ns = $&miss_delay_ns"
echo "match_margin_mv = $&match_margin_mv"
echo "wrong_decisions = $&wrong"
echo "decision_margin_mv = $&decision_margin_mv"
echo "pch_overlap_ps = $&pch_overlap_ps"
echo "trip_mv = $&trip_mv"
echo "precharge_ns = $&precharge_ns"
echo "sl_rise_ps = $&sl_rise_ps"
echo "pin_to_match_ns = $&pin_to_match_ns"
echo "bench_buffers_ns = $&bench_buffers_ns"
echo "settle_drift_mv = $&settle_drift_mv"
.endc
.end
