set resonator [dict create f0 15e3 q 12 delta 0.12 load 1.5e-12]
