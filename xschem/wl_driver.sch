v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about one gate seen from the decoder} -60 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -200 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -230 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -200 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -170 0 1 {name=l4 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1} -60 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -70 0 1 {name=l6 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -80 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -10 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wordline stage} 300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {48 access gates and 12 fF of wire, rises in about 0.1 ns} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l9 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -230 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -170 0 1 {name=l12 sig_type=std_logic lab=wl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 3 from the input stage} 440 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -40 0 0 {name=l13 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -70 0 1 {name=l14 sig_type=std_logic lab=wl}
C {lab_pin.sym} 420 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -10 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -160 0 0 {name=p2 lab=wl}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vss}
