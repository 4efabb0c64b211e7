set resonator [dict create f0 10e3 q 30 delta 0.1 load 1e-12 ibias 11e-9 bias_unit 2.75e-9]
