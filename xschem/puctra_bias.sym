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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 0 -80 0 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=pbias dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ref_a dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ref_b dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ref_gq dir=out}
T {@symname} -60 30 0 0 0.25 0.25 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {ibias} -75 -10 0 0 0.15 0.15 {}
T {pbias} 75 -70 0 1 0.15 0.15 {}
T {ref_a} 75 -30 0 1 0.15 0.15 {}
T {ref_b} 75 10 0 1 0.15 0.15 {}
T {ref_gq} 75 50 0 1 0.15 0.15 {}
