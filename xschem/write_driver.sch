v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverters} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one gate on the shared we line} -60 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -200 0 0 {name=l1 sig_type=std_logic lab=we}
C {lab_pin.sym} -80 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -170 0 1 {name=l4 sig_type=std_logic lab=we_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1} -60 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=we}
C {lab_pin.sym} -80 -70 0 1 {name=l6 sig_type=std_logic lab=we_b}
C {lab_pin.sym} -80 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, the pin also feeds one nor input} 240 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -200 0 0 {name=l9 sig_type=std_logic lab=wd1}
C {lab_pin.sym} 220 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=l12 sig_type=std_logic lab=wd1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1} 240 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -40 0 0 {name=l13 sig_type=std_logic lab=wd1}
C {lab_pin.sym} 220 -70 0 1 {name=l14 sig_type=std_logic lab=wd1_b}
C {lab_pin.sym} 220 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -10 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small, the pin also feeds one nor input} 540 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -200 0 0 {name=l17 sig_type=std_logic lab=wd0}
C {lab_pin.sym} 520 -230 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l20 sig_type=std_logic lab=wd0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1} 540 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -40 0 0 {name=l21 sig_type=std_logic lab=wd0}
C {lab_pin.sym} 520 -70 0 1 {name=l22 sig_type=std_logic lab=wd0_b}
C {lab_pin.sym} 520 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -10 0 1 {name=l24 sig_type=std_logic lab=vss}
T {bl1 = ~(we & ~wd1)} -200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pull-up, 2.7x the pull-down} -60 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 200 0 0 {name=l25 sig_type=std_logic lab=we_b}
C {lab_pin.sym} -80 170 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 230 0 1 {name=l28 sig_type=std_logic lab=bl1_down_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 320 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} -60 260 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 320 0 0 {name=l29 sig_type=std_logic lab=wd1}
C {lab_pin.sym} -80 290 0 1 {name=l30 sig_type=std_logic lab=bl1_down_mid}
C {lab_pin.sym} -80 320 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 350 0 1 {name=l32 sig_type=std_logic lab=bl1_down}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 480 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 3 into the bitline stage} -60 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 480 0 0 {name=l33 sig_type=std_logic lab=we_b}
C {lab_pin.sym} -80 450 0 1 {name=l34 sig_type=std_logic lab=bl1_down}
C {lab_pin.sym} -80 480 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 510 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel pair} 140 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 480 0 0 {name=l37 sig_type=std_logic lab=wd1}
C {lab_pin.sym} 120 450 0 1 {name=l38 sig_type=std_logic lab=bl1_down}
C {lab_pin.sym} 120 480 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 510 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 700 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores the bitline after the hold cycle, not timing-critical} -60 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 700 0 0 {name=l41 sig_type=std_logic lab=bl1_down}
C {lab_pin.sym} -80 670 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 700 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 730 0 1 {name=l44 sig_type=std_logic lab=bl1}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 860 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sinks a flipping cell's access current with the bitline near 0 at sf_cold} -60 900 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 860 0 0 {name=l45 sig_type=std_logic lab=bl1_down}
C {lab_pin.sym} -80 830 0 1 {name=l46 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -80 860 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 890 0 1 {name=l48 sig_type=std_logic lab=vss}
T {bl1b = ~(we & wd1)} 300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the bl1 gate} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 200 0 0 {name=l49 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 420 170 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l52 sig_type=std_logic lab=bl1b_down_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 320 0 0 {name=l53 sig_type=std_logic lab=wd1_b}
C {lab_pin.sym} 420 290 0 1 {name=l54 sig_type=std_logic lab=bl1b_down_mid}
C {lab_pin.sym} 420 320 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 350 0 1 {name=l56 sig_type=std_logic lab=bl1b_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the bl1 gate} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 480 0 0 {name=l57 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 420 450 0 1 {name=l58 sig_type=std_logic lab=bl1b_down}
C {lab_pin.sym} 420 480 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 510 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel pair} 640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 480 0 0 {name=l61 sig_type=std_logic lab=wd1_b}
C {lab_pin.sym} 620 450 0 1 {name=l62 sig_type=std_logic lab=bl1b_down}
C {lab_pin.sym} 620 480 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 510 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bl1} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 700 0 0 {name=l65 sig_type=std_logic lab=bl1b_down}
C {lab_pin.sym} 420 670 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 700 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 730 0 1 {name=l68 sig_type=std_logic lab=bl1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=M18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bl1} 440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 860 0 0 {name=l69 sig_type=std_logic lab=bl1b_down}
C {lab_pin.sym} 420 830 0 1 {name=l70 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} 420 860 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 890 0 1 {name=l72 sig_type=std_logic lab=vss}
T {bl0 = ~(we & ~wd0)} 800 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the bl1 gate} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 200 0 0 {name=l73 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 920 170 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l76 sig_type=std_logic lab=bl0_down_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 940 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 320 0 0 {name=l77 sig_type=std_logic lab=wd0}
C {lab_pin.sym} 920 290 0 1 {name=l78 sig_type=std_logic lab=bl0_down_mid}
C {lab_pin.sym} 920 320 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 350 0 1 {name=l80 sig_type=std_logic lab=bl0_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the bl1 gate} 940 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 480 0 0 {name=l81 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 920 450 0 1 {name=l82 sig_type=std_logic lab=bl0_down}
C {lab_pin.sym} 920 480 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 510 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel pair} 1140 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 480 0 0 {name=l85 sig_type=std_logic lab=wd0}
C {lab_pin.sym} 1120 450 0 1 {name=l86 sig_type=std_logic lab=bl0_down}
C {lab_pin.sym} 1120 480 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 510 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=M23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bl1} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 700 0 0 {name=l89 sig_type=std_logic lab=bl0_down}
C {lab_pin.sym} 920 670 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l92 sig_type=std_logic lab=bl0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bl1} 940 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 860 0 0 {name=l93 sig_type=std_logic lab=bl0_down}
C {lab_pin.sym} 920 830 0 1 {name=l94 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 920 860 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 890 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bl0b = ~(we & wd0)} 1300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the bl1 gate} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 200 0 0 {name=l97 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 1420 170 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l100 sig_type=std_logic lab=bl0b_down_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair} 1440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 320 0 0 {name=l101 sig_type=std_logic lab=wd0_b}
C {lab_pin.sym} 1420 290 0 1 {name=l102 sig_type=std_logic lab=bl0b_down_mid}
C {lab_pin.sym} 1420 320 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 350 0 1 {name=l104 sig_type=std_logic lab=bl0b_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 480 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as the bl1 gate} 1440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 480 0 0 {name=l105 sig_type=std_logic lab=we_b}
C {lab_pin.sym} 1420 450 0 1 {name=l106 sig_type=std_logic lab=bl0b_down}
C {lab_pin.sym} 1420 480 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 510 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel pair} 1640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 480 0 0 {name=l109 sig_type=std_logic lab=wd0_b}
C {lab_pin.sym} 1620 450 0 1 {name=l110 sig_type=std_logic lab=bl0b_down}
C {lab_pin.sym} 1620 480 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 510 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as bl1} 1440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 700 0 0 {name=l113 sig_type=std_logic lab=bl0b_down}
C {lab_pin.sym} 1420 670 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 700 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 730 0 1 {name=l116 sig_type=std_logic lab=bl0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=M30 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as bl1} 1440 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 860 0 0 {name=l117 sig_type=std_logic lab=bl0b_down}
C {lab_pin.sym} 1420 830 0 1 {name=l118 sig_type=std_logic lab=bl0b}
C {lab_pin.sym} 1420 860 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 890 0 1 {name=l120 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=we}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=wd1}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=wd0}
C {opin.sym} -600 -80 0 0 {name=p4 lab=bl1}
C {opin.sym} -600 -40 0 0 {name=p5 lab=bl1b}
C {opin.sym} -600 0 0 0 {name=p6 lab=bl0}
C {opin.sym} -600 40 0 0 {name=p7 lab=bl0b}
C {iopin.sym} -600 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p9 lab=vss}
