drawn match row, fast-mode miss and match
.include ../spice/match_row.sp
.param vdd=1.2

* The row is alone here, so its drivers are transistor inverters in the deck, sized as the
* output stages of sl_driver and ctrl_driver, and each input source is the inverted line.

* supply
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid

* precharge and mode lines: precharge on until 5 ns and from 8.8 to 10 ns
vpch_pre_b pch_pre_b_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 8.75n 0 8.8n {vdd} 10n {vdd} 10.05n 0)
xmp_pch_pre_b pch_pre_b pch_pre_b_in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ output stage of ctrl_driver
xmn_pch_pre_b pch_pre_b pch_pre_b_in 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 $ output stage of ctrl_driver
vpch_main pch_main_in 0 pwl(0 {vdd} 3.75n {vdd} 3.8n 0 5n 0 5.05n {vdd} 8.75n {vdd} 8.8n 0 10n 0 10.05n {vdd})
xmp_pch_main pch_main pch_main_in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ output stage of ctrl_driver
xmn_pch_main pch_main pch_main_in 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 $ output stage of ctrl_driver
vlp lp_in 0 {vdd}
xmp_lp lp lp_in vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 $ output stage of ctrl_driver
xmn_lp lp lp_in 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1 $ output stage of ctrl_driver
cpch_pre_b pch_pre_b 0 13f $ 15 rows at 0.84 fF, the drawn row's extracted wiring
cpch_main pch_main 0 15f $ 15 rows at 1.00 fF, the drawn row's extracted wiring
clp lp 0 16f $ 15 rows at 1.07 fF, the drawn row's extracted wiring

* precharge gating inputs of 15 other rows, one finger per row
xmpre_load vdd pch_pre_b vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=15
xmmain_load_p vdd pch_main vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=15
xmmain_load_n 0 pch_main 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
xmlp_load_p vdd lp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15
xmlp_load_n 0 lp 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15

* searchlines: the stored route, then bit 0 missing in the first search and matching in the second
vsl_11 sl_11_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_11 sl_11 sl_11_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_11 sl_11 sl_11_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_11 slb_11_in 0 {vdd}
xmp_slb_11 slb_11 slb_11_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_11 slb_11 slb_11_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_10 sl_10_in 0 {vdd}
xmp_sl_10 sl_10 sl_10_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_10 sl_10 sl_10_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_10 slb_10_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_slb_10 slb_10 slb_10_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_10 slb_10 slb_10_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_9 sl_9_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_9 sl_9 sl_9_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_9 sl_9 sl_9_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_9 slb_9_in 0 {vdd}
xmp_slb_9 slb_9 slb_9_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_9 slb_9 slb_9_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_8 sl_8_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_8 sl_8 sl_8_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_8 sl_8 sl_8_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_8 slb_8_in 0 {vdd}
xmp_slb_8 slb_8 slb_8_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_8 slb_8 slb_8_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_7 sl_7_in 0 {vdd}
xmp_sl_7 sl_7 sl_7_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_7 sl_7 sl_7_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_7 slb_7_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_slb_7 slb_7 slb_7_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_7 slb_7 slb_7_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_6 sl_6_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_6 sl_6 sl_6_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_6 sl_6 sl_6_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_6 slb_6_in 0 {vdd}
xmp_slb_6 slb_6 slb_6_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_6 slb_6 slb_6_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_5 sl_5_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_5 sl_5 sl_5_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_5 sl_5 sl_5_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_5 slb_5_in 0 {vdd}
xmp_slb_5 slb_5 slb_5_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_5 slb_5 slb_5_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_4 sl_4_in 0 {vdd}
xmp_sl_4 sl_4 sl_4_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_4 sl_4 sl_4_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_4 slb_4_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_slb_4 slb_4 slb_4_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_4 slb_4 slb_4_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_3 sl_3_in 0 {vdd}
xmp_sl_3 sl_3 sl_3_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_3 sl_3 sl_3_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_3 slb_3_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_slb_3 slb_3 slb_3_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_3 slb_3 slb_3_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_2 sl_2_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_2 sl_2 sl_2_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_2 sl_2 sl_2_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_2 slb_2_in 0 {vdd}
xmp_slb_2 slb_2 slb_2_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_2 slb_2 slb_2_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_1 sl_1_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_1 sl_1 sl_1_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_1 sl_1 sl_1_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_1 slb_1_in 0 {vdd}
xmp_slb_1 slb_1 slb_1_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_1 slb_1 slb_1_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vsl_0 sl_0_in 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 12.5n 0 12.55n {vdd})
xmp_sl_0 sl_0 sl_0_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_sl_0 sl_0 sl_0_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver
vslb_0 slb_0_in 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd})
xmp_slb_0 slb_0 slb_0_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ output stage of sl_driver
xmn_slb_0 slb_0 slb_0_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 $ output stage of sl_driver

