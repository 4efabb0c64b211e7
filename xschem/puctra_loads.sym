v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=b_p dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=b_n dir=inout}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 20 -100 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {outp} -75 -68 0 0 0.15 0.15 {}
T {outn} -75 -28 0 0 0.15 0.15 {}
T {b_p} -75 12 0 0 0.15 0.15 {}
T {b_n} -75 52 0 0 0.15 0.15 {}
