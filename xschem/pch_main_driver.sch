v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -80 0 {}
N -80 -60 -80 0 {}
N -80 0 -80 60 {}
N -80 -60 -60 -60 {}
N -80 60 -60 60 {}
N -20 -30 -20 0 {}
N -20 0 -20 30 {}
N -20 0 320 0 {}
N 320 -160 320 0 {}
N 320 0 320 60 {}
N 320 -160 380 -160 {}
N 320 60 380 60 {}
N 420 -130 420 -110 {}
N 420 -110 420 -90 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 580 0 {}
N 580 0 580 30 {}
N 580 0 700 0 {}
N -300 140 500 140 {}
N 500 60 500 140 {}
N 500 60 540 60 {}
N -300 -240 420 -240 {}
N -20 -240 -20 -90 {}
N 420 -240 420 -190 {}
N -300 200 580 200 {}
N -20 90 -20 200 {}
N 420 90 420 200 {}
N 580 90 580 200 {}
T {input stage} -120 -320 0 0 0.3 0.3 {}
T {line stage: NOR} 320 -320 0 0 0.3 0.3 {}
T {light: M6 turns the line off
when the pin is late, and the
precharge-on edge is not critical} 20 -150 0 0 0.2 0.2 {}
T {series pull-up for 16 gating
NANDs and 61 um (about 20 fF),
mlm charged within 0.9 ns
at ss_cold} 460 -230 0 0 0.2 0.2 {}
T {precharge off: M6 pulls the line
low one stage from sl_en_main, so
pch_main_b rises ahead of sl} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l5 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 0 0 0 {name=l20 sig_type=std_logic lab=mid}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 140 0 0 {name=p2 lab=en}
C {opin.sym} 700 0 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p5 lab=vss}
C {lab_wire.sym} 420 -110 0 0 {name=l21 sig_type=std_logic lab=out_stack}
