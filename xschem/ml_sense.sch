v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {keeper} -320 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=M1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L, holds a match against leakage at ff_hot and fs_hot, loses to one miss at sf_cold} -160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -60 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 -30 0 1 {name=l3 sig_type=std_logic lab=ml}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {skewed inverter} 480 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide pull-up lifts the trip to about 56% of the supply, so a miss is seen early} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l6 sig_type=std_logic lab=ml}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, minimum width} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 60 0 0 {name=l10 sig_type=std_logic lab=ml}
C {lab_pin.sym} 620 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {ipin.sym} -800 -200 0 0 {name=p1 lab=ml}
C {opin.sym} -800 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -800 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -800 -80 0 1 {name=p4 lab=vss}
