v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=key dir=in}
T {key} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
T {en} -95 14 0 0 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=sl dir=out}
T {sl} 95 -26 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=slb dir=out}
T {slb} 95 14 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} -8 -56 0 0 0.2 0.2 {}
L 7 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -8 44 0 0 0.2 0.2 {}
T {@symname} -100 -90 0 0 0.25 0.25 {}
T {@name} 70 -90 0 0 0.2 0.2 {}
