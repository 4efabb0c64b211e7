v {xschem version=3.4.5 file_version=1.2 written by puctra views}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -300 -480 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -300 -440 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -300 -400 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -300 -320 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=Mdiode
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
C {devices/lab_pin.sym} 20 250 2 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -20 280 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 310 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 280 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=Mtail_in
W=1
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
C {devices/lab_pin.sym} 280 250 2 0 {name=l5 lab=tail_in}
C {devices/lab_pin.sym} 240 280 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 280 310 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 280 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 280 0 0 {name=Mtail_damp
W=1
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
C {devices/lab_pin.sym} 540 250 2 0 {name=l9 lab=tail_damp}
C {devices/lab_pin.sym} 500 280 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 540 310 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 280 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Min_a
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
C {devices/lab_pin.sym} 20 30 2 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 90 2 0 {name=l15 lab=tail_in}
C {devices/lab_pin.sym} 20 60 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=Min_b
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
C {devices/lab_pin.sym} 280 30 2 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 240 60 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 280 90 2 0 {name=l19 lab=tail_in}
C {devices/lab_pin.sym} 280 60 2 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mdamp_a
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
C {devices/lab_pin.sym} 540 30 2 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 540 90 2 0 {name=l23 lab=tail_damp}
C {devices/lab_pin.sym} 540 60 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 60 0 0 {name=Mdamp_b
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
C {devices/lab_pin.sym} 800 30 2 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 760 60 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 800 90 2 0 {name=l27 lab=tail_damp}
C {devices/lab_pin.sym} 800 60 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Msource_p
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
C {devices/lab_pin.sym} 20 -170 2 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -200 0 0 {name=Msource_n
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
C {devices/lab_pin.sym} 280 -170 2 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 280 -230 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 280 -200 2 0 {name=l36 lab=vdd}
