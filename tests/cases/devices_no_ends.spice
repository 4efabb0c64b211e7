.subckt puctra_bias vdd vss ibias pbias ref_a ref_b ref_gq
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 mult=8 m=8
