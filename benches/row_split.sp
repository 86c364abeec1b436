critical match row, supply split by device group, pre-search miss in both modes
.include cells.spice
.param vdd=1.2
.options itl1=1000
.global vdd_pre_precharge vdd_main_precharge vdd_lp_gate vdd_main_gate vdd_pre_sense vdd_main_sense vdd_match_gate vdd_cells_pre vdd_cells_main vdd_row_rest

* supplies
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid
vlogic vddl_source 0 {vdd}
rlogic vddl_source vddl 0.5

* one ammeter per group
vbd_pre_precharge vdd vdd_pre_precharge 0
vbd_main_precharge vdd vdd_main_precharge 0
vbd_lp_gate vdd vdd_lp_gate 0
vbd_main_gate vdd vdd_main_gate 0
vbd_pre_sense vdd vdd_pre_sense 0
vbd_main_sense vdd vdd_main_sense 0
vbd_match_gate vdd vdd_match_gate 0
vbd_cells_pre vdd vdd_cells_pre 0
vbd_cells_main vdd vdd_cells_main 0
vbd_row_rest vdd vdd_row_rest 0
vbd_drv_pch_pre vdd vdd_drv_pch_pre 0
vbd_drv_pch_main vdd vdd_drv_pch_main 0
vbd_drv_lp vdd vdd_drv_lp 0
vbd_drv_sl_en_pre vdd vdd_drv_sl_en_pre 0
vbd_drv_sl_en_main vdd vdd_drv_sl_en_main 0
vbd_sl_pre vdd vdd_sl_pre 0
vbd_sl_main vdd vdd_sl_main 0

* stimulus through kit buffers on the logic supply
* Three fast searches from 2.5 ns and three low-power searches from 17.5 ns, every one with
* the same key, which misses bit 10 in the pre-search segment and bit 4 in the main segment.
* The second and third search of each mode are measured, so that every segment, gate and line
* starts its window as a run of such searches leaves it.
.param pch_lag=0.25n
vpch_pre_b pch_pre_b_src 0 pwl(0 0 {5n+pch_lag} 0 {5.05n+pch_lag} {vdd} 8.75n {vdd} 8.8n 0 {10n+pch_lag} 0 {10.05n+pch_lag} {vdd} 13.75n {vdd} 13.8n 0 {15n+pch_lag} 0 {15.05n+pch_lag} {vdd} 18.75n {vdd} 18.8n 0 {20n+pch_lag} 0 {20.05n+pch_lag} {vdd} 28.75n {vdd} 28.8n 0 {30n+pch_lag} 0 {30.05n+pch_lag} {vdd} 38.75n {vdd} 38.8n 0 {40n+pch_lag} 0 {40.05n+pch_lag} {vdd})
xb_pch_pre_b pch_pre_b_pin pch_pre_b_src vddl 0 sg13g2_buf_1
vpch_main pch_main_src 0 pwl(0 0 3.75n 0 3.8n {vdd} {5n+pch_lag} {vdd} {5.05n+pch_lag} 0 8.75n 0 8.8n {vdd} {10n+pch_lag} {vdd} {10.05n+pch_lag} 0 13.75n 0 13.8n {vdd} {15n+pch_lag} {vdd} {15.05n+pch_lag} 0 23.75n 0 23.8n {vdd} {25n+pch_lag} {vdd} {25.05n+pch_lag} 0 33.75n 0 33.8n {vdd} {35n+pch_lag} {vdd} {35.05n+pch_lag} 0 43.75n 0 43.8n {vdd} {45n+pch_lag} {vdd} {45.05n+pch_lag} 0)
xb_pch_main pch_main_pin pch_main_src vddl 0 sg13g2_buf_1
vlp lp_src 0 pwl(0 0 17.5n 0 17.55n {vdd})
xb_lp lp_pin lp_src vddl 0 sg13g2_buf_1
vsl_en_pre sl_en_pre_src 0 pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0 20n 0 20.05n {vdd} 22.5n {vdd} 22.55n 0 30n 0 30.05n {vdd} 32.5n {vdd} 32.55n 0 40n 0 40.05n {vdd} 42.5n {vdd} 42.55n 0)
xb_sl_en_pre sl_en_pre_pin sl_en_pre_src vddl 0 sg13g2_buf_1
vsl_en_main sl_en_main_src 0 pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 10n 0 10.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0 25n 0 25.05n {vdd} 27.5n {vdd} 27.55n 0 35n 0 35.05n {vdd} 37.5n {vdd} 37.55n 0 45n 0 45.05n {vdd} 47.5n {vdd} 47.55n 0)
xb_sl_en_main sl_en_main_pin sl_en_main_src vddl 0 sg13g2_buf_1
vkey11 key11_src 0 pwl(0 {vdd})
xb_key11 key_11 key11_src vddl 0 sg13g2_buf_1
vkey10 key10_src 0 pwl(0 {vdd})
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
vkey4 key4_src 0 pwl(0 {vdd})
xb_key4 key_4 key4_src vddl 0 sg13g2_buf_1
vkey3 key3_src 0 pwl(0 0)
xb_key3 key_3 key3_src vddl 0 sg13g2_buf_1
vkey2 key2_src 0 pwl(0 {vdd})
xb_key2 key_2 key2_src vddl 0 sg13g2_buf_1
vkey1 key1_src 0 pwl(0 {vdd})
xb_key1 key_1 key1_src vddl 0 sg13g2_buf_1
vkey0 key0_src 0 pwl(0 {vdd})
xb_key0 key_0 key0_src vddl 0 sg13g2_buf_1

