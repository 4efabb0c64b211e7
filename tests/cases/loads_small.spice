* puctra_loads as signoff extracts it, one 10 um unit a node and a dummy
.subckt puctra_loads vss outp outn b_p b_n
X0 outp vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 outn vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b_p vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 b_n vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 outp vss 10f
Cw1 outp outn 5f
Cw2 b_p vss 2.5e-15
Cw3 b_n untied_substrate 1f
Cw4 untied_substrate vss 100f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends puctra_loads
