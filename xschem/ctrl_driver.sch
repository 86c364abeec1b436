v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 0 -80 0 {}
N -80 -60 -60 -60 {}
N -80 -60 -80 0 {}
N -80 0 -80 60 {}
N -80 60 -60 60 {}
N -20 -30 -20 0 {}
N -20 0 -20 30 {}
N -20 0 140 0 {}
N 140 0 320 0 {}
N 320 -60 340 -60 {}
N 320 -60 320 0 {}
N 320 0 320 60 {}
N 320 60 340 60 {}
N 380 -30 380 0 {}
N 380 0 380 30 {}
N 380 0 560 0 {}
N -240 -140 -20 -140 {}
N -20 -140 380 -140 {}
N -20 -140 -20 -90 {}
N 380 -140 380 -90 {}
N -240 140 -20 140 {}
N -20 140 380 140 {}
N -20 90 -20 140 {}
N 380 90 380 140 {}
T {input stage} -100 -220 0 0 0.3 0.3 {}
T {line stage} 300 -220 0 0 0.3 0.3 {}
T {about one gate seen
from the kit buffer} 50 -82 0 0 0.2 0.2 {}
T {2:1 for equal edges} 50 38 0 0 0.2 0.2 {}
T {we: 12 write-driver inputs
and 57.6 um, about 27 fF} 450 -82 0 0 0.2 0.2 {}
T {fanout about 3 from M2} 450 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -60 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=M3 l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=mid}
C {ipin.sym} -240 0 0 0 {name=p1 lab=in}
C {opin.sym} 560 0 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -240 140 0 1 {name=p4 lab=vss}
