* puctra_resonator as signoff extracts it, cut down to a MiM unit, a device and the load nodes' wiring
.subckt puctra_resonator vdd vss ibias vcm inp inn outp outn
X0 outp vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X1 outp xota1_vcasn xota1_sink_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 outp vss 30f
Cw1 outn vss 0.03p
Cw2 outn outp 10f
Cw3 b_p vss 2e-14
Cw4 b_n untied_substrate 20000a
Cw5 b_n b_p 5f
Cw6 outp b_p 2f
Lstray outp outn 1n
Rsubstrate untied_substrate 0 1m
.ends puctra_resonator
