v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 -430 240 -380 {}
N 240 -380 240 -360 {}
N 240 -360 240 -330 {}
N 280 -460 300 -460 {}
N 300 -460 300 -400 {}
N 300 -400 300 -300 {}
N 280 -300 300 -300 {}
N 460 -430 460 -420 {}
N 460 -420 460 -400 {}
N 460 -400 460 -330 {}
N 400 -460 420 -460 {}
N 400 -460 400 -360 {}
N 400 -360 400 -300 {}
N 400 -300 420 -300 {}
N 240 -360 340 -360 {}
N 340 -360 400 -360 {}
N 300 -400 340 -400 {}
N 340 -400 460 -400 {}
N 150 -380 240 -380 {}
N 460 -420 550 -420 {}
N -340 -380 90 -380 {}
N 610 -420 660 -420 {}
N 660 -600 660 -420 {}
N -340 -600 660 -600 {}
N 120 -340 120 -240 {}
N 580 -380 580 -240 {}
N 40 -240 120 -240 {}
N 120 -240 580 -240 {}
N 240 -560 240 -490 {}
N 460 -560 460 -490 {}
N 240 -270 240 -200 {}
N 460 -270 460 -200 {}
N 400 -360 880 -360 {}
N -340 -560 240 -560 {}
N 240 -560 460 -560 {}
N 200 -200 240 -200 {}
N 240 -200 460 -200 {}
N 460 -200 920 -200 {}
N 240 90 240 140 {}
N 240 140 240 160 {}
N 240 160 240 190 {}
N 280 60 300 60 {}
N 300 60 300 120 {}
N 300 120 300 220 {}
N 280 220 300 220 {}
N 460 90 460 100 {}
N 460 100 460 120 {}
N 460 120 460 190 {}
N 400 60 420 60 {}
N 400 60 400 160 {}
N 400 160 400 220 {}
N 400 220 420 220 {}
N 240 160 340 160 {}
N 340 160 400 160 {}
N 300 120 340 120 {}
N 340 120 460 120 {}
N 150 140 240 140 {}
N 460 100 550 100 {}
N -340 140 90 140 {}
N 610 100 660 100 {}
N 660 -80 660 100 {}
N -340 -80 660 -80 {}
N 120 180 120 280 {}
N 580 140 580 280 {}
N 40 280 120 280 {}
N 120 280 580 280 {}
N 240 -40 240 30 {}
N 460 -40 460 30 {}
N 240 250 240 320 {}
N 460 250 460 320 {}
N 400 160 880 160 {}
N 200 -40 240 -40 {}
N 240 -40 460 -40 {}
N -340 320 240 320 {}
N 240 320 460 320 {}
N 460 320 920 320 {}
N 40 -240 40 280 {}
N -340 -240 40 -240 {}
N 920 -330 920 -310 {}
N 920 -310 920 -290 {}
N 920 190 920 210 {}
N 920 210 920 230 {}
N 920 -230 920 -200 {}
N 920 290 920 320 {}
N 920 -440 920 -390 {}
N 920 -440 1100 -440 {}
N 1100 -440 1180 -440 {}
N 920 100 920 130 {}
N 920 100 1100 100 {}
N 1100 -440 1100 100 {}
N -340 440 1040 440 {}
N 1040 -260 1040 440 {}
N 960 -260 1040 -260 {}
N -340 400 1000 400 {}
N 1000 260 1000 400 {}
N 960 260 1000 260 {}
T {value latch d1} 300 -680 0 0 0.3 0.3 {}
T {weak pull-up, long L so that
a bitline at 0 wins at sf_cold} 20 -500 0 0 0.2 0.2 {}
T {pull-down} 150 -270 0 0 0.2 0.2 {}
T {weak pull-up} 510 -520 0 0 0.2 0.2 {}
T {pull-down} 510 -290 0 0 0.2 0.2 {}
T {access, well above the long-L
pull-up, so a low bitline flips
the latch at sf_cold (no read
port, so no read disturb)} -340 -520 0 0 0.2 0.2 {}
T {access} 670 -430 0 0 0.2 0.2 {}
T {care latch d0} 300 -150 0 0 0.3 0.3 {}
T {weak pull-up} 120 20 0 0 0.2 0.2 {}
T {pull-down} 150 250 0 0 0.2 0.2 {}
T {weak pull-up} 510 0 0 0 0.2 0.2 {}
T {pull-down} 510 230 0 0 0.2 0.2 {}
T {access} -30 70 0 0 0.2 0.2 {}
T {access} 670 90 0 0 0.2 0.2 {}
T {compare stacks} 860 -540 0 0 0.3 0.3 {}
T {data device on the matchline,
so a match shares no charge
with x1} 1040 -385 0 0 0.2 0.2 {}
T {search device, small to keep
searchline load low} 1060 -280 0 0 0.2 0.2 {}
T {data device on the matchline} 1040 135 0 0 0.2 0.2 {}
T {search device} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -460 0 1 {name=M1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -460 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 1 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -460 0 0 {name=M3 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -460 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 340 -360 0 0 {name=l5 sig_type=std_logic lab=d1}
C {lab_wire.sym} 340 -400 0 0 {name=l6 sig_type=std_logic lab=d1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -360 3 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -380 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -400 1 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 1 {name=M7 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 60 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 220 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 60 0 0 {name=M9 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 220 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 340 160 0 0 {name=l14 sig_type=std_logic lab=d0}
C {lab_wire.sym} 340 120 0 0 {name=l15 sig_type=std_logic lab=d0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 160 3 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 120 1 1 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -40 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -360 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -360 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -260 0 1 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 160 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 1 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 260 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -310 0 1 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 920 210 0 1 {name=l24 sig_type=std_logic lab=x0}
C {ipin.sym} -340 -240 0 0 {name=p1 lab=wl}
C {ipin.sym} -340 -380 0 0 {name=p2 lab=bl1}
C {ipin.sym} -340 -600 0 0 {name=p3 lab=bl1b}
C {ipin.sym} -340 140 0 0 {name=p4 lab=bl0}
C {ipin.sym} -340 -80 0 0 {name=p5 lab=bl0b}
C {ipin.sym} -340 400 0 0 {name=p6 lab=sl}
C {ipin.sym} -340 440 0 0 {name=p7 lab=slb}
C {opin.sym} 1180 -440 0 0 {name=p8 lab=ml}
C {iopin.sym} -340 -560 0 1 {name=p9 lab=vdd}
C {iopin.sym} -340 320 0 1 {name=p10 lab=vss}
