set resonator [dict create f0 15e3 q 12 delta 0.08 load 0.7e-12]
