write over the opposite value, one row through the real write path
.include ../spice/match_row.sp
.param vdd=1.2

* supplies
vmacro vdd_source 0 {vdd}
rmacro vdd_source vdd 0.5 $ package and grid
vlogic vddl_source 0 {vdd}
rlogic vddl_source vddl 0.5

* one write as the controller sequences it, 2.5 ns cycles: data and we, wordline pulse, hold
vwe we_src 0 pwl(0 0 1n 0 1.05n {vdd} 8.5n {vdd} 8.55n 0)
xb_we we_pin we_src vddl 0 sg13g2_buf_1
vwl_in wl_in_src 0 pwl(0 0 3.5n 0 3.55n {vdd} 6n {vdd} 6.05n 0)
xb_wl_in wl_in wl_in_src vddl 0 sg13g2_buf_1
vdata_high data_high_src 0 pwl(0 0 1n 0 1.05n {vdd})
vdata_low data_low_src 0 pwl(0 0)

* write data 010010011000, every latch preset to the opposite
xb_wd1_11 wd1_11 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_11 wd0_11 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_10 wd1_10 data_high_src vddl 0 sg13g2_buf_1
xb_wd0_10 wd0_10 data_low_src vddl 0 sg13g2_buf_1
xb_wd1_9 wd1_9 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_9 wd0_9 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_8 wd1_8 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_8 wd0_8 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_7 wd1_7 data_high_src vddl 0 sg13g2_buf_1
xb_wd0_7 wd0_7 data_low_src vddl 0 sg13g2_buf_1
xb_wd1_6 wd1_6 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_6 wd0_6 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_5 wd1_5 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_5 wd0_5 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_4 wd1_4 data_high_src vddl 0 sg13g2_buf_1
xb_wd0_4 wd0_4 data_low_src vddl 0 sg13g2_buf_1
xb_wd1_3 wd1_3 data_high_src vddl 0 sg13g2_buf_1
xb_wd0_3 wd0_3 data_low_src vddl 0 sg13g2_buf_1
xb_wd1_2 wd1_2 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_2 wd0_2 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_1 wd1_1 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_1 wd0_1 data_high_src vddl 0 sg13g2_buf_1
xb_wd1_0 wd1_0 data_low_src vddl 0 sg13g2_buf_1
xb_wd0_0 wd0_0 data_high_src vddl 0 sg13g2_buf_1

* write enable line and wordline, as in the array
xd_we we_pin we_line vdd 0 ctrl_driver
xwl wl_in wl vdd 0 wl_driver

* write drivers
xwd11 we_line wd1_11 wd0_11 bl1_11 bl1b_11 bl0_11 bl0b_11 vdd 0 write_driver
xwd10 we_line wd1_10 wd0_10 bl1_10 bl1b_10 bl0_10 bl0b_10 vdd 0 write_driver
xwd9 we_line wd1_9 wd0_9 bl1_9 bl1b_9 bl0_9 bl0b_9 vdd 0 write_driver
xwd8 we_line wd1_8 wd0_8 bl1_8 bl1b_8 bl0_8 bl0b_8 vdd 0 write_driver
xwd7 we_line wd1_7 wd0_7 bl1_7 bl1b_7 bl0_7 bl0b_7 vdd 0 write_driver
xwd6 we_line wd1_6 wd0_6 bl1_6 bl1b_6 bl0_6 bl0b_6 vdd 0 write_driver
xwd5 we_line wd1_5 wd0_5 bl1_5 bl1b_5 bl0_5 bl0b_5 vdd 0 write_driver
xwd4 we_line wd1_4 wd0_4 bl1_4 bl1b_4 bl0_4 bl0b_4 vdd 0 write_driver
xwd3 we_line wd1_3 wd0_3 bl1_3 bl1b_3 bl0_3 bl0b_3 vdd 0 write_driver
xwd2 we_line wd1_2 wd0_2 bl1_2 bl1b_2 bl0_2 bl0b_2 vdd 0 write_driver
xwd1 we_line wd1_1 wd0_1 bl1_1 bl1b_1 bl0_1 bl0b_1 vdd 0 write_driver
xwd0 we_line wd1_0 wd0_0 bl1_0 bl1b_0 bl0_0 bl0b_0 vdd 0 write_driver

