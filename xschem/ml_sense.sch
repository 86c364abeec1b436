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
N -300 -180 20 -180 {}
N 20 -180 260 -180 {}
N 20 -180 20 -170 {}
N 20 -110 20 -90 {}
N 260 -180 260 -90 {}
N -300 140 260 140 {}
N 260 90 260 140 {}
T {keeper} -60 -320 0 0 0.3 0.3 {}
T {skewed inverter} 200 -320 0 0 0.3 0.3 {}
T {short, so that out sees
a small gate} 40 -20 0 0 0.2 0.2 {}
T {always on, long L sets the
keeper current: holds a match
against leakage at ff_hot and
fs_hot, loses to one miss
at sf_cold} 40 -160 0 0 0.2 0.2 {}
T {wide pull-up lifts the
trip to about 52% of the
supply, so a miss is
seen early} 310 -100 0 0 0.2 0.2 {}
T {weak pull-down,
minimum width} 310 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M4 l=0.87u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -140 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -100 0 0 {name=l6 sig_type=std_logic lab=keep}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ml}
C {opin.sym} 460 0 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -180 0 1 {name=p3 lab=vdd}
C {iopin.sym} -300 140 0 1 {name=p4 lab=vss}
