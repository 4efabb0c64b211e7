set resonator [dict create f0 1e6 q 2 delta 0.15 load 0.5e-12]