* Bitline load of 15 other rows, one access finger per row with its wordline low. Their
* storage nodes sit at the level opposite to the bitline's written level, so leakage fights the write.
xmbl1_11_load bl1_11 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_11 bl1_11 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_11_load bl1b_11 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_11 bl1b_11 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_11_load bl0_11 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_11 bl0_11 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_11_load bl0b_11 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_11 bl0b_11 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_10_load bl1_10 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_10 bl1_10 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_10_load bl1b_10 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_10 bl1b_10 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_10_load bl0_10 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_10 bl0_10 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_10_load bl0b_10 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_10 bl0b_10 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_9_load bl1_9 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_9 bl1_9 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_9_load bl1b_9 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_9 bl1b_9 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_9_load bl0_9 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_9 bl0_9 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_9_load bl0b_9 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_9 bl0b_9 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_8_load bl1_8 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_8 bl1_8 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_8_load bl1b_8 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_8 bl1b_8 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_8_load bl0_8 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_8 bl0_8 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_8_load bl0b_8 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_8 bl0b_8 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_7_load bl1_7 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_7 bl1_7 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_7_load bl1b_7 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_7 bl1b_7 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_7_load bl0_7 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_7 bl0_7 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_7_load bl0b_7 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_7 bl0b_7 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_6_load bl1_6 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_6 bl1_6 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_6_load bl1b_6 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_6 bl1b_6 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_6_load bl0_6 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_6 bl0_6 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_6_load bl0b_6 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_6 bl0b_6 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_5_load bl1_5 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_5 bl1_5 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_5_load bl1b_5 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_5 bl1b_5 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_5_load bl0_5 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_5 bl0_5 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_5_load bl0b_5 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_5 bl0b_5 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_4_load bl1_4 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_4 bl1_4 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_4_load bl1b_4 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_4 bl1b_4 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_4_load bl0_4 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_4 bl0_4 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_4_load bl0b_4 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_4 bl0b_4 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_3_load bl1_3 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_3 bl1_3 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_3_load bl1b_3 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_3 bl1b_3 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_3_load bl0_3 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_3 bl0_3 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_3_load bl0b_3 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_3 bl0b_3 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_2_load bl1_2 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_2 bl1_2 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_2_load bl1b_2 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_2 bl1b_2 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_2_load bl0_2 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_2 bl0_2 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_2_load bl0b_2 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_2 bl0b_2 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_1_load bl1_1 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_1 bl1_1 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_1_load bl1b_1 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_1 bl1b_1 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_1_load bl0_1 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_1 bl0_1 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_1_load bl0b_1 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_1 bl0b_1 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl1_0_load bl1_0 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1_0 bl1_0 0 12f $ 15 other drawn rows at 0.80 fF each
xmbl1b_0_load bl1b_0 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl1b_0 bl1b_0 0 16.1f $ 15 other drawn rows at 1.07 fF each
xmbl0_0_load bl0_0 0 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0_0 bl0_0 0 12.2f $ 15 other drawn rows at 0.81 fF each
xmbl0b_0_load bl0b_0 0 vdd 0 sg13_lv_nmos w=4.5u l=0.13u ng=15 $ 15 access devices of 0.3 um
cbl0b_0 bl0b_0 0 16.1f $ 15 other drawn rows at 1.07 fF each

* target row, search idle with its pre-search segment precharged
xdut wl bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0
+ bl1b_11 bl1b_10 bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0
+ bl0_11 bl0_10 bl0_9 bl0_8 bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0
+ bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5 bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 match vdd 0 match_row
cmatch_load match 0 2f $ a buffer input

* preset route 101101100111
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
* the same state as a first guess, which the operating point needs in some mismatch samples;
* the main segment is not precharged while pch_main is low, so its keeper loop is bistable
.nodeset v(xdut.mlp)=1 v(xdut.mlp_miss)=0 v(xdut.mlm)=0 v(xdut.mlm_miss)=1 v(match)=0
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

.control
set num_threads=1
save v(vdd_source) v(wl)
save v(xdut.xc11.d1) v(xdut.xc11.d1b) v(xdut.xc11.d0) v(xdut.xc11.d0b)
save v(xdut.xc10.d1) v(xdut.xc10.d1b) v(xdut.xc10.d0) v(xdut.xc10.d0b)
save v(xdut.xc9.d1) v(xdut.xc9.d1b) v(xdut.xc9.d0) v(xdut.xc9.d0b)
save v(xdut.xc8.d1) v(xdut.xc8.d1b) v(xdut.xc8.d0) v(xdut.xc8.d0b)
save v(xdut.xc7.d1) v(xdut.xc7.d1b) v(xdut.xc7.d0) v(xdut.xc7.d0b)
save v(xdut.xc6.d1) v(xdut.xc6.d1b) v(xdut.xc6.d0) v(xdut.xc6.d0b)
save v(xdut.xc5.d1) v(xdut.xc5.d1b) v(xdut.xc5.d0) v(xdut.xc5.d0b)
save v(xdut.xc4.d1) v(xdut.xc4.d1b) v(xdut.xc4.d0) v(xdut.xc4.d0b)
save v(xdut.xc3.d1) v(xdut.xc3.d1b) v(xdut.xc3.d0) v(xdut.xc3.d0b)
save v(xdut.xc2.d1) v(xdut.xc2.d1b) v(xdut.xc2.d0) v(xdut.xc2.d0b)
save v(xdut.xc1.d1) v(xdut.xc1.d1b) v(xdut.xc1.d0) v(xdut.xc1.d0b)
save v(xdut.xc0.d1) v(xdut.xc0.d1b) v(xdut.xc0.d0) v(xdut.xc0.d0b)
tran 10p 10n 0 50p
let half = v(vdd_source)[0]/2

