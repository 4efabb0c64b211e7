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
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mreference
W=1
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 2 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 280 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 310 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 280 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=Mtail
W=1
L=8
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 250 2 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 240 280 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 280 310 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 280 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=Msink_a
W=1
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 250 2 0 {name=l9 lab=sink_a}
C {devices/lab_pin.sym} 500 280 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 540 310 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 280 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 280 0 0 {name=Msink_b
W=1
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 250 2 0 {name=l13 lab=sink_b}
C {devices/lab_pin.sym} 760 280 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 800 310 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 280 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=Mcm_a
W=1
L=8
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 250 2 0 {name=l17 lab=sink_a}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l18 lab=vcmfb}
C {devices/lab_pin.sym} 1060 310 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 280 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=Mcm_b
W=1
L=8
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l21 lab=sink_b}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l22 lab=vcmfb}
C {devices/lab_pin.sym} 1320 310 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1320 280 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 280 0 0 {name=Mvbp_feed
W=1
L=8
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 250 2 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 1580 310 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 280 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 280 0 0 {name=Mvcasp_feed
W=1
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 250 2 0 {name=l29 lab=vcasp}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 1840 310 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 280 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 280 0 0 {name=Mcmfb_tail_a
W=1
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 250 2 0 {name=l33 lab=cm_tail_a}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 2100 310 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2100 280 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 280 0 0 {name=Mcmfb_tail_b
W=1
L=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 250 2 0 {name=l37 lab=cm_tail_b}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 2360 310 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2360 280 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 280 0 0 {name=Mcmfb_diode
W=1
L=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 250 2 0 {name=l41 lab=vcmfb}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l42 lab=vcmfb}
C {devices/lab_pin.sym} 2620 310 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2620 280 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1a
W=2
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 2 0 {name=l45 lab=fold_a}
C {devices/lab_pin.sym} -20 60 0 0 {name=l46 lab=inp}
C {devices/lab_pin.sym} 20 90 2 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 20 60 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=M1b
W=2
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 2 0 {name=l49 lab=fold_b}
C {devices/lab_pin.sym} 240 60 0 0 {name=l50 lab=inn}
C {devices/lab_pin.sym} 280 90 2 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 280 60 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=M5a
W=0.42
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 2 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 500 60 0 0 {name=l54 lab=vcasn}
C {devices/lab_pin.sym} 540 90 2 0 {name=l55 lab=sink_a}
C {devices/lab_pin.sym} 540 60 2 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=M5b
W=0.42
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 2 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 760 60 0 0 {name=l58 lab=vcasn}
C {devices/lab_pin.sym} 800 90 2 0 {name=l59 lab=sink_b}
C {devices/lab_pin.sym} 800 60 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=M5r
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l61 lab=vcasn}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l62 lab=vcasn}
C {devices/lab_pin.sym} 1060 90 2 0 {name=l63 lab=replica_n}
C {devices/lab_pin.sym} 1060 60 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=Mcmfb_in1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 2 0 {name=l65 lab=cm_sense}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l66 lab=outp}
C {devices/lab_pin.sym} 1580 90 2 0 {name=l67 lab=cm_tail_a}
C {devices/lab_pin.sym} 1580 60 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=Mcmfb_in2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 30 2 0 {name=l69 lab=cm_ref}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l70 lab=vcm}
C {devices/lab_pin.sym} 1840 90 2 0 {name=l71 lab=cm_tail_a}
C {devices/lab_pin.sym} 1840 60 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 60 0 0 {name=Mcmfb_in3
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 30 2 0 {name=l73 lab=cm_sense}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l74 lab=outn}
C {devices/lab_pin.sym} 2100 90 2 0 {name=l75 lab=cm_tail_b}
C {devices/lab_pin.sym} 2100 60 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 60 0 0 {name=Mcmfb_in4
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 30 2 0 {name=l77 lab=cm_ref}
C {devices/lab_pin.sym} 2320 60 0 0 {name=l78 lab=vcm}
C {devices/lab_pin.sym} 2360 90 2 0 {name=l79 lab=cm_tail_b}
C {devices/lab_pin.sym} 2360 60 2 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3d
W=0.5
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -600 0 0 {name=M3a
W=0.5
L=4
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -570 2 0 {name=l85 lab=fold_a}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 280 -630 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 280 -600 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=M3b
W=0.5
L=4
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 2 0 {name=l89 lab=fold_b}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 540 -630 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 540 -600 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -600 0 0 {name=Mvcasn_feed
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -570 2 0 {name=l93 lab=vcasn}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 800 -630 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 800 -600 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -600 0 0 {name=Mcmfb_load_sense
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -570 2 0 {name=l97 lab=cm_sense}
C {devices/lab_pin.sym} 2060 -600 0 0 {name=l98 lab=cm_sense}
C {devices/lab_pin.sym} 2100 -630 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2100 -600 2 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -600 0 0 {name=Mcmfb_load_ref
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -570 2 0 {name=l101 lab=cm_ref}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l102 lab=cm_ref}
C {devices/lab_pin.sym} 2360 -630 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2360 -600 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=Mcmfb_mirror
W=0.5
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -570 2 0 {name=l105 lab=vcmfb}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l106 lab=cm_sense}
C {devices/lab_pin.sym} 2620 -630 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2620 -600 2 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -380 0 0 {name=M4a
W=0.42
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -350 2 0 {name=l109 lab=outn}
C {devices/lab_pin.sym} 240 -380 0 0 {name=l110 lab=vcasp}
C {devices/lab_pin.sym} 280 -410 2 0 {name=l111 lab=fold_a}
C {devices/lab_pin.sym} 280 -380 2 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -380 0 0 {name=M4b
W=0.42
L=0.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -350 2 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l114 lab=vcasp}
C {devices/lab_pin.sym} 540 -410 2 0 {name=l115 lab=fold_b}
C {devices/lab_pin.sym} 540 -380 2 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -380 0 0 {name=M4r
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -350 2 0 {name=l117 lab=vcasp}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l118 lab=vcasp}
C {devices/lab_pin.sym} 1060 -410 2 0 {name=l119 lab=replica_p}
C {devices/lab_pin.sym} 1060 -380 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=Mlevel_p1
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -570 2 0 {name=l121 lab=stack_p1}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l122 lab=vcasp}
C {devices/lab_pin.sym} 1060 -630 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1060 -600 2 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=Mlevel_p2
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -570 2 0 {name=l125 lab=stack_p2}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l126 lab=vcasp}
C {devices/lab_pin.sym} 1320 -630 2 0 {name=l127 lab=stack_p1}
C {devices/lab_pin.sym} 1320 -600 2 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -600 0 0 {name=Mlevel_p3
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -570 2 0 {name=l129 lab=stack_p3}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l130 lab=vcasp}
C {devices/lab_pin.sym} 1580 -630 2 0 {name=l131 lab=stack_p2}
C {devices/lab_pin.sym} 1580 -600 2 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -820 0 0 {name=Mlevel_p4
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -790 2 0 {name=l133 lab=stack_p4}
C {devices/lab_pin.sym} 1020 -820 0 0 {name=l134 lab=vcasp}
C {devices/lab_pin.sym} 1060 -850 2 0 {name=l135 lab=stack_p3}
C {devices/lab_pin.sym} 1060 -820 2 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -820 0 0 {name=Mlevel_p5
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -790 2 0 {name=l137 lab=replica_p}
C {devices/lab_pin.sym} 1280 -820 0 0 {name=l138 lab=vcasp}
C {devices/lab_pin.sym} 1320 -850 2 0 {name=l139 lab=stack_p4}
C {devices/lab_pin.sym} 1320 -820 2 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=Mlevel_n1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 690 2 0 {name=l141 lab=stack_n1}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l142 lab=vcasn}
C {devices/lab_pin.sym} 1060 750 2 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1060 720 2 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 720 0 0 {name=Mlevel_n2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 690 2 0 {name=l145 lab=stack_n2}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l146 lab=vcasn}
C {devices/lab_pin.sym} 1320 750 2 0 {name=l147 lab=stack_n1}
C {devices/lab_pin.sym} 1320 720 2 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 720 0 0 {name=Mlevel_n3
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 690 2 0 {name=l149 lab=stack_n3}
C {devices/lab_pin.sym} 1540 720 0 0 {name=l150 lab=vcasn}
C {devices/lab_pin.sym} 1580 750 2 0 {name=l151 lab=stack_n2}
C {devices/lab_pin.sym} 1580 720 2 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=Mlevel_n4
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 470 2 0 {name=l153 lab=stack_n4}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l154 lab=vcasn}
C {devices/lab_pin.sym} 1060 530 2 0 {name=l155 lab=stack_n3}
C {devices/lab_pin.sym} 1060 500 2 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=Mlevel_n5
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l157 lab=replica_n}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l158 lab=vcasn}
C {devices/lab_pin.sym} 1320 530 2 0 {name=l159 lab=stack_n4}
C {devices/lab_pin.sym} 1320 500 2 0 {name=l160 lab=vss}
