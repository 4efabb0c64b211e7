v {xschem version=3.4.5 file_version=1.2 written by puctra views}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -300 -520 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -300 -480 0 0 {name=p4 lab=b_p}
C {devices/iopin.sym} -300 -440 0 0 {name=p5 lab=b_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cload_outp1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 370 2 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 430 2 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 400 0 0 {name=Cload_outp2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 80 370 2 0 {name=l3 lab=outp}
C {devices/lab_pin.sym} 80 430 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=Cload_outp3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 160 370 2 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 160 430 2 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Cload_outp4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 370 2 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 240 430 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=Cload_outn1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 2 0 {name=l9 lab=outn}
C {devices/lab_pin.sym} 320 430 2 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=Cload_outn2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 370 2 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 400 430 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=Cload_outn3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 370 2 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} 480 430 2 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=Cload_outn4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 370 2 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 560 430 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 400 0 0 {name=Cload_b_p1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 370 2 0 {name=l17 lab=b_p}
C {devices/lab_pin.sym} 640 430 2 0 {name=l18 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=Cload_b_p2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 370 2 0 {name=l19 lab=b_p}
C {devices/lab_pin.sym} 720 430 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=Cload_b_p3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 370 2 0 {name=l21 lab=b_p}
C {devices/lab_pin.sym} 800 430 2 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=Cload_b_p4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 880 370 2 0 {name=l23 lab=b_p}
C {devices/lab_pin.sym} 880 430 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 400 0 0 {name=Cload_b_n1
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 370 2 0 {name=l25 lab=b_n}
C {devices/lab_pin.sym} 960 430 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=Cload_b_n2
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 370 2 0 {name=l27 lab=b_n}
C {devices/lab_pin.sym} 1040 430 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=Cload_b_n3
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 2 0 {name=l29 lab=b_n}
C {devices/lab_pin.sym} 1120 430 2 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=Cload_b_n4
W=15.66
L=15.66
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 370 2 0 {name=l31 lab=b_n}
C {devices/lab_pin.sym} 1200 430 2 0 {name=l32 lab=vss}
