v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -130 20 -100 {}
N 20 -100 180 -100 {}
N 180 -130 180 -100 {}
N 180 -100 180 -70 {}
N 180 -100 270 -100 {}
N 270 -100 360 -100 {}
N 180 -10 180 10 {}
N 180 10 180 30 {}
N 120 -160 140 -160 {}
N 120 -160 120 -40 {}
N 120 -40 140 -40 {}
N 360 -160 380 -160 {}
N 360 -160 360 -100 {}
N 360 -100 360 60 {}
N 360 60 380 60 {}
N 420 -130 420 -40 {}
N 420 -40 420 30 {}
N 420 -40 620 -40 {}
N -420 -220 20 -220 {}
N 20 -220 180 -220 {}
N 180 -220 420 -220 {}
N 20 -220 20 -190 {}
N 180 -220 180 -190 {}
N 420 -220 420 -190 {}
N -420 140 180 140 {}
N 180 140 420 140 {}
N 180 90 180 140 {}
N 420 90 420 140 {}
N 20 350 20 380 {}
N 20 380 180 380 {}
N 180 350 180 380 {}
N 180 380 180 410 {}
N 180 380 270 380 {}
N 270 380 360 380 {}
N 180 470 180 490 {}
N 180 490 180 510 {}
N 120 320 140 320 {}
N 120 320 120 440 {}
N 120 440 140 440 {}
N 360 320 380 320 {}
N 360 320 360 380 {}
N 360 380 360 540 {}
N 360 540 380 540 {}
N 420 350 420 440 {}
N 420 440 420 510 {}
N 420 440 620 440 {}
N -420 260 -280 260 {}
N -280 260 20 260 {}
N 20 260 180 260 {}
N 180 260 420 260 {}
N 20 260 20 290 {}
N 180 260 180 290 {}
N 420 260 420 290 {}
N -420 620 -280 620 {}
N -280 620 180 620 {}
N 180 620 420 620 {}
N 180 570 180 620 {}
N 420 570 420 620 {}
N -520 -220 -420 -220 {}
N -520 620 -420 620 {}
N -280 260 -280 290 {}
N -280 570 -280 620 {}
N -340 320 -320 320 {}
N -340 320 -340 440 {}
N -340 440 -340 540 {}
N -340 540 -320 540 {}
N -280 350 -280 440 {}
N -280 440 -280 510 {}
N -280 440 -200 440 {}
N -200 440 120 440 {}
N -520 -40 -460 -40 {}
N -460 -40 120 -40 {}
N -460 -40 -460 430 {}
N -460 430 -460 440 {}
N -460 440 -340 440 {}
N -520 60 -60 60 {}
N -60 -160 -60 60 {}
N -60 -160 -20 -160 {}
N -60 60 140 60 {}
N -60 60 -60 320 {}
N -60 320 -20 320 {}
N -60 540 140 540 {}
N -60 320 -60 540 {}
T {key inverter} -340 180 0 0 0.3 0.3 {}
T {sl gate} 0 -300 0 0 0.3 0.3 {}
T {minimum, as M3} -120 -230 0 0 0.2 0.2 {}
T {minimum, restores slx
only in predischarge} 200 -230 0 0 0.2 0.2 {}
T {series pair, slx falls
in about 50 ps at tt} 230 -62 0 0 0.2 0.2 {}
T {en switches last, so it
sits at the rail; narrow
for a light sl_en line} 230 38 0 0 0.2 0.2 {}
T {sl reaches half supply
about 110 ps after slx at tt,
into 16 search gates and
11 fF of wire} 470 -182 0 0 0.2 0.2 {}
T {predischarge has
half a phase} 470 38 0 0 0.2 0.2 {}
T {slb gate} 0 180 0 0 0.3 0.3 {}
T {as the sl gate} -120 250 0 0 0.2 0.2 {}
T {as the sl gate} 200 250 0 0 0.2 0.2 {}
T {as the sl gate} 230 418 0 0 0.2 0.2 {}
T {as the sl gate} 230 518 0 0 0.2 0.2 {}
T {as the sl pull-up} 470 298 0 0 0.2 0.2 {}
T {as the sl pull-down} 470 518 0 0 0.2 0.2 {}
T {light, keyb settles
in precharge} -260 250 0 0 0.2 0.2 {}
T {minimum} -260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 270 -100 0 0 {name=l7 sig_type=std_logic lab=slx}
C {lab_pin.sym} 180 10 0 1 {name=l8 sig_type=std_logic lab=sl_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 320 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 320 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 440 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 540 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 540 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 540 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 270 380 0 0 {name=l15 sig_type=std_logic lab=slbx}
C {lab_pin.sym} 180 490 0 1 {name=l16 sig_type=std_logic lab=slb_stack}
C {lab_pin.sym} -420 140 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 260 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 320 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 320 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 540 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 540 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} -200 440 0 0 {name=l21 sig_type=std_logic lab=keyb}
C {ipin.sym} -520 -40 0 0 {name=p1 lab=key}
C {ipin.sym} -520 60 0 0 {name=p2 lab=en}
C {opin.sym} 620 -40 0 0 {name=p3 lab=sl}
C {opin.sym} 620 440 0 0 {name=p4 lab=slb}
C {iopin.sym} -520 -220 0 1 {name=p5 lab=vdd}
C {iopin.sym} -520 620 0 1 {name=p6 lab=vss}
