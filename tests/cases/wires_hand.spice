* puctra_resonator as an rc extraction cuts it, small enough to work by hand
.subckt puctra_resonator vdd vss ibias vcm inp inn outp outn
X0 outp__label6xt0 vss__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 outn__label7xt0 vss__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 b_p__label4xt0 vss__label8xt2 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X3 b_n__label5xt0 vss__label8xt3 sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X4 outp__label6xn1 xota1_vcasn xota1_sink_b vss__label8xt4 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218
+ ps=1.42 w=0.42 l=1
Rw0 outp outp__label6xn0 100
Rw1 outp outp__label6xn1 150
Rw2 outp__label6xn1 outp__label6xn0 150
Rw3 outp__label6xn0 outp__label6xt0 25
Rw4 outn outn__label7xt0 40
Rw5 b_p b_p__label4xt0 30
Rw6 b_n b_n__label5xt0 20
Rw7 vss vss__label8xt0 0.5
Cw0 outp__label6xn0 vss__label8xt0 12f
.ends puctra_resonator
