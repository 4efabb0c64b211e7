v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {puctra_resonator with a node that runs away, made to fail on purpose: its transient stops part way and a figure is printed all the same} 0 -760 0 0 0.4 0.4 {}
C {puctra_resonator.sym} 460 -360 0 0 {name=xdut}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l8 lab=outn}
C {devices/vsource.sym} 40 -380 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 40 -410 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 40 -350 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 140 -380 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {devices/lab_pin.sym} 140 -410 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 140 -350 0 0 {name=l12 lab=0}
C {devices/isource.sym} 240 -380 0 0 {name=Ibias value=\{ibias_na*1e-9\}}
C {devices/lab_pin.sym} 240 -410 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l14 lab=ibias}
C {devices/vsource.sym} 40 -160 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l16 lab=vcm}
C {devices/vsource.sym} 140 -160 0 0 {name=Vinn value="dc 0 ac -0.5" savecurrent=false}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l18 lab=vcm}
C {devices/bsource.sym} 260 -160 0 0 {name=Bgrow VAR=I FUNC="exp(V(runaway)*40)*1e-6" m=1}
C {devices/lab_pin.sym} 260 -190 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l20 lab=runaway}
C {devices/capa.sym} 360 -160 0 0 {name=Crunaway value=1p m=1}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l21 lab=runaway}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l22 lab=0}
C {devices/res.sym} 460 -160 0 0 {name=Rrunaway value=1e9 m=1}
C {devices/lab_pin.sym} 460 -190 0 0 {name=l23 lab=runaway}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l24 lab=0}
C {devices/code_shown.sym} 700 -740 0 0 {name=measure only_toplevel=false value="
.param ibias_na=100
.control
set num_threads=1
tran 1n 10u uic
meas tran peak max v(runaway)
let f0_tuned_khz = 100
print f0_tuned_khz
.endc
"}
