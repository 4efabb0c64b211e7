.subckt puctra_ota vdd vss ibias vcm inp inn outp outn
X0 fold_a inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1
C0 fold_a vss 1.2.3f
.ends
