set resonator [dict create f0 15e3 q 3 delta 0.12 load 3e-12]
