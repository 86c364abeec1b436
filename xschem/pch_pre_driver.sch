v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -100 0 {}
N -100 -160 -100 0 {}
N -100 0 -100 60 {}
N -100 -160 -60 -160 {}
N -100 60 -60 60 {}
N -20 -130 -20 -110 {}
N -20 -110 -20 -90 {}
N -20 -30 -20 0 {}
N -20 0 -20 30 {}
N -20 0 140 0 {}
N 140 0 140 30 {}
N 140 0 340 0 {}
N 340 -60 340 0 {}
N 340 0 340 60 {}
N 340 -60 380 -60 {}
N 340 60 380 60 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 620 0 {}
N -300 140 60 140 {}
N 60 60 60 140 {}
N 60 60 100 60 {}
N -300 -240 420 -240 {}
N -20 -240 -20 -190 {}
N 420 -240 420 -90 {}
N -300 200 420 200 {}
N -20 90 -20 200 {}
N 140 90 140 200 {}
N 420 90 420 200 {}
T {input stage: NOR} -120 -320 0 0 0.3 0.3 {}
T {line stage} 320 -320 0 0 0.3 0.3 {}
T {series pull-up, sets only
the precharge-on edge} 90 -190 0 0 0.2 0.2 {}
T {either input pulls mid low,
so sl_en_pre alone turns
the precharge off} 160 130 0 0 0.2 0.2 {}
T {sets the precharge-off
edge: 16 gates and 61 um
(about 17 fF), ahead of sl} 530 -110 0 0 0.2 0.2 {}
T {precharge on, mlp high
within 0.9 ns at ss_cold} 530 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -160 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -60 0 0 {name=l3 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 0 0 0 {name=l20 sig_type=std_logic lab=mid}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 140 0 0 {name=p2 lab=en}
C {opin.sym} 620 0 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p5 lab=vss}
C {lab_wire.sym} -20 -110 0 0 {name=l21 sig_type=std_logic lab=mid_stack}
