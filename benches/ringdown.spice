* written by make benches from xschem/ringdown_tb.sch
**.subckt ringdown_tb
xdut vdd 0 ibias vcm inp inn outp outn puctra_resonator
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias {ibias_na*1e-9}
Vinp inp burst_p dc 0 ac 0.5 sin(0 2.5m {f0_hz} 0)
Vinn inn burst_n dc 0 ac -0.5 sin(0 -2.5m {f0_hz} 0)
Vinp_stop burst_p vcm sin(0 -2.5m {f0_hz} {5/f0_hz})
Vinn_stop burst_n vcm sin(0 2.5m {f0_hz} {5/f0_hz})
**** begin user architecture code


.param ibias_na=100
.param f0_hz=100e3
.param ibias_low_na=30
.param ibias_high_na=300
.csparam ibias_start_na={ibias_na}
.csparam f0_hz={f0_hz}
.csparam ibias_low_na={ibias_low_na}
.csparam ibias_high_na={ibias_high_na}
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


**** end user architecture code
**.ends
.end
