* puctra_resonator as the c extraction gives it, with capacitors and no wire resistance
.subckt puctra_resonator vdd vss ibias vcm inp inn outp outn
X0 outp__label6xt0 vss__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 outn__label7xt0 vss__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 b_p__label4xt0 vss__label8xt2 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 b_n__label5xt0 vss__label8xt3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 outp vss 30f
Cw1 outn vss 30f
Cw2 b_p vss 20f
Cw3 b_n vss 20f
Rsubstrate untied_substrate 0 1m
.ends puctra_resonator
