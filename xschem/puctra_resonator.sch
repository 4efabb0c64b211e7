v {xschem version=3.4.5 file_version=1.2 written by puctra views}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -300 -320 0 0 {name=p8 lab=outn}
C {puctra_bias.sym} 0 -400 0 0 {name=Xbias}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -100 -400 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 100 -460 2 0 {name=l4 lab=pbias}
C {devices/lab_pin.sym} 100 -420 2 0 {name=l5 lab=ref_a}
C {devices/lab_pin.sym} 100 -380 2 0 {name=l6 lab=ref_b}
C {devices/lab_pin.sym} 100 -340 2 0 {name=l7 lab=ref_gq}
C {puctra_gq.sym} 0 0 0 0 {name=Xgq}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l10 lab=ref_gq}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} -120 40 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 120 -20 2 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 120 20 2 0 {name=l15 lab=outn}
C {puctra_ota.sym} 500 -400 0 0 {name=Xota1}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l18 lab=ref_a}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l20 lab=b_p}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l21 lab=b_n}
C {devices/lab_pin.sym} 620 -420 2 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 620 -380 2 0 {name=l23 lab=outn}
C {puctra_ota.sym} 500 0 0 0 {name=Xota2}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 500 80 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l26 lab=ref_b}
C {devices/lab_pin.sym} 380 60 0 0 {name=l27 lab=vcm}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l28 lab=outp}
C {devices/lab_pin.sym} 380 40 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 620 -20 2 0 {name=l30 lab=b_n}
C {devices/lab_pin.sym} 620 20 2 0 {name=l31 lab=b_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cload_outp1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 370 2 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 0 430 2 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 400 0 0 {name=Cload_outp2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 80 370 2 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 80 430 2 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=Cload_outp3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 160 370 2 0 {name=l36 lab=outp}
C {devices/lab_pin.sym} 160 430 2 0 {name=l37 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Cload_outp4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 370 2 0 {name=l38 lab=outp}
C {devices/lab_pin.sym} 240 430 2 0 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=Cload_outn1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l40 lab=outn}
C {devices/lab_pin.sym} 320 430 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=Cload_outn2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 370 2 0 {name=l42 lab=outn}
C {devices/lab_pin.sym} 400 430 2 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=Cload_outn3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 370 2 0 {name=l44 lab=outn}
C {devices/lab_pin.sym} 480 430 2 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=Cload_outn4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 370 2 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 560 430 2 0 {name=l47 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=Cload_b_p1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 370 2 0 {name=l48 lab=b_p}
C {devices/lab_pin.sym} 640 430 2 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=Cload_b_p2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 2 0 {name=l50 lab=b_p}
C {devices/lab_pin.sym} 720 430 2 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=Cload_b_p3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 2 0 {name=l52 lab=b_p}
C {devices/lab_pin.sym} 800 430 2 0 {name=l53 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=Cload_b_p4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 880 370 2 0 {name=l54 lab=b_p}
C {devices/lab_pin.sym} 880 430 2 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=Cload_b_n1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 370 2 0 {name=l56 lab=b_n}
C {devices/lab_pin.sym} 960 430 2 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=Cload_b_n2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 370 2 0 {name=l58 lab=b_n}
C {devices/lab_pin.sym} 1040 430 2 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=Cload_b_n3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 2 0 {name=l60 lab=b_n}
C {devices/lab_pin.sym} 1120 430 2 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=Cload_b_n4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 370 2 0 {name=l62 lab=b_n}
C {devices/lab_pin.sym} 1200 430 2 0 {name=l63 lab=vss}
