v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit}
L 4 -100 -80 100 0 {}
