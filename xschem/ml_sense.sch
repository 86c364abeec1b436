v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 20 0 {}
N 20 0 200 0 {}
N 20 -30 20 0 {}
N 200 -60 220 -60 {}
N 200 -60 200 0 {}
N 200 0 200 60 {}
N 200 60 220 60 {}
N 260 -30 260 0 {}
N 260 0 260 30 {}
N 260 0 340 0 {}
N 340 0 460 0 {}
N 340 -220 340 0 {}
N -60 -220 340 -220 {}
N -60 -220 -60 -60 {}
N -60 -60 -20 -60 {}
N -300 -140 20 -140 {}
N 20 -140 260 -140 {}
N 20 -140 20 -90 {}
N 260 -140 260 -90 {}
N -300 140 260 140 {}
N 260 90 260 140 {}
T {keeper} -60 -300 0 0 0.3 0.3 {}
T {skewed inverter} 200 -300 0 0 0.3 0.3 {}
T {long L: holds a match
against leakage at ff_hot
and fs_hot, loses to one
miss at sf_cold} 40 -20 0 0 0.2 0.2 {}
T {wide pull-up lifts the
trip to about 56% of the
supply, so a miss is
seen early} 310 -100 0 0 0.2 0.2 {}
T {weak pull-down,
minimum width} 310 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ml}
C {opin.sym} 460 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 140 0 1 {name=p4 lab=vss}
