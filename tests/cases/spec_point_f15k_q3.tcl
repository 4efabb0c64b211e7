set resonator [dict create f0 15e3 q 3 delta 0.08 load 0.7e-12]
