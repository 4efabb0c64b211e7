v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=d dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=s dir=inout}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
T {d} 5 -35 0 0 0.15 0.15 {}
T {s} 5 20 0 0 0.15 0.15 {}
