v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -160 {}
L 7 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=wl dir=in}
T {wl} -95 -126 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=bl1 dir=in}
T {bl1} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bl1b dir=in}
T {bl1b} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=bl0 dir=in}
T {bl0} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=bl0b dir=in}
T {bl0b} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sl dir=in}
T {sl} -95 74 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=slb dir=in}
T {slb} -95 114 0 0 0.2 0.2 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=ml dir=out}
T {ml} 95 -6 0 1 0.2 0.2 {}
L 7 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
T {vdd} -8 -156 0 0 0.2 0.2 {}
L 7 0 180 0 160 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {vss} -8 144 0 0 0.2 0.2 {}
T {@symname} -100 -190 0 0 0.25 0.25 {}
T {@name} 70 -190 0 0 0.2 0.2 {}
