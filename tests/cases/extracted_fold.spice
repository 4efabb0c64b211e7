* folding node fixture: one cell with the node, one without
.subckt puctra_gq fold_a vss
C9 fold_a vss 100f
.ends
.subckt puctra_ota vdd vss ibias vcm inp inn outp outn
X0 fold_a inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 vdd vbp fold_a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4
X2 outn vcasp fold_a vdd sky130_fd_pr__pfet_01v8 w=0.42
+ l=0.5
X3 fold_b inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1
C0 fold_a vss 1f
C1 outn fold_a 0.25f
C2 fold_b vss 3f
C3 fold_a fold_b 0.5f
C4 fold_a inp 0.1f
C5 inn fold_a 0.05f
C6 vss fold_a 0.5f
.ends
