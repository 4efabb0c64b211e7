set resonator [dict create f0 800e3 q 6 delta 0.12 load 3e-12]
