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
C {puctra_loads.sym} 0 400 0 0 {name=Xloads}
C {devices/lab_pin.sym} 0 500 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -100 340 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} -100 380 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} -100 420 0 0 {name=l35 lab=b_p}
C {devices/lab_pin.sym} -100 460 0 0 {name=l36 lab=b_n}
