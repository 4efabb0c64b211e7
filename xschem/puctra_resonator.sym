v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -40 -100 -40 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=ibias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
T {@symname} -80 50 0 0 0.25 0.25 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {ibias} -45 -75 0 1 0.15 0.15 {}
T {vcm} -95 32 0 0 0.15 0.15 {}
T {inp} -95 -48 0 0 0.15 0.15 {}
T {inn} -95 -8 0 0 0.15 0.15 {}
T {outp} 70 -30 0 0 0.15 0.15 {}
T {outn} 70 10 0 0 0.15 0.15 {}
