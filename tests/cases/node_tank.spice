* puctra_resonator stand-in of ideal gyrator elements, with 30 fF besides the MiM on each node of pair A and 10 fF on pair B
.subckt puctra_resonator vdd vss ibias vcm inp inn outp outn
Xloads vss outp outn b_p b_n puctra_loads
Cdevices_outp outp vss 30f
Cdevices_outn outn vss 30f
Cdevices_b_p b_p vss 10f
Cdevices_b_n b_n vss 10f
* gyrator, Gm = 0.6283 uS, with OTA2 crossed
Ga_p outp vss b_p b_n 0.6283u
Ga_n vss outn b_p b_n 0.6283u
Gb_p vss b_p outp outn 0.6283u
Gb_n b_n vss outp outn 0.6283u
* damping of 8 Mohm a node on pair A, 1 Gohm on pair B
Rdamping_p outp vcm 8meg
Rdamping_n outn vcm 8meg
Rloss_p b_p vcm 1g
Rloss_n b_n vcm 1g
* input
Ginput_p vss outp inp inn 0.0628u
Ginput_n outn vss inp inn 0.0628u
Rbias ibias vss 1meg
.ends
.subckt puctra_loads vss outp outn b_p b_n
XCload_outp1 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outp2 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outp3 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outp4 outp vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outn1 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outn2 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outn3 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_outn4 outn vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_p1 b_p vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_p2 b_p vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_p3 b_p vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_p4 b_p vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_n1 b_n vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_n2 b_n vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_n3 b_n vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XCload_b_n4 b_n vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
.ends