* global line drivers
xd_pch_pre_b pch_pre_b_pin sl_en_pre_pin pch_pre_b vdd_drv_pch_pre 0 pch_pre_driver
xd_pch_main pch_main_pin sl_en_main_pin pch_main vdd_drv_pch_main 0 pch_main_driver
xd_lp lp_pin lp vdd_drv_lp 0 lp_driver
xd_sl_en_pre sl_en_pre_pin sl_en_pre vdd_drv_sl_en_pre 0 sl_en_pre_driver
xd_sl_en_main sl_en_main_pin sl_en_main vdd_drv_sl_en_main 0 sl_en_main_driver
cpch_pre_b pch_pre_b 0 11f $ 15 other drawn rows at 0.73 fF each
cpch_main pch_main 0 14.9f $ 15 other drawn rows at 0.99 fF each
clp lp 0 16f $ 15 other drawn rows at 1.07 fF each
csl_en_pre sl_en_pre 0 11.1f $ as in the macro, 12 columns of 4.3 um and three tie columns
csl_en_main sl_en_main 0 11.1f $ as in the macro, 12 columns of 4.3 um and three tie columns

* precharge gating inputs of 15 other rows, one finger per row
xmpre_load vdd pch_pre_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15 $ ml_precharge M1, 0.2 um
xmmain_load_p vdd pch_main vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15 $ ml_precharge M6, 0.2 um
xmmain_load_n 0 pch_main 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15 $ ml_precharge M8, 0.15 um
xmlp_load_p vdd lp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15 $ ml_precharge M2, 0.15 um
xmlp_load_n 0 lp 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ ml_precharge M4, 0.3 um

* searchline drivers, pre-search and main apart
xsd11 key_11 sl_en_pre sl_11 slb_11 vdd_sl_pre 0 sl_driver
xsd10 key_10 sl_en_pre sl_10 slb_10 vdd_sl_pre 0 sl_driver
xsd9 key_9 sl_en_pre sl_9 slb_9 vdd_sl_pre 0 sl_driver
xsd8 key_8 sl_en_main sl_8 slb_8 vdd_sl_main 0 sl_driver
xsd7 key_7 sl_en_main sl_7 slb_7 vdd_sl_main 0 sl_driver
xsd6 key_6 sl_en_main sl_6 slb_6 vdd_sl_main 0 sl_driver
xsd5 key_5 sl_en_main sl_5 slb_5 vdd_sl_main 0 sl_driver
xsd4 key_4 sl_en_main sl_4 slb_4 vdd_sl_main 0 sl_driver
xsd3 key_3 sl_en_main sl_3 slb_3 vdd_sl_main 0 sl_driver
xsd2 key_2 sl_en_main sl_2 slb_2 vdd_sl_main 0 sl_driver
xsd1 key_1 sl_en_main sl_1 slb_1 vdd_sl_main 0 sl_driver
xsd0 key_0 sl_en_main sl_0 slb_0 vdd_sl_main 0 sl_driver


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

* critical row, write path idle, each device group on its own supply
xdut 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0 slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0
+ pch_pre_b pch_main lp match vdd 0 match_row
xb_match match_out match vddl 0 sg13g2_buf_1

