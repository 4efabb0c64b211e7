v {xschem version=3.4.5 file_version=1.2 written by puctra views}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -300 -440 0 0 {name=p5 lab=ref_a}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=ref_b}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=ref_gq}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mdiode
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
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=Mmirror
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
C {devices/lab_pin.sym} 280 250 2 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 240 280 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 280 310 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 280 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mpdiode
W=0.5
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=Mref_a
W=0.5
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -170 2 0 {name=l13 lab=ref_a}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 280 -230 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 -200 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=Mref_b
W=0.5
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l17 lab=ref_b}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 540 -230 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 540 -200 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=Mref_gq
W=0.5
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -170 2 0 {name=l21 lab=ref_gq}
C {devices/lab_pin.sym} 760 -200 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 800 -230 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 800 -200 2 0 {name=l24 lab=vdd}
