set resonator [dict create f0 150e3 q 25 delta 0.12 load 3e-12]