* stored route 101101100111
.ic v(xdut.xc11_d1)=1 v(xdut.xc11_d0)=0
.ic v(xdut.xc10_d1)=0 v(xdut.xc10_d0)=1
.ic v(xdut.xc9_d1)=1 v(xdut.xc9_d0)=0
.ic v(xdut.xc8_d1)=1 v(xdut.xc8_d0)=0
.ic v(xdut.xc7_d1)=0 v(xdut.xc7_d0)=1
.ic v(xdut.xc6_d1)=1 v(xdut.xc6_d0)=0
.ic v(xdut.xc5_d1)=1 v(xdut.xc5_d0)=0
.ic v(xdut.xc4_d1)=0 v(xdut.xc4_d0)=1
.ic v(xdut.xc3_d1)=0 v(xdut.xc3_d0)=1
.ic v(xdut.xc2_d1)=1 v(xdut.xc2_d0)=0
.ic v(xdut.xc1_d1)=1 v(xdut.xc1_d0)=0
.ic v(xdut.xc0_d1)=1 v(xdut.xc0_d0)=0
* the same state as a first guess
.nodeset v(xdut.xc11_d1)=1 v(xdut.xc11_d1b)=0 v(xdut.xc11_d0)=0 v(xdut.xc11_d0b)=1
.nodeset v(xdut.xc10_d1)=0 v(xdut.xc10_d1b)=1 v(xdut.xc10_d0)=1 v(xdut.xc10_d0b)=0
.nodeset v(xdut.xc9_d1)=1 v(xdut.xc9_d1b)=0 v(xdut.xc9_d0)=0 v(xdut.xc9_d0b)=1
.nodeset v(xdut.xc8_d1)=1 v(xdut.xc8_d1b)=0 v(xdut.xc8_d0)=0 v(xdut.xc8_d0b)=1
.nodeset v(xdut.xc7_d1)=0 v(xdut.xc7_d1b)=1 v(xdut.xc7_d0)=1 v(xdut.xc7_d0b)=0
.nodeset v(xdut.xc6_d1)=1 v(xdut.xc6_d1b)=0 v(xdut.xc6_d0)=0 v(xdut.xc6_d0b)=1
.nodeset v(xdut.xc5_d1)=1 v(xdut.xc5_d1b)=0 v(xdut.xc5_d0)=0 v(xdut.xc5_d0b)=1
.nodeset v(xdut.xc4_d1)=0 v(xdut.xc4_d1b)=1 v(xdut.xc4_d0)=1 v(xdut.xc4_d0b)=0
.nodeset v(xdut.xc3_d1)=0 v(xdut.xc3_d1b)=1 v(xdut.xc3_d0)=1 v(xdut.xc3_d0b)=0
.nodeset v(xdut.xc2_d1)=1 v(xdut.xc2_d1b)=0 v(xdut.xc2_d0)=0 v(xdut.xc2_d0b)=1
.nodeset v(xdut.xc1_d1)=1 v(xdut.xc1_d1b)=0 v(xdut.xc1_d0)=0 v(xdut.xc1_d0b)=1
.nodeset v(xdut.xc0_d1)=1 v(xdut.xc0_d1b)=0 v(xdut.xc0_d0)=0 v(xdut.xc0_d0b)=1
.nodeset v(xdut.mlp)=1 v(xdut.mlm)=0 v(xdut.mlp_miss)=0 v(xdut.mlm_miss)=1 v(match)=0

.control
set num_threads=1
save v(vdd) i(vmacro) i(vbd_pre_precharge) i(vbd_main_precharge) i(vbd_lp_gate) i(vbd_main_gate) i(vbd_pre_sense) i(vbd_main_sense) i(vbd_match_gate) i(vbd_cells_pre) i(vbd_cells_main) i(vbd_row_rest) i(vbd_drv_pch_pre) i(vbd_drv_pch_main) i(vbd_drv_lp) i(vbd_drv_sl_en_pre) i(vbd_drv_sl_en_main) i(vbd_sl_pre) i(vbd_sl_main) v(xdut.mlp) v(xdut.mlm) v(xdut.mlp_miss) v(xdut.mlm_miss) v(match) v(xdut.xpch_gate_lp) v(xdut.xpch_pch_main_b) v(xdut.xpch_lp_stack) v(xdut.xpch_main_stack) v(xdut.match_stack) v(pch_pre_b) v(pch_main) v(lp) v(sl_10) v(sl_4)
tran 10p 47.6n 0 50p
set wr_singlescale
set wr_vecnames
wrdata row_split_supplies.txt v(vdd) i(vmacro) i(vbd_pre_precharge) i(vbd_main_precharge) i(vbd_lp_gate) i(vbd_main_gate) i(vbd_pre_sense) i(vbd_main_sense) i(vbd_match_gate) i(vbd_cells_pre) i(vbd_cells_main) i(vbd_row_rest) i(vbd_drv_pch_pre) i(vbd_drv_pch_main) i(vbd_drv_lp) i(vbd_drv_sl_en_pre) i(vbd_drv_sl_en_main) i(vbd_sl_pre) i(vbd_sl_main)
wrdata row_split_nodes.txt v(xdut.mlp) v(xdut.mlm) v(xdut.mlp_miss) v(xdut.mlm_miss) v(match) v(xdut.xpch_gate_lp) v(xdut.xpch_pch_main_b) v(xdut.xpch_lp_stack) v(xdut.xpch_main_stack) v(xdut.match_stack) v(pch_pre_b) v(pch_main) v(lp)
.endc
.end
