set resonator [dict create f0 100e3 q 1 delta 0.1 load 1e-12]
