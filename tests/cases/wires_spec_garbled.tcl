set resonator [dict create \
    kit          sky130A \
    nfet         sky130_fd_pr__nfet_01v8 \
    pfet         sky130_fd_pr__pfet_01v8 \
    f0           100e3 \
    q            1O \
    delta        0.10 \
    load         1e-12 \
    vdd          1.8 \
    ibias        100e-9 \
    bias_unit    12.5e-9]
