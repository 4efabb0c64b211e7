* written by make benches from xschem/ota_tb.sch
**.subckt ota_tb
xdut vdd 0 ibias vcm inp inn outp outn puctra_ota
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias {ibias_na*1e-9}
Cload_p outp 0 2p m=1
Cload_n outn 0 2p m=1
Ikick_p 0 outp dc 0 pulse(0 70n 20u 100n 100n 10u 1)
Ikick_n 0 outn dc 0 pulse(0 70n 20u 100n 100n 10u 1)
Vid id 0 dc 0 ac 1
Bservo servo 0 V = -(V(outp)-V(outn)) m=1
Rservo servo_f servo 1e9 m=1
Cservo servo_f 0 1 m=1
Binp inp 0 V = V(vcm)+V(id)/2+V(servo_f)/2 m=1
Binn inn 0 V = V(vcm)-V(id)/2-V(servo_f)/2 m=1
**** begin user architecture code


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


**** end user architecture code
**.ends
.end
