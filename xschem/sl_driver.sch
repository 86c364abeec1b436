v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {key inverter} -320 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {key inverter, light, since keyb settles during predischarge} -160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=key}
C {lab_pin.sym} -180 -30 0 1 {name=l3 sig_type=std_logic lab=keyb}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -160 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 30 0 1 {name=l5 sig_type=std_logic lab=keyb}
C {lab_pin.sym} -220 60 0 0 {name=l6 sig_type=std_logic lab=key}
C {lab_pin.sym} -180 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sl gate} 480 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up, restores slx during predischarge} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l10 sig_type=std_logic lab=key}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=slx}
C {lab_pin.sym} 620 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -60 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=slx}
C {lab_pin.sym} 1220 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, wide so that slx falls fast and sl rises early} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=slx}
C {lab_pin.sym} 580 60 0 0 {name=l18 sig_type=std_logic lab=key}
C {lab_pin.sym} 620 90 0 1 {name=l19 sig_type=std_logic lab=sl_stack}
C {lab_pin.sym} 620 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, en switches last, so it sits at the rail} 1240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=sl_stack}
C {lab_pin.sym} 1180 60 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about 110 ps rise at tt into 16 search gates and 10 fF of wire} 1840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -60 0 0 {name=l26 sig_type=std_logic lab=slx}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1820 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predischarge has half a phase, so a lighter pull-down} 1840 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 30 0 1 {name=l29 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1780 60 0 0 {name=l30 sig_type=std_logic lab=slx}
C {lab_pin.sym} 1820 90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l32 sig_type=std_logic lab=vss}
T {slb gate} 480 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 640 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 310 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l34 sig_type=std_logic lab=keyb}
C {lab_pin.sym} 620 370 0 1 {name=l35 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 620 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 340 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-up} 1240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 310 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 1220 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, wide so that slx falls fast and sl rises early} 640 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 430 0 1 {name=l41 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 580 460 0 0 {name=l42 sig_type=std_logic lab=keyb}
C {lab_pin.sym} 620 490 0 1 {name=l43 sig_type=std_logic lab=slb_stack}
C {lab_pin.sym} 620 460 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, en switches last, so it sits at the rail} 1240 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 430 0 1 {name=l45 sig_type=std_logic lab=slb_stack}
C {lab_pin.sym} 1180 460 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 490 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 460 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the sl pull-up} 1840 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 310 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 0 {name=l50 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 1820 370 0 1 {name=l51 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1820 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=M14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the sl pull-down} 1840 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 430 0 1 {name=l53 sig_type=std_logic lab=slb}
C {lab_pin.sym} 1780 460 0 0 {name=l54 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 1820 490 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 460 0 1 {name=l56 sig_type=std_logic lab=vss}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=key}
C {ipin.sym} -800 -160 0 0 {name=p2 lab=en}
C {opin.sym} -800 -120 0 0 {name=p3 lab=sl}
C {opin.sym} -800 -80 0 0 {name=p4 lab=slb}
C {iopin.sym} -800 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -800 0 0 1 {name=p6 lab=vss}