* searchline load of 15 other rows, one finger per search device
xmsl_11_load 0 sl_11 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_11 sl_11 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_11_load 0 slb_11 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_11 slb_11 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_10_load 0 sl_10 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_10 sl_10 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_10_load 0 slb_10 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_10 slb_10 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_9_load 0 sl_9 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_9 sl_9 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_9_load 0 slb_9 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_9 slb_9 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_8_load 0 sl_8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_8 sl_8 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_8_load 0 slb_8 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_8 slb_8 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_7_load 0 sl_7 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_7 sl_7 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_7_load 0 slb_7 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_7 slb_7 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_6_load 0 sl_6 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_6 sl_6 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_6_load 0 slb_6 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_6 slb_6 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_5_load 0 sl_5 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_5 sl_5 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_5_load 0 slb_5 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_5 slb_5 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_4_load 0 sl_4 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_4 sl_4 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_4_load 0 slb_4 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_4 slb_4 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_3_load 0 sl_3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_3 sl_3 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_3_load 0 slb_3 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_3 slb_3 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_2_load 0 sl_2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_2 sl_2 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_2_load 0 slb_2 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_2 slb_2 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_1_load 0 sl_1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_1 sl_1 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_1_load 0 slb_1 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_1 slb_1 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmsl_0_load 0 sl_0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
csl_0 sl_0 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring
xmslb_0_load 0 slb_0 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
cslb_0 slb_0 0 14f $ 15 rows at 0.93 fF, the drawn row's extracted wiring

* the row, write path idle, and the gate that reads match
xdut 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0 slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0
+ pch_pre_b pch_main lp match vdd 0 match_row
xmp_match match_out match vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ one gate input as the match load
xmn_match match_out match 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 $ one gate input as the match load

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
* the same state as a first guess for the operating point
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
.nodeset v(xdut.mlp)=1 v(xdut.mlm)=0 v(xdut.mlp_miss)=0 v(xdut.mlm_miss)=1 v(match)=0

.control
set num_threads=1
save v(vdd_source) v(slb_0) v(xdut.mlp) v(xdut.mlm) v(xdut.mlp_miss) v(xdut.mlm_miss) v(match)
tran 10p 12.6n 0 50p
let half = v(vdd_source)[0]/2

* decisions at the end of each evaluation
meas tran mlp_miss_s1 find v(xdut.mlp_miss) at=7.45n
meas tran mlm_miss_s1 find v(xdut.mlm_miss) at=7.45n
meas tran match_s1 find v(match) at=7.45n
meas tran mlp_s2 find v(xdut.mlp) at=12.45n
meas tran mlm_s2 find v(xdut.mlm) at=12.45n
meas tran mlp_miss_s2 find v(xdut.mlp_miss) at=12.45n
meas tran mlm_miss_s2 find v(xdut.mlm_miss) at=12.45n
meas tran match_s2 find v(match) at=12.45n

* single-bit miss, searchline at half the supply to the row's own sense output at half
meas tran sl_fast when v(slb_0)=$&half rise=1 td=4.9n
meas tran miss_fast when v(xdut.mlm_miss)=$&half rise=1 td=4.9n

let wrong = (mlp_miss_s1 gt half) + (mlm_miss_s1 lt half) + (match_s1 gt half) + (mlp_miss_s2 gt half) + (mlm_miss_s2 gt half) + (match_s2 lt half)
let miss_delay_ns = (miss_fast - sl_fast)*1e9
let mlp_end_mv = mlp_s2*1e3
let mlm_end_mv = mlm_s2*1e3
echo "miss_delay_ns = $&miss_delay_ns"
echo "wrong_decisions = $&wrong"
echo "mlp_end_mv = $&mlp_end_mv"
echo "mlm_end_mv = $&mlm_end_mv"
.endc
.end
