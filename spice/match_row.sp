.subckt match_row
+ wl bl1_11 bl1_10 bl1_9 bl1_8 bl1_7 bl1_6 bl1_5 bl1_4 bl1_3 bl1_2 bl1_1
+ bl1_0 bl1b_11 bl1b_10 bl1b_9 bl1b_8 bl1b_7 bl1b_6 bl1b_5 bl1b_4 bl1b_3 bl1b_2 bl1b_1
+ bl1b_0 bl0_11 bl0_10 bl0_9 bl0_8 bl0_7 bl0_6 bl0_5 bl0_4 bl0_3 bl0_2 bl0_1
+ bl0_0 bl0b_11 bl0b_10 bl0b_9 bl0b_8 bl0b_7 bl0b_6 bl0b_5 bl0b_4 bl0b_3 bl0b_2 bl0b_1
+ bl0b_0 sl_11 sl_10 sl_9 sl_8 sl_7 sl_6 sl_5 sl_4 sl_3 sl_2 sl_1
+ sl_0 slb_11 slb_10 slb_9 slb_8 slb_7 slb_6 slb_5 slb_4 slb_3 slb_2 slb_1
+ slb_0 pch_pre_b pch_main lp match vdd vss

* pre-search segment
xc11 wl bl1_11 bl1b_11 bl0_11 bl0b_11 sl_11 slb_11 mlp vdd vss tcam_cell
xc10 wl bl1_10 bl1b_10 bl0_10 bl0b_10 sl_10 slb_10 mlp vdd vss tcam_cell
xc9 wl bl1_9 bl1b_9 bl0_9 bl0b_9 sl_9 slb_9 mlp vdd vss tcam_cell

* main segment
xc8 wl bl1_8 bl1b_8 bl0_8 bl0b_8 sl_8 slb_8 mlm vdd vss tcam_cell
xc7 wl bl1_7 bl1b_7 bl0_7 bl0b_7 sl_7 slb_7 mlm vdd vss tcam_cell
xc6 wl bl1_6 bl1b_6 bl0_6 bl0b_6 sl_6 slb_6 mlm vdd vss tcam_cell
xc5 wl bl1_5 bl1b_5 bl0_5 bl0b_5 sl_5 slb_5 mlm vdd vss tcam_cell
xc4 wl bl1_4 bl1b_4 bl0_4 bl0b_4 sl_4 slb_4 mlm vdd vss tcam_cell
xc3 wl bl1_3 bl1b_3 bl0_3 bl0b_3 sl_3 slb_3 mlm vdd vss tcam_cell
xc2 wl bl1_2 bl1b_2 bl0_2 bl0b_2 sl_2 slb_2 mlm vdd vss tcam_cell
xc1 wl bl1_1 bl1b_1 bl0_1 bl0b_1 sl_1 slb_1 mlm vdd vss tcam_cell
xc0 wl bl1_0 bl1b_0 bl0_0 bl0b_0 sl_0 slb_0 mlm vdd vss tcam_cell

* precharge and senses
xpch pch_pre_b pch_main lp mlp_miss mlp mlm vdd vss ml_precharge
xsp mlp mlp_miss vdd vss ml_sense
xsm mlm mlm_miss vdd vss ml_sense

* match gate
xmp1 match_stack mlp_miss vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ match rises in precharge, long before capture, so the pull-up is light
xmp2 match mlm_miss match_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ mlm_miss settles last, so it sits next to the output
xmn1 match mlp_miss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ one miss pulls match low
xmn2 match mlm_miss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ one miss pulls match low

* no wire loads here: the benches simulate the extraction of the drawn row, layout/match_row.py
.ends
