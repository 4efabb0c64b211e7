v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {puctra_resonator power-up, a 10 us ramp of vdd at the tuned ibias, then a common-mode kick on both node pairs} 0 -760 0 0 0.4 0.4 {}
C {puctra_resonator.sym} 460 -360 0 0 {name=xdut}
C {devices/lab_pin.sym} 460 -460 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l2 lab=0}
C {devices/lab_pin.sym} 420 -460 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 580 -380 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l8 lab=outn}
C {devices/vsource.sym} 40 -380 0 0 {name=Vdd value="dc \{vdd\} pwl(0 0 10u \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 40 -410 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 40 -350 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 140 -380 0 0 {name=Vcm value="dc \{vdd/2\} pwl(0 0 10u \{vdd/2\})" savecurrent=false}
C {devices/lab_pin.sym} 140 -410 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 140 -350 0 0 {name=l12 lab=0}
C {devices/isource.sym} 240 -380 0 0 {name=Ibias value="dc \{ibias_na*1e-9\} pwl(0 0 10u \{ibias_na*1e-9\})"}
C {devices/lab_pin.sym} 240 -410 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 240 -350 0 0 {name=l14 lab=ibias}
C {devices/vsource.sym} 40 -160 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l16 lab=vcm}
C {devices/vsource.sym} 140 -160 0 0 {name=Vinn value="dc 0 ac -0.5" savecurrent=false}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l18 lab=vcm}
C {devices/isource.sym} 280 -160 0 0 {name=Ikick_outp value="dc 0 pulse(0 70n 200u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 280 -190 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 280 -130 0 0 {name=l20 lab=outp}
C {devices/isource.sym} 380 -160 0 0 {name=Ikick_outn value="dc 0 pulse(0 70n 200u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 380 -190 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l22 lab=outn}
C {devices/isource.sym} 480 -160 0 0 {name=Ikick_b_p value="dc 0 pulse(0 70n 200u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 480 -190 0 0 {name=l23 lab=0}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l24 lab=xdut.b_p}
C {devices/isource.sym} 580 -160 0 0 {name=Ikick_b_n value="dc 0 pulse(0 70n 200u 100n 100n 10u 1)"}
C {devices/lab_pin.sym} 580 -190 0 0 {name=l25 lab=0}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l26 lab=xdut.b_n}
C {devices/code_shown.sym} 700 -740 0 0 {name=measure only_toplevel=false value="
.param ibias_na=100
.control
set num_threads=1
* Each analysis opens a new plot that hides the vectors of the last, so what outlives an analysis
* is kept in variables. A measure that finds nothing leaves its vector as it was, so such a measure
* starts at 0 and reads as missing.

* TUNING
* This is the bisection of the ac bench, so that both benches take the same ibias. The sources hold
* their dc values here and ramp only in the transient.
ac dec 100 3k 3meg
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response
let start = f_peak / 1.05
let stop = f_peak * 1.05
ac lin 401 $&start $&stop
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response

set low_na = 30
set high_na = 300
set low_measured = 0
set high_measured = 0
if f_peak lt 100e3
  set low_na = 100
  set low_measured = 1
else
  set high_na = 100
  set high_measured = 1
end
repeat 8
  let middle = sqrt($low_na * $high_na)
  set middle_na = $&middle
  alterparam ibias_na = $middle_na
  reset
  ac lin 3 99.9k 100.1k
  let response = mag(v(outp) - v(outn))
  if response[2] gt response[0]
    set high_na = $middle_na
    set high_measured = 1
  else
    set low_na = $middle_na
    set low_measured = 1
  end
end

* The tuned run counts as one more step, as in the ac bench.
let tuned = sqrt($low_na * $high_na)
set tuned_na = $&tuned
alterparam ibias_na = $tuned_na
reset
ac lin 3 99.9k 100.1k
let response = mag(v(outp) - v(outn))
if response[2] gt response[0]
  set high_measured = 1
else
  set low_measured = 1
end
set in_range = 0
if $low_measured and $high_measured
  set in_range = 1
  let ibias_tuned_na = $tuned_na
  print ibias_tuned_na
else
  echo no peak at 100 kHz from 30 nA to 300 nA
end

* POWER-UP
* vdd, vcm and ibias ramp together over the first 10 us. Equal pulses of 70 nA from 200 us to
* 210 us lift the common mode of each node pair by about 50 mV.
tran 200n 600u 0 200n
let cm_a = (v(outp) + v(outn)) / 2 - v(vcm)
let cm_b = (v(xdut.b_p) + v(xdut.b_n)) / 2 - v(vcm)
* the larger deviation of the two pairs
let worst = (abs(cm_a) + abs(cm_b) + abs(abs(cm_a) - abs(cm_b))) / 2
let startup = 0
meas tran startup when worst=0.01 fall=last from=0 to=200u
meas tran worst_at_kick find worst at=200u
let started = startup gt 0 and worst_at_kick lt 0.01
if started
  let startup_us = startup * 1e6
  print startup_us
else
  echo the common modes are not within 10 mV of vcm at the kick
end

* COMMON-MODE KICK
* Each kick must lift its common mode by at least 25 mV, or the CMFB goes untested.
meas tran a_before find cm_a at=200u
meas tran a_peak max cm_a from=200u to=260u
meas tran b_before find cm_b at=200u
meas tran b_peak max cm_b from=200u to=260u
let kick_a_mv = (a_peak - a_before) * 1e3
let kick_b_mv = (b_peak - b_before) * 1e3
let kicked = kick_a_mv ge 25 and kick_b_mv ge 25
print kick_a_mv kick_b_mv

* LAST 20 CYCLES
* Both common modes must be back within 10 mV of vcm over the last 20 cycles. The differential
* amplitude of node pair A must fall from the first ten cycles to the last ten, since one that
* holds is a limit cycle. Amplitudes under 1 uV, the default vntol, are not resolved and pass.
meas tran worst_late max worst from=400u to=600u
let difference = v(outp) - v(outn)
meas tran early_high max difference from=400u to=500u
meas tran early_low min difference from=400u to=500u
meas tran late_high max difference from=500u to=600u
meas tran late_low min difference from=500u to=600u
let early = (early_high - early_low) / 2
let late = (late_high - late_low) / 2
let quiet = late lt early or late lt 1e-6

* FIGURES
let common_a = (v(outp) + v(outn)) / 2
let common_b = (v(xdut.b_p) + v(xdut.b_n)) / 2
meas tran a_end find common_a at=600u
meas tran b_end find common_b at=600u
let cm_a_v = a_end
let cm_b_v = b_end
print cm_a_v cm_b_v
let settled = 0
if $in_range and started and kicked and worst_late lt 0.01 and quiet
  let settled = 1
end
print settled
.endc
"}
