v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pre-search precharge} -320 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges about 9 fF of mlp well inside 1.0 ns at ss_cold} -160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=pch_pre_b}
C {lab_pin.sym} -180 -30 0 1 {name=l3 sig_type=std_logic lab=mlp}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {main precharge gating} 480 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, lp is static during a search} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l6 sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 620 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, keeps the pre-search sense output light} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l10 sig_type=std_logic lab=mlp_miss}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 1220 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 580 60 0 0 {name=l14 sig_type=std_logic lab=lp}
C {lab_pin.sym} 620 90 0 1 {name=l15 sig_type=std_logic lab=lp_stack}
C {lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 1240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l17 sig_type=std_logic lab=lp_stack}
C {lab_pin.sym} 1180 60 0 0 {name=l18 sig_type=std_logic lab=mlp_miss}
C {lab_pin.sym} 1220 90 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the main precharge off one gate after pch_main falls, ahead of the searchlines} 1840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -60 0 0 {name=l22 sig_type=std_logic lab=pch_main}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 sig_type=std_logic lab=pch_main_b}
C {lab_pin.sym} 1820 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the main precharge off after a pre-search miss} 2440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -60 0 0 {name=l26 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 sig_type=std_logic lab=pch_main_b}
C {lab_pin.sym} 2420 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 1840 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l29 sig_type=std_logic lab=pch_main_b}
C {lab_pin.sym} 1780 60 0 0 {name=l30 sig_type=std_logic lab=pch_main}
C {lab_pin.sym} 1820 90 0 1 {name=l31 sig_type=std_logic lab=main_stack}
C {lab_pin.sym} 1820 60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 60 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair} 2440 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 30 0 1 {name=l33 sig_type=std_logic lab=main_stack}
C {lab_pin.sym} 2380 60 0 0 {name=l34 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 2420 90 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 60 0 1 {name=l36 sig_type=std_logic lab=vss}
T {main precharge} -320 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 340 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charges about 20 fF of mlm inside 1.0 ns at ss_cold, pin included} -160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 340 0 0 {name=l38 sig_type=std_logic lab=pch_main_b}
C {lab_pin.sym} -180 370 0 1 {name=l39 sig_type=std_logic lab=mlm}
C {lab_pin.sym} -180 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=pch_pre_b}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=pch_main}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=lp}
C {ipin.sym} -800 -80 0 0 {name=p4 lab=mlp_miss}
C {iopin.sym} -800 -40 0 1 {name=p5 lab=mlp}
C {iopin.sym} -800 0 0 1 {name=p6 lab=mlm}
C {iopin.sym} -800 40 0 1 {name=p7 lab=vdd}
C {iopin.sym} -800 80 0 1 {name=p8 lab=vss}
