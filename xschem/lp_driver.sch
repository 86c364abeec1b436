v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -160 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {about one gate seen from the kit buffer} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2:1 for equal edges} -60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -60 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -120 60 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} -80 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -80 30 0 1 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} -80 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {line stage} 240 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 from M1, sized for sl_en_main (9 enable inputs and 45 um, about 28 fF)} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 4 from M2} 340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -60 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 280 60 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 90 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -130 0 1 {name=p4 lab=vss}
