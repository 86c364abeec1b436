v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pch_pre_b dir=in}
T {pch_pre_b} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=pch_main dir=in}
T {pch_main} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=lp dir=in}
T {lp} -115 14 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=mlp_miss dir=in}
T {mlp_miss} -115 54 0 0 0.2 0.2 {}
L 7 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=mlp dir=inout}
T {mlp} 115 -26 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=mlm dir=inout}
T {mlm} 115 14 0 1 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} -8 -96 0 0 0.2 0.2 {}
L 7 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} -8 84 0 0 0.2 0.2 {}
T {@symname} -120 -130 0 0 0.25 0.25 {}
T {@name} 90 -130 0 0 0.2 0.2 {}
