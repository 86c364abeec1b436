v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 60 -380 80 -380 {}
N 60 -380 60 -300 {}
N 60 -300 60 -220 {}
N 60 -220 80 -220 {}
N 120 -350 120 -300 {}
N 120 -300 120 -250 {}
N 120 -460 120 -410 {}
N 120 -190 120 -140 {}
N 360 -380 380 -380 {}
N 360 -380 360 -220 {}
N 360 -220 380 -220 {}
N 420 -350 420 -300 {}
N 420 -300 420 -250 {}
N 420 -460 420 -410 {}
N 420 -190 420 -140 {}
N 660 -380 680 -380 {}
N 660 -380 660 -220 {}
N 660 -220 680 -220 {}
N 720 -350 720 -300 {}
N 720 -300 720 -250 {}
N 720 -460 720 -410 {}
N 720 -190 720 -140 {}
N -300 -300 60 -300 {}
N -300 -500 360 -500 {}
N 360 -500 360 -380 {}
N -300 -540 660 -540 {}
N 660 -540 660 -380 {}
N -300 -460 120 -460 {}
N 120 -460 420 -460 {}
N 420 -460 720 -460 {}
N 120 -140 420 -140 {}
N 420 -140 720 -140 {}
N 420 -300 480 -300 {}
N 720 -300 780 -300 {}
N 120 -300 160 -300 {}
N 160 -300 200 -300 {}
N 320 90 320 105 {}
N 320 105 320 120 {}
N 320 180 320 210 {}
N 320 210 320 240 {}
N 320 210 480 210 {}
N 480 210 480 240 {}
N 480 210 560 210 {}
N 560 210 640 210 {}
N 640 120 680 120 {}
N 640 120 640 210 {}
N 640 210 640 270 {}
N 640 270 680 270 {}
N 720 150 720 195 {}
N 720 195 720 240 {}
N 720 195 1000 195 {}
N 150 150 240 150 {}
N 240 150 280 150 {}
N 240 150 240 270 {}
N 240 270 280 270 {}
N 200 60 280 60 {}
N 200 320 400 320 {}
N 400 270 400 320 {}
N 400 270 440 270 {}
N 240 0 320 0 {}
N 320 0 720 0 {}
N 320 0 320 30 {}
N 720 0 720 90 {}
N 240 340 320 340 {}
N 320 340 480 340 {}
N 480 340 720 340 {}
N 320 300 320 340 {}
N 480 300 480 340 {}
N 720 300 720 340 {}
N 320 510 320 525 {}
N 320 525 320 540 {}
N 320 600 320 630 {}
N 320 630 320 660 {}
N 320 630 480 630 {}
N 480 630 480 660 {}
N 480 630 560 630 {}
N 560 630 640 630 {}
N 640 540 680 540 {}
N 640 540 640 630 {}
N 640 630 640 690 {}
N 640 690 680 690 {}
N 720 570 720 615 {}
N 720 615 720 660 {}
N 720 615 1000 615 {}
N 150 570 240 570 {}
N 240 570 280 570 {}
N 240 570 240 690 {}
N 240 690 280 690 {}
N 200 480 280 480 {}
N 200 740 400 740 {}
N 400 690 400 740 {}
N 400 690 440 690 {}
N 240 420 320 420 {}
N 320 420 720 420 {}
N 320 420 320 450 {}
N 720 420 720 510 {}
N 240 760 320 760 {}
N 320 760 480 760 {}
N 480 760 720 760 {}
N 320 720 320 760 {}
N 480 720 480 760 {}
N 720 720 720 760 {}
N 320 930 320 945 {}
N 320 945 320 960 {}
N 320 1020 320 1050 {}
N 320 1050 320 1080 {}
N 320 1050 480 1050 {}
N 480 1050 480 1080 {}
N 480 1050 560 1050 {}
N 560 1050 640 1050 {}
N 640 960 680 960 {}
N 640 960 640 1050 {}
N 640 1050 640 1110 {}
N 640 1110 680 1110 {}
N 720 990 720 1035 {}
N 720 1035 720 1080 {}
N 720 1035 1000 1035 {}
N 150 990 240 990 {}
N 240 990 280 990 {}
N 240 990 240 1110 {}
N 240 1110 280 1110 {}
N 200 900 280 900 {}
N 200 1160 400 1160 {}
N 400 1110 400 1160 {}
N 400 1110 440 1110 {}
N 240 840 320 840 {}
N 320 840 720 840 {}
N 320 840 320 870 {}
N 720 840 720 930 {}
N 240 1180 320 1180 {}
N 320 1180 480 1180 {}
N 480 1180 720 1180 {}
N 320 1140 320 1180 {}
N 480 1140 480 1180 {}
N 720 1140 720 1180 {}
N 320 1350 320 1365 {}
N 320 1365 320 1380 {}
N 320 1440 320 1470 {}
N 320 1470 320 1500 {}
N 320 1470 480 1470 {}
N 480 1470 480 1500 {}
N 480 1470 560 1470 {}
N 560 1470 640 1470 {}
N 640 1380 680 1380 {}
N 640 1380 640 1470 {}
N 640 1470 640 1530 {}
N 640 1530 680 1530 {}
N 720 1410 720 1455 {}
N 720 1455 720 1500 {}
N 720 1455 1000 1455 {}
N 150 1410 240 1410 {}
N 240 1410 280 1410 {}
N 240 1410 240 1530 {}
N 240 1530 280 1530 {}
N 200 1320 280 1320 {}
N 200 1580 400 1580 {}
N 400 1530 400 1580 {}
N 400 1530 440 1530 {}
N 240 1260 320 1260 {}
N 320 1260 720 1260 {}
N 320 1260 320 1290 {}
N 720 1260 720 1350 {}
N 320 1560 320 1600 {}
N 480 1560 480 1600 {}
N 720 1560 720 1600 {}
N 200 -300 200 60 {}
N 200 60 200 320 {}
N 200 320 200 480 {}
N 200 480 200 740 {}
N 200 740 200 900 {}
N 200 900 200 1160 {}
N 200 1160 200 1320 {}
N 200 1320 200 1580 {}
N -300 1600 320 1600 {}
N 320 1600 480 1600 {}
N 480 1600 720 1600 {}
T {input inverters} 0 -620 0 0 0.3 0.3 {}
T {one gate on the
shared we line} 140 -450 0 0 0.2 0.2 {}
T {2:1} 170 -230 0 0 0.2 0.2 {}
T {small, the pin also
feeds one nor input} 440 -450 0 0 0.2 0.2 {}
T {2:1} 470 -230 0 0 0.2 0.2 {}
T {small, the pin also
feeds one nor input} 740 -450 0 0 0.2 0.2 {}
T {2:1} 770 -230 0 0 0.2 0.2 {}
T {bl1 = ~(we & ~wd1)} 300 -60 0 0 0.3 0.3 {}
T {series pull-up,
2.7x the pull-down} 370 40 0 0 0.2 0.2 {}
T {series pair} 370 140 0 0 0.2 0.2 {}
T {parallel pair} 130 300 0 0 0.2 0.2 {}
T {fanout 3 into
the bitline stage} 530 260 0 0 0.2 0.2 {}
T {restores the bitline after
the hold cycle, not
timing-critical} 770 90 0 0 0.2 0.2 {}
T {sinks a flipping cell's
access current with the
bitline near 0 at sf_cold} 770 250 0 0 0.2 0.2 {}
T {bl1b = ~(we & wd1)} 300 360 0 0 0.3 0.3 {}
T {as the bl1 gate} 370 460 0 0 0.2 0.2 {}
T {series pair} 370 560 0 0 0.2 0.2 {}
T {as the bl1 gate} 130 720 0 0 0.2 0.2 {}
T {as the bl1 gate} 530 680 0 0 0.2 0.2 {}
T {as bl1} 770 510 0 0 0.2 0.2 {}
T {as bl1} 770 670 0 0 0.2 0.2 {}
T {bl0 = ~(we & ~wd0)} 300 780 0 0 0.3 0.3 {}
T {as the bl1 gate} 370 880 0 0 0.2 0.2 {}
T {series pair} 370 980 0 0 0.2 0.2 {}
T {as the bl1 gate} 130 1140 0 0 0.2 0.2 {}
T {as the bl1 gate} 530 1100 0 0 0.2 0.2 {}
T {as bl1} 770 930 0 0 0.2 0.2 {}
T {as bl1} 770 1090 0 0 0.2 0.2 {}
T {bl0b = ~(we & wd0)} 300 1200 0 0 0.3 0.3 {}
T {as the bl1 gate} 370 1300 0 0 0.2 0.2 {}
T {series pair} 370 1400 0 0 0.2 0.2 {}
T {as the bl1 gate} 130 1560 0 0 0.2 0.2 {}
T {as the bl1 gate} 530 1520 0 0 0.2 0.2 {}
T {as bl1} 770 1350 0 0 0.2 0.2 {}
T {as bl1} 770 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -220 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -220 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -380 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -220 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -300 0 1 {name=l8 sig_type=std_logic lab=wd1_b}
C {lab_pin.sym} 780 -300 0 1 {name=l9 sig_type=std_logic lab=wd0_b}
C {lab_wire.sym} 160 -300 0 0 {name=l10 sig_type=std_logic lab=we_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 270 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 270 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 270 0 0 {name=M12 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 105 0 1 {name=l17 sig_type=std_logic lab=bl1_down_mid}
C {lab_wire.sym} 560 210 0 0 {name=l18 sig_type=std_logic lab=bl1_down}
C {lab_pin.sym} 150 150 0 0 {name=l19 sig_type=std_logic lab=wd1}
C {lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 340 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 570 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 690 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 690 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=M17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 540 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 690 0 0 {name=M18 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 525 0 1 {name=l28 sig_type=std_logic lab=bl1b_down_mid}
C {lab_wire.sym} 560 630 0 0 {name=l29 sig_type=std_logic lab=bl1b_down}
C {lab_pin.sym} 150 570 0 0 {name=l30 sig_type=std_logic lab=wd1_b}
C {lab_pin.sym} 720 420 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 760 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 900 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 990 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1110 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1110 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1110 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1110 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 960 0 0 {name=M23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 960 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1110 0 0 {name=M24 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 945 0 1 {name=l39 sig_type=std_logic lab=bl0_down_mid}
C {lab_wire.sym} 560 1050 0 0 {name=l40 sig_type=std_logic lab=bl0_down}
C {lab_pin.sym} 150 990 0 0 {name=l41 sig_type=std_logic lab=wd0}
C {lab_pin.sym} 720 840 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1320 0 0 {name=M25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1410 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1530 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1530 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1530 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1380 0 0 {name=M29 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1380 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1530 0 0 {name=M30 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1365 0 1 {name=l50 sig_type=std_logic lab=bl0b_down_mid}
C {lab_wire.sym} 560 1470 0 0 {name=l51 sig_type=std_logic lab=bl0b_down}
C {lab_pin.sym} 150 1410 0 0 {name=l52 sig_type=std_logic lab=wd0_b}
C {lab_pin.sym} 720 1260 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=we}
C {ipin.sym} -300 -500 0 0 {name=p2 lab=wd1}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=wd0}
C {opin.sym} 1000 195 0 0 {name=p4 lab=bl1}
C {opin.sym} 1000 615 0 0 {name=p5 lab=bl1b}
C {opin.sym} 1000 1035 0 0 {name=p6 lab=bl0}
C {opin.sym} 1000 1455 0 0 {name=p7 lab=bl0b}
C {iopin.sym} -300 -460 0 1 {name=p8 lab=vdd}
C {iopin.sym} -300 1600 0 1 {name=p9 lab=vss}
