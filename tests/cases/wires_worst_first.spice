* outp holds twice the resistance of b_n
.subckt puctra_resonator vdd vss ibias vcm inp inn outp outn
X0 outp__label6xt0 vss__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 outn__label7xt0 vss__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 b_p__label4xt0 vss__label8xt2 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 b_n__label5xt0 vss__label8xt3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Rw0 outp outp__label6xt0 400
Rw1 outn outn__label7xt0 10
Rw2 b_p b_p__label4xt0 10
Rw3 b_n b_n__label5xt0 200
.ends puctra_resonator
