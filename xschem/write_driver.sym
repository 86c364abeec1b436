v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=we dir=in}
T {we} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=wd1 dir=in}
T {wd1} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=wd0 dir=in}
T {wd0} -95 34 0 0 0.2 0.2 {}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=bl1 dir=out}
T {bl1} 95 -66 0 1 0.2 0.2 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=bl1b dir=out}
T {bl1b} 95 -26 0 1 0.2 0.2 {}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=bl0 dir=out}
T {bl0} 95 14 0 1 0.2 0.2 {}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=bl0b dir=out}
T {bl0b} 95 54 0 1 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} -8 -96 0 0 0.2 0.2 {}
L 7 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} -8 84 0 0 0.2 0.2 {}
T {@symname} -100 -130 0 0 0.25 0.25 {}
T {@name} 70 -130 0 0 0.2 0.2 {}
