set resonator [dict create f0 45e3 q 12 delta 0.12 load 0.7e-12]
