* written by make benches from xschem/ringdown_tb.sch
**.subckt ringdown_tb
xdut vdd 0 ibias vcm inp inn outp outn puctra_resonator
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias {ibias_na*1e-9}
Vinp inp burst_p dc 0 ac 0.5 sin(0 2.5m 100k 0)
Vinn inn burst_n dc 0 ac -0.5 sin(0 -2.5m 100k 0)
Vinp_stop burst_p vcm sin(0 -2.5m 100k 50u)
Vinn_stop burst_n vcm sin(0 2.5m 100k 50u)
**** begin user architecture code


.param ibias_na=100
.control
set num_threads=1
* Each analysis opens a new plot that hides the vectors of the last, so what outlives an analysis
* is kept in variables.

* RESPONSE AT 100 NA
ac dec 100 3k 3meg
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response
let start = f_peak / 1.05
let stop = f_peak * 1.05
ac lin 401 $&start $&stop
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response

* TUNING
* The run at 100 nA splits the range, and eight halvings of the rest leave a bracket under 0.5%,
* whose middle is the tuned ibias.
* A step needs only the side of 100 kHz that the peak is on, which the slope of the response
* there tells in one short analysis.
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

* TUNED IBIAS
* The tuned ibias counts as one more step, and 100 kHz lies inside the range only when some run
* has seen the peak on each side of it.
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
if $low_measured and $high_measured
  let ibias_tuned_na = $tuned_na
  print ibias_tuned_na
else
  echo no tuning to 100 kHz from 30 nA to 300 nA
end

* RINGDOWN
* The burst is five cycles of 5 mV peak differential. Each stop source repeats its burst source
* 50 us later with the opposite sign, so the drive ends at a zero of the sine.
* The waveform is taken from its level at rest, so that an offset between the outputs does not
* move the zero crossings of a small late cycle.
op
let rest = v(outp) - v(outn)
set rest_v = $&rest
* The run keeps the 25 cycles after the burst, five more than the fit takes, with 200 steps or
* more in each cycle.
tran 50n 300u 50u 50n
let ringdown = v(outp) - v(outn) - ($rest_v)
wrdata ringdown.txt ringdown
.endc


**** end user architecture code
**.ends
.end
