v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -340 -420 880 -420 {}
N -340 -500 920 -500 {}
N 920 -500 920 -450 {}
N 920 -390 920 -360 {}
N 920 -360 1160 -360 {}
N 20 -130 20 -100 {}
N 20 -100 180 -100 {}
N 180 -130 180 -100 {}
N 180 -100 180 -70 {}
N 180 -10 180 10 {}
N 180 10 180 30 {}
N 120 -160 140 -160 {}
N 120 -160 120 -40 {}
N -340 -40 120 -40 {}
N -340 60 -60 60 {}
N -60 -160 -60 60 {}
N -60 -160 -20 -160 {}
N 180 -100 320 -100 {}
N 320 -100 420 -100 {}
N 440 -160 480 -160 {}
N 420 -100 440 -100 {}
N 440 -160 440 -100 {}
N 440 -100 440 60 {}
N 440 60 640 60 {}
N 520 -130 520 -100 {}
N 520 -100 680 -100 {}
N 680 -130 680 -100 {}
N 680 -100 680 -70 {}
N 680 -10 680 10 {}
N 680 10 680 30 {}
N -340 -300 600 -300 {}
N 600 -300 600 -160 {}
N 600 -160 640 -160 {}
N 600 -160 600 -40 {}
N 600 -40 640 -40 {}
N 680 -100 760 -100 {}
N 760 -100 840 -100 {}
N 840 -160 840 -100 {}
N 840 -160 880 -160 {}
N 920 -130 920 -40 {}
N 920 -40 1160 -40 {}
N -120 -220 20 -220 {}
N 20 -220 180 -220 {}
N 180 -220 520 -220 {}
N 520 -220 680 -220 {}
N 680 -220 920 -220 {}
N 20 -220 20 -190 {}
N 180 -220 180 -190 {}
N 520 -220 520 -190 {}
N 680 -220 680 -190 {}
N 920 -220 920 -190 {}
N -340 140 180 140 {}
N 180 140 680 140 {}
N 180 90 180 140 {}
N 680 90 680 140 {}
T {pre-search precharge} 840 -600 0 0 0.3 0.3 {}
T {charges about 7 fF of mlp
within 0.9 ns at ss_cold;
narrow for a light pch_pre_b} 970 -450 0 0 0.2 0.2 {}
T {main precharge gating} 0 -340 0 0 0.3 0.3 {}
T {minimum, keeps the
pre-search sense
output light} -200 -250 0 0 0.2 0.2 {}
T {minimum, lp is static
during a search} 200 -250 0 0 0.2 0.2 {}
T {minimum, at the output: gate_lp
swings on every low-power
pre-search miss and has
phases to settle} 230 -82 0 0 0.2 0.2 {}
T {next to vss, so lp holds
lp_stack low in low-power
mode; sets the lp line load} 230 38 0 0 0.2 0.2 {}
T {minimum: holds the main
precharge off after a
pre-search miss, at the
level that M6 set} 340 -250 0 0 0.2 0.2 {}
T {turns the main precharge
off one gate after
pch_main falls, ahead
of the searchlines; light
for the pch_main line} 700 -280 0 0 0.2 0.2 {}
T {series pair} 730 -62 0 0 0.2 0.2 {}
T {minimum, as gate_lp swings
on every low-power pre-search
miss; about 5 ps of main
precharge at ss_cold} 730 38 0 0 0.2 0.2 {}
T {main precharge} 860 -340 0 0 0.3 0.3 {}
T {charges about 16 fF of
mlm within 0.9 ns at
ss_cold, pin included} 970 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=M1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -40 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 10 0 1 {name=l6 sig_type=std_logic lab=lp_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -160 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -160 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -160 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -40 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -40 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 320 -100 0 0 {name=l11 sig_type=std_logic lab=gate_lp}
C {lab_pin.sym} 680 10 0 1 {name=l12 sig_type=std_logic lab=main_stack}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -160 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 760 -100 0 0 {name=l14 sig_type=std_logic lab=pch_main_b}
C {lab_pin.sym} -120 -220 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {ipin.sym} -340 -420 0 0 {name=p1 lab=pch_pre_b}
C {ipin.sym} -340 -300 0 0 {name=p2 lab=pch_main}
C {ipin.sym} -340 -40 0 0 {name=p3 lab=lp}
C {ipin.sym} -340 60 0 0 {name=p4 lab=mlp_miss}
C {iopin.sym} 1160 -360 0 1 {name=p5 lab=mlp}
C {iopin.sym} 1160 -40 0 1 {name=p6 lab=mlm}
C {iopin.sym} -340 -500 0 1 {name=p7 lab=vdd}
C {iopin.sym} -340 140 0 1 {name=p8 lab=vss}
C {lab_pin.sym} 140 -40 0 0 {name=l16 sig_type=std_logic lab=mlp_miss}
C {lab_pin.sym} 140 60 0 0 {name=l17 sig_type=std_logic lab=lp}
