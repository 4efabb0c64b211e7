set resonator [dict create \
    kit          sky130A \
    nfet         sky130_fd_pr__nfet_01v8 \
    pfet         sky130_fd_pr__pfet_01v8 \
    f0           100e3 \
    q            10 \
    delta        0.10 \
    load         1e-12 \
    vdd          1.8 \
    ibias        100e-9 \
    bias_unit    12.5e-9]

# Extracted wiring on fold_a, and the part of it that couples to fold_b and counts twice in
# differential mode, from the tool-sized cell (doc/sizing.md).
dict set resonator fold_wiring 5.41e-15
dict set resonator fold_coupling 1.22e-15
