v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, long L so that a bitline at 0 wins at sf_cold} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access, well above the long-L pull-up, so a low bitline flips the latch at sf_cold (no read port, so no read disturb)} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 1 {name=l17 sig_type=std_logic lab=bl1}
C {lab_pin.sym} -20 240 0 0 {name=l18 sig_type=std_logic lab=wl}
C {lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access} 440 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 210 0 1 {name=l21 sig_type=std_logic lab=bl1b}
C {lab_pin.sym} 380 240 0 0 {name=l22 sig_type=std_logic lab=wl}
C {lab_pin.sym} 420 270 0 1 {name=l23 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 420 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M7 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up} 840 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 210 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l26 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down} 1240 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 210 0 1 {name=l29 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1180 240 0 0 {name=l30 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 1220 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M9 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 450 0 1 {name=l37 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 380 480 0 0 {name=l38 sig_type=std_logic lab=d0}
C {lab_pin.sym} 420 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=bl0}
C {lab_pin.sym} 780 480 0 0 {name=l42 sig_type=std_logic lab=wl}
C {lab_pin.sym} 820 510 0 1 {name=l43 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {access} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 450 0 1 {name=l45 sig_type=std_logic lab=bl0b}
C {lab_pin.sym} 1180 480 0 0 {name=l46 sig_type=std_logic lab=wl}
C {lab_pin.sym} 1220 510 0 1 {name=l47 sig_type=std_logic lab=d0b}
C {lab_pin.sym} 1220 480 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data device on the matchline, so a match shares no charge with x1} 40 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l49 sig_type=std_logic lab=ml}
C {lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 750 0 1 {name=l51 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {search device; small to keep searchline load low} 440 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 690 0 1 {name=l53 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 720 0 0 {name=l54 sig_type=std_logic lab=slb}
C {lab_pin.sym} 420 750 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 720 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {data device on the matchline} 840 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 690 0 1 {name=l57 sig_type=std_logic lab=ml}
C {lab_pin.sym} 780 720 0 0 {name=l58 sig_type=std_logic lab=d0}
C {lab_pin.sym} 820 750 0 1 {name=l59 sig_type=std_logic lab=x0}
C {lab_pin.sym} 820 720 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {search device} 1240 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 690 0 1 {name=l61 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1180 720 0 0 {name=l62 sig_type=std_logic lab=sl}
C {lab_pin.sym} 1220 750 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l64 sig_type=std_logic lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=wl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=bl1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=bl1b}
C {iopin.sym} -400 120 0 0 {name=p4 lab=bl0}
C {iopin.sym} -400 160 0 0 {name=p5 lab=bl0b}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sl}
C {ipin.sym} -400 240 0 0 {name=p7 lab=slb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ml}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {value latch d1} -400 -120 0 0 0.3 0.3 {}
T {care latch d0} -400 -90 0 0 0.3 0.3 {}
T {compare stack} -400 -60 0 0 0.3 0.3 {}
