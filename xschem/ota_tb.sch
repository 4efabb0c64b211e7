v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {puctra_ota open loop, DC servo on the differential input, 2 pF per output as in the resonator} 0 -760 0 0 0.4 0.4 {}
C {puctra_ota.sym} 460 -360 0 0 {name=xdut}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l6 lab=inn}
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
C {devices/capa.sym} 680 -300 0 0 {name=Cload_p value=2p m=1}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l16 lab=0}
C {devices/capa.sym} 780 -300 0 0 {name=Cload_n value=2p m=1}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 780 -270 0 0 {name=l18 lab=0}
C {devices/isource.sym} 880 -300 0 0 {name=Ikick_p value="dc 0 pulse(0 70n 20u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l20 lab=outp}
C {devices/isource.sym} 980 -300 0 0 {name=Ikick_n value="dc 0 pulse(0 70n 20u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l22 lab=outn}
C {devices/vsource.sym} 40 -160 0 0 {name=Vid value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l23 lab=id}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l24 lab=0}
C {devices/bsource.sym} 160 -160 0 0 {name=Bservo VAR=V FUNC="-(V(outp)-V(outn))" m=1}
C {devices/lab_pin.sym} 160 -190 0 0 {name=l25 lab=servo}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l26 lab=0}
C {devices/res.sym} 260 -190 1 0 {name=Rservo value=1e9 m=1}
C {devices/lab_pin.sym} 230 -190 0 0 {name=l27 lab=servo}
C {devices/lab_pin.sym} 290 -190 0 1 {name=l28 lab=servo_f}
C {devices/capa.sym} 320 -160 0 0 {name=Cservo value=1 m=1}
C {devices/lab_pin.sym} 320 -190 0 0 {name=l29 lab=servo_f}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l30 lab=0}
C {devices/bsource.sym} 420 -160 0 0 {name=Binp VAR=V FUNC="V(vcm)+V(id)/2+V(servo_f)/2" m=1}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l32 lab=0}
C {devices/bsource.sym} 540 -160 0 0 {name=Binn VAR=V FUNC="V(vcm)-V(id)/2-V(servo_f)/2" m=1}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l33 lab=inn}
C {devices/lab_pin.sym} 540 -130 0 0 {name=l34 lab=0}
C {devices/code_shown.sym} 700 -740 0 0 {name=measure only_toplevel=false value="
.param ibias_na=100
.control
set num_threads=1

* OPERATING POINT
op
let vsd_fold_a = v(vdd) - v(xdut.fold_a)
let vsd_fold_b = v(vdd) - v(xdut.fold_b)
let vsd_fold_v = vsd_fold_a
if vsd_fold_b lt vsd_fold_a
  let vsd_fold_v = vsd_fold_b
end
let v_tail_v = v(xdut.tail)
let v_sink_v = v(xdut.sink_a)
let idd_ua = -i(Vdd) * 1e6
let vout_cm_v = (v(outp) + v(outn)) / 2
print vsd_fold_v v_tail_v v_sink_v idd_ua vout_cm_v

* OPEN-LOOP RESPONSE
* p2 is the single pole that gives the excess phase seen at 1 MHz, which is what lifts Q in the resonator.
ac dec 200 1m 10g
let gain_db = db(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac dc_gain_db find gain_db at=1m
meas ac ugf when gain_db=0
meas ac phase_ugf find phase at=ugf
meas ac phase_1meg find phase at=1e6
let ugf_khz = ugf / 1e3
let phase_margin_deg = 180 + phase_ugf
let p2_mhz = 1 / tan(-(phase_1meg + 90) * pi / 180)
print dc_gain_db ugf_khz phase_margin_deg p2_mhz

* COMMON-MODE KICK
tran 50n 200u
let vocm = (v(outp) + v(outn)) / 2
meas tran cm_before find vocm at=19u
meas tran cm_peak max vocm from=20u to=60u
let cm_kick = cm_peak - cm_before
let cm_norm = abs(vocm - cm_before) / cm_kick
meas tran cm_settle when cm_norm=0.01 fall=last
meas tran cm_late max cm_norm from=150u to=200u
let cm_kick_mv = cm_kick * 1e3
let cm_settle_us = (cm_settle - 30u) * 1e6
* A kick under 25 mV leaves the loop untested, so it cannot count as settled.
let cm_settled = 0
if cm_late lt 0.01 and cm_kick_mv ge 25
  let cm_settled = 1
end
print cm_kick_mv cm_settle_us cm_settled
.endc
"}
