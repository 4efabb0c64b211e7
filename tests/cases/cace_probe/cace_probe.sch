v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode-connected nfet_01v8, W 1 um L 1 um, the cell of the CACE probe} -300 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -80 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -300 -40 0 0 {name=p2 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode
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
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=s}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=s}
