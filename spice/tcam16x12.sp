.subckt tcam16x12 wl_in_15 wl_in_14 wl_in_13 wl_in_12 wl_in_11 wl_in_10 wl_in_9 wl_in_8 wl_in_7
+ wl_in_6 wl_in_5 wl_in_4 wl_in_3 wl_in_2 wl_in_1 wl_in_0 we wd1_11 wd1_10 wd1_9 wd1_8 wd1_7 wd1_6
+ wd1_5 wd1_4 wd1_3 wd1_2 wd1_1 wd1_0 wd0_11 wd0_10 wd0_9 wd0_8 wd0_7 wd0_6 wd0_5 wd0_4 wd0_3 wd0_2
+ wd0_1 wd0_0 key_11 key_10 key_9 key_8 key_7 key_6 key_5 key_4 key_3 key_2 key_1 key_0 sl_en_pre
+ sl_en_main pch_pre_b pch_main lp match_15 match_14 match_13 match_12 match_11 match_10 match_9
+ match_8 match_7 match_6 match_5 match_4 match_3 match_2 match_1 match_0 vdd vss

* global control lines
xctrl_pch_pre_b pch_pre_b sl_en_pre pch_pre_b_line vdd vss pch_pre_driver
xctrl_pch_main pch_main sl_en_main pch_main_line vdd vss pch_main_driver
xctrl_lp lp lp_line vdd vss lp_driver
xctrl_sl_en_pre sl_en_pre sl_en_pre_line vdd vss sl_en_pre_driver
xctrl_sl_en_main sl_en_main sl_en_main_line vdd vss sl_en_main_driver
xctrl_we we we_line vdd vss ctrl_driver $ 12 write drivers would load one kit buffer with 12 gates

* wordline drivers
xwl15 wl_in_15 wl_15 vdd vss wl_driver
xwl14 wl_in_14 wl_14 vdd vss wl_driver
xwl13 wl_in_13 wl_13 vdd vss wl_driver
xwl12 wl_in_12 wl_12 vdd vss wl_driver
xwl11 wl_in_11 wl_11 vdd vss wl_driver
xwl10 wl_in_10 wl_10 vdd vss wl_driver
xwl9 wl_in_9 wl_9 vdd vss wl_driver
xwl8 wl_in_8 wl_8 vdd vss wl_driver
xwl7 wl_in_7 wl_7 vdd vss wl_driver
xwl6 wl_in_6 wl_6 vdd vss wl_driver
xwl5 wl_in_5 wl_5 vdd vss wl_driver
xwl4 wl_in_4 wl_4 vdd vss wl_driver
xwl3 wl_in_3 wl_3 vdd vss wl_driver
xwl2 wl_in_2 wl_2 vdd vss wl_driver
xwl1 wl_in_1 wl_1 vdd vss wl_driver
xwl0 wl_in_0 wl_0 vdd vss wl_driver

* searchline drivers
xsl11 key_11 sl_en_pre_line sl_11 slb_11 vdd vss sl_driver
xsl10 key_10 sl_en_pre_line sl_10 slb_10 vdd vss sl_driver
xsl9 key_9 sl_en_pre_line sl_9 slb_9 vdd vss sl_driver
xsl8 key_8 sl_en_main_line sl_8 slb_8 vdd vss sl_driver
xsl7 key_7 sl_en_main_line sl_7 slb_7 vdd vss sl_driver
xsl6 key_6 sl_en_main_line sl_6 slb_6 vdd vss sl_driver
xsl5 key_5 sl_en_main_line sl_5 slb_5 vdd vss sl_driver
xsl4 key_4 sl_en_main_line sl_4 slb_4 vdd vss sl_driver
xsl3 key_3 sl_en_main_line sl_3 slb_3 vdd vss sl_driver
xsl2 key_2 sl_en_main_line sl_2 slb_2 vdd vss sl_driver
xsl1 key_1 sl_en_main_line sl_1 slb_1 vdd vss sl_driver
xsl0 key_0 sl_en_main_line sl_0 slb_0 vdd vss sl_driver

* write drivers
xwd11 we_line wd1_11 wd0_11 bl1_11 bl1b_11 bl0_11 bl0b_11 vdd vss write_driver
xwd10 we_line wd1_10 wd0_10 bl1_10 bl1b_10 bl0_10 bl0b_10 vdd vss write_driver
xwd9 we_line wd1_9 wd0_9 bl1_9 bl1b_9 bl0_9 bl0b_9 vdd vss write_driver
xwd8 we_line wd1_8 wd0_8 bl1_8 bl1b_8 bl0_8 bl0b_8 vdd vss write_driver
xwd7 we_line wd1_7 wd0_7 bl1_7 bl1b_7 bl0_7 bl0b_7 vdd vss write_driver
xwd6 we_line wd1_6 wd0_6 bl1_6 bl1b_6 bl0_6 bl0b_6 vdd vss write_driver
xwd5 we_line wd1_5 wd0_5 bl1_5 bl1b_5 bl0_5 bl0b_5 vdd vss write_driver
xwd4 we_line wd1_4 wd0_4 bl1_4 bl1b_4 bl0_4 bl0b_4 vdd vss write_driver
xwd3 we_line wd1_3 wd0_3 bl1_3 bl1b_3 bl0_3 bl0b_3 vdd vss write_driver
xwd2 we_line wd1_2 wd0_2 bl1_2 bl1b_2 bl0_2 bl0b_2 vdd vss write_driver
xwd1 we_line wd1_1 wd0_1 bl1_1 bl1b_1 bl0_1 bl0b_1 vdd vss write_driver
xwd0 we_line wd1_0 wd0_0 bl1_0 bl1b_0 bl0_0 bl0b_0 vdd vss write_driver

* rows
xr15 wl_15 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_15 vdd vss match_row
xr14 wl_14 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_14 vdd vss match_row
xr13 wl_13 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_13 vdd vss match_row
xr12 wl_12 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_12 vdd vss match_row
xr11 wl_11 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_11 vdd vss match_row
xr10 wl_10 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_10 vdd vss match_row
xr9 wl_9 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_9 vdd vss match_row
xr8 wl_8 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_8 vdd vss match_row
xr7 wl_7 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_7 vdd vss match_row
xr6 wl_6 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_6 vdd vss match_row
xr5 wl_5 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_5 vdd vss match_row
xr4 wl_4 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_4 vdd vss match_row
xr3 wl_3 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_3 vdd vss match_row
xr2 wl_2 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_2 vdd vss match_row
xr1 wl_1 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_1 vdd vss match_row
xr0 wl_0 bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1 bl1_0 bl1b_11 bl1b_10
+ bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1 bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8
+ bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1 bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5
+ bl0b_4 bl0b_3 bl0b_2 bl0b_1 bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1 sl_0
+ slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1 slb_0 pch_pre_b_line
+ pch_main_line lp_line match_0 vdd vss match_row
.ends
