v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stage} -120 -300 0 0 0.3 0.3 {}
T {line stage} 300 -300 0 0 0.3 0.3 {}
T {series pull-up, twice the
old inverter's 0.6 um} 40 -182 0 0 0.2 0.2 {}
T {either input pulls mid low,
so sl_en_pre alone turns
the precharge off} 40 120 0 0 0.2 0.2 {}
T {sets the precharge-off
edge: 16 gates and 48 um
(16 fF), ahead of sl} 460 -110 0 0 0.2 0.2 {}
T {precharge on, mlp high
within 0.75 ns at ss_cold} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -160 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -160 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 -190 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -130 0 1 {name=l3 sig_type=std_logic lab=mid_stack}
C {lab_pin.sym} -20 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -60 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 -90 0 1 {name=l6 sig_type=std_logic lab=mid_stack}
C {lab_pin.sym} -20 -30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -60 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 60 0 0 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} -20 30 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 90 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 60 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 140 30 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 140 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -90 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 30 0 1 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=in}
C {ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {opin.sym} 620 0 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 1 {name=p5 lab=vss}
C {lab_pin.sym} -300 -60 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 60 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 0 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} -300 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 200 0 0 {name=l29 sig_type=std_logic lab=vss}