* bits read back after the wordline and we have fallen
let wrong = 0
* names written out, so that they follow the extracted row's flat names
meas tran d1_11 find v(xdut.xc11.d1) at=9.9n
meas tran d0_11 find v(xdut.xc11.d0) at=9.9n
meas tran d1_10 find v(xdut.xc10.d1) at=9.9n
meas tran d0_10 find v(xdut.xc10.d0) at=9.9n
meas tran d1_9 find v(xdut.xc9.d1) at=9.9n
meas tran d0_9 find v(xdut.xc9.d0) at=9.9n
meas tran d1_8 find v(xdut.xc8.d1) at=9.9n
meas tran d0_8 find v(xdut.xc8.d0) at=9.9n
meas tran d1_7 find v(xdut.xc7.d1) at=9.9n
meas tran d0_7 find v(xdut.xc7.d0) at=9.9n
meas tran d1_6 find v(xdut.xc6.d1) at=9.9n
meas tran d0_6 find v(xdut.xc6.d0) at=9.9n
meas tran d1_5 find v(xdut.xc5.d1) at=9.9n
meas tran d0_5 find v(xdut.xc5.d0) at=9.9n
meas tran d1_4 find v(xdut.xc4.d1) at=9.9n
meas tran d0_4 find v(xdut.xc4.d0) at=9.9n
meas tran d1_3 find v(xdut.xc3.d1) at=9.9n
meas tran d0_3 find v(xdut.xc3.d0) at=9.9n
meas tran d1_2 find v(xdut.xc2.d1) at=9.9n
meas tran d0_2 find v(xdut.xc2.d0) at=9.9n
meas tran d1_1 find v(xdut.xc1.d1) at=9.9n
meas tran d0_1 find v(xdut.xc1.d0) at=9.9n
meas tran d1_0 find v(xdut.xc0.d1) at=9.9n
meas tran d0_0 find v(xdut.xc0.d0) at=9.9n
let wrong = wrong + ((d1_11 gt half) or (d0_11 lt half))
let wrong = wrong + ((d1_10 lt half) or (d0_10 gt half))
let wrong = wrong + ((d1_9 gt half) or (d0_9 lt half))
let wrong = wrong + ((d1_8 gt half) or (d0_8 lt half))
let wrong = wrong + ((d1_7 lt half) or (d0_7 gt half))
let wrong = wrong + ((d1_6 gt half) or (d0_6 lt half))
let wrong = wrong + ((d1_5 gt half) or (d0_5 lt half))
let wrong = wrong + ((d1_4 lt half) or (d0_4 gt half))
let wrong = wrong + ((d1_3 lt half) or (d0_3 gt half))
let wrong = wrong + ((d1_2 gt half) or (d0_2 lt half))
let wrong = wrong + ((d1_1 gt half) or (d0_1 lt half))
let wrong = wrong + ((d1_0 gt half) or (d0_0 lt half))

