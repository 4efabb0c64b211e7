v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {puctra_resonator ringdown, tuned to f0_hz by the bisection of the ac bench, then rung by a five-cycle burst at f0_hz and left to decay} 0 -760 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 40 -160 0 0 {name=Vinp value="dc 0 ac 0.5 sin(0 2.5m \{f0_hz\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l16 lab=burst_p}
C {devices/vsource.sym} 140 -160 0 0 {name=Vinn value="dc 0 ac -0.5 sin(0 -2.5m \{f0_hz\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l18 lab=burst_n}
C {devices/vsource.sym} 40 -40 0 0 {name=Vinp_stop value="sin(0 -2.5m \{f0_hz\} \{5/f0_hz\})" savecurrent=false}
C {devices/lab_pin.sym} 40 -70 0 0 {name=l19 lab=burst_p}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l20 lab=vcm}
C {devices/vsource.sym} 140 -40 0 0 {name=Vinn_stop value="sin(0 2.5m \{f0_hz\} \{5/f0_hz\})" savecurrent=false}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l21 lab=burst_n}
C {devices/lab_pin.sym} 140 -10 0 0 {name=l22 lab=vcm}
C {devices/code_shown.sym} 700 -740 0 0 {name=measure only_toplevel=false value="
.param ibias_na=100
.param f0_hz=100e3
.param ibias_low_na=30
.param ibias_high_na=300
.csparam ibias_start_na=\{ibias_na\}
.csparam f0_hz=\{f0_hz\}
.csparam ibias_low_na=\{ibias_low_na\}
.csparam ibias_high_na=\{ibias_high_na\}
.control
set num_threads=1
* Each analysis opens a new plot that hides the vectors of the last, so what outlives an analysis
* is kept in variables.

* DESIGN FREQUENCY AND TUNING RANGE
* These are the ac bench's, with its reason to keep the starting ibias before the first alterparam.
set start_na = $&ibias_start_na
set range_low_na = $&ibias_low_na
set range_high_na = $&ibias_high_na
let limit = f0_hz * 0.03
set sweep_low = $&limit
let limit = f0_hz * 30
set sweep_high = $&limit
let limit = f0_hz * 0.999
set step_low = $&limit
let limit = f0_hz * 1.001
set step_high = $&limit

* RESPONSE AT THE STARTING IBIAS
ac dec 100 $sweep_low $sweep_high
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response
let start = f_peak / 1.05
let stop = f_peak * 1.05
ac lin 401 $&start $&stop
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response

* TUNING
* The run at the starting ibias splits the range, and eight halvings of the rest leave a bracket
* under 0.5%, whose middle is the tuned ibias.
* A step needs only the side of f0 that the peak is on, which the slope of the response there
* tells in one short analysis.
set low_na = $range_low_na
set high_na = $range_high_na
set low_measured = 0
set high_measured = 0
if f_peak lt f0_hz
  set low_na = $start_na
  set low_measured = 1
else
  set high_na = $start_na
  set high_measured = 1
end
repeat 8
  let middle = sqrt($low_na * $high_na)
  set middle_na = $&middle
  alterparam ibias_na = $middle_na
  reset
  ac lin 3 $step_low $step_high
  let response = mag(v(outp) - v(outn))
  if response[2] gt response[0]
    set high_na = $middle_na
    set high_measured = 1
  else
    set low_na = $middle_na
    set low_measured = 1
  end
end

* TUNED IBIAS
* The tuned ibias counts as one more step, and f0 lies inside the range only when some run has
* seen the peak on each side of it.
let tuned = sqrt($low_na * $high_na)
set tuned_na = $&tuned
alterparam ibias_na = $tuned_na
reset
ac lin 3 $step_low $step_high
let response = mag(v(outp) - v(outn))
if response[2] gt response[0]
  set high_measured = 1
else
  set low_measured = 1
end
if $low_measured and $high_measured
  let ibias_tuned_na = $tuned_na
  print ibias_tuned_na
else
  echo no tuning to $&f0_hz Hz from $range_low_na nA to $range_high_na nA
end

* RINGDOWN
* The burst is five cycles of 5 mV peak differential at f0. Each stop source repeats its burst
* source five cycles later with the opposite sign, so the drive ends at a zero of the sine.
* The waveform is taken from its level at rest, so that an offset between the outputs does not
* move the zero crossings of a small late cycle.
op
let rest = v(outp) - v(outn)
set rest_v = $&rest
* The run keeps the 25 cycles after the burst, five more than the fit takes, with 200 steps or
* more in each cycle.
let limit = 1 / (200 * f0_hz)
set tran_step = $&limit
let limit = 5 / f0_hz
set tran_start = $&limit
let limit = 30 / f0_hz
set tran_stop = $&limit
tran $tran_step $tran_stop $tran_start $tran_step
let ringdown = v(outp) - v(outn) - ($rest_v)
wrdata ringdown.txt ringdown
.endc
"}