* flip time, wordline at half supply to each latch's crossing; a latch that never crosses voids the run
meas tran wl_up when v(wl)=$&half rise=1
meas tran wl_down when v(wl)=$&half fall=1
let last_flip = wl_up
meas tran flip1_11 when v(xdut.xc11.d1)=v(xdut.xc11.d1b) cross=1 td=3.4n
meas tran flip0_11 when v(xdut.xc11.d0)=v(xdut.xc11.d0b) cross=1 td=3.4n
meas tran flip1_10 when v(xdut.xc10.d1)=v(xdut.xc10.d1b) cross=1 td=3.4n
meas tran flip0_10 when v(xdut.xc10.d0)=v(xdut.xc10.d0b) cross=1 td=3.4n
meas tran flip1_9 when v(xdut.xc9.d1)=v(xdut.xc9.d1b) cross=1 td=3.4n
meas tran flip0_9 when v(xdut.xc9.d0)=v(xdut.xc9.d0b) cross=1 td=3.4n
meas tran flip1_8 when v(xdut.xc8.d1)=v(xdut.xc8.d1b) cross=1 td=3.4n
meas tran flip0_8 when v(xdut.xc8.d0)=v(xdut.xc8.d0b) cross=1 td=3.4n
meas tran flip1_7 when v(xdut.xc7.d1)=v(xdut.xc7.d1b) cross=1 td=3.4n
meas tran flip0_7 when v(xdut.xc7.d0)=v(xdut.xc7.d0b) cross=1 td=3.4n
meas tran flip1_6 when v(xdut.xc6.d1)=v(xdut.xc6.d1b) cross=1 td=3.4n
meas tran flip0_6 when v(xdut.xc6.d0)=v(xdut.xc6.d0b) cross=1 td=3.4n
meas tran flip1_5 when v(xdut.xc5.d1)=v(xdut.xc5.d1b) cross=1 td=3.4n
meas tran flip0_5 when v(xdut.xc5.d0)=v(xdut.xc5.d0b) cross=1 td=3.4n
meas tran flip1_4 when v(xdut.xc4.d1)=v(xdut.xc4.d1b) cross=1 td=3.4n
meas tran flip0_4 when v(xdut.xc4.d0)=v(xdut.xc4.d0b) cross=1 td=3.4n
meas tran flip1_3 when v(xdut.xc3.d1)=v(xdut.xc3.d1b) cross=1 td=3.4n
meas tran flip0_3 when v(xdut.xc3.d0)=v(xdut.xc3.d0b) cross=1 td=3.4n
meas tran flip1_2 when v(xdut.xc2.d1)=v(xdut.xc2.d1b) cross=1 td=3.4n
meas tran flip0_2 when v(xdut.xc2.d0)=v(xdut.xc2.d0b) cross=1 td=3.4n
meas tran flip1_1 when v(xdut.xc1.d1)=v(xdut.xc1.d1b) cross=1 td=3.4n
meas tran flip0_1 when v(xdut.xc1.d0)=v(xdut.xc1.d0b) cross=1 td=3.4n
meas tran flip1_0 when v(xdut.xc0.d1)=v(xdut.xc0.d1b) cross=1 td=3.4n
meas tran flip0_0 when v(xdut.xc0.d0)=v(xdut.xc0.d0b) cross=1 td=3.4n
let last_flip = (last_flip + flip1_11 + abs(last_flip - flip1_11))/2
let last_flip = (last_flip + flip0_11 + abs(last_flip - flip0_11))/2
let last_flip = (last_flip + flip1_10 + abs(last_flip - flip1_10))/2
let last_flip = (last_flip + flip0_10 + abs(last_flip - flip0_10))/2
let last_flip = (last_flip + flip1_9 + abs(last_flip - flip1_9))/2
let last_flip = (last_flip + flip0_9 + abs(last_flip - flip0_9))/2
let last_flip = (last_flip + flip1_8 + abs(last_flip - flip1_8))/2
let last_flip = (last_flip + flip0_8 + abs(last_flip - flip0_8))/2
let last_flip = (last_flip + flip1_7 + abs(last_flip - flip1_7))/2
let last_flip = (last_flip + flip0_7 + abs(last_flip - flip0_7))/2
let last_flip = (last_flip + flip1_6 + abs(last_flip - flip1_6))/2
let last_flip = (last_flip + flip0_6 + abs(last_flip - flip0_6))/2
let last_flip = (last_flip + flip1_5 + abs(last_flip - flip1_5))/2
let last_flip = (last_flip + flip0_5 + abs(last_flip - flip0_5))/2
let last_flip = (last_flip + flip1_4 + abs(last_flip - flip1_4))/2
let last_flip = (last_flip + flip0_4 + abs(last_flip - flip0_4))/2
let last_flip = (last_flip + flip1_3 + abs(last_flip - flip1_3))/2
let last_flip = (last_flip + flip0_3 + abs(last_flip - flip0_3))/2
let last_flip = (last_flip + flip1_2 + abs(last_flip - flip1_2))/2
let last_flip = (last_flip + flip0_2 + abs(last_flip - flip0_2))/2
let last_flip = (last_flip + flip1_1 + abs(last_flip - flip1_1))/2
let last_flip = (last_flip + flip0_1 + abs(last_flip - flip0_1))/2
let last_flip = (last_flip + flip1_0 + abs(last_flip - flip1_0))/2
let last_flip = (last_flip + flip0_0 + abs(last_flip - flip0_0))/2

let flip_time_ns = (last_flip - wl_up)*1e9
let write_slack_ns = (wl_down - last_flip)*1e9
let wl_pulse_ns = (wl_down - wl_up)*1e9
echo "bits_wrong = $&wrong"
echo "flip_time_ns = $&flip_time_ns"
echo "write_slack_ns = $&write_slack_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
.endc
.end
