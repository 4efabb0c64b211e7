* written by make benches from xschem/ac_tb.sch
**.subckt ac_tb
xdut vdd 0 ibias vcm inp inn outp outn puctra_resonator
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ibias vdd ibias {ibias_na*1e-9}
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac -0.5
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
* is kept in variables. A measure that finds nothing leaves its vector as it was, so each crossing
* starts at 0 and reads as missing.

* DESIGN FREQUENCY AND TUNING RANGE
* The .csparam vectors stay visible in every plot, but reset evaluates them again after each
* alterparam, so the starting ibias is kept in a variable before the first one.
* The coarse sweep runs from 0.03 f0 to 30 f0, and a tuning step looks 0.1% either side of f0.
set start_na = $&ibias_start_na
set range_low_na = $&ibias_low_na
set range_high_na = $&ibias_high_na
set f0 = $&f0_hz
let limit = f0_hz * 0.03
set sweep_low = $&limit
let limit = f0_hz * 30
set sweep_high = $&limit
let limit = f0_hz * 0.999
set step_low = $&limit
let limit = f0_hz * 1.001
set step_high = $&limit

* RESPONSE AT THE STARTING IBIAS
* A peak counts as found when the response falls 3 dB on each side of it within the sweep. Each
* crossing is the last of its kind in the sweep and must lie on its side of the peak. A window
* that starts at the peak is avoided, since ngspice misplaces a crossing in the grid step next to
* the window's start.
ac dec 100 $sweep_low $sweep_high
let response = mag(v(outp) - v(outn))
meas ac peak max response
meas ac f_peak max_at response
let corner = peak / sqrt(2)
let f_low = 0
let f_high = 0
meas ac f_low when response=corner rise=last
meas ac f_high when response=corner fall=last
let found = f_low gt 0 and f_low lt f_peak and f_high gt f_peak
set found = $&found
let start = f_peak / 1.05
let stop = f_peak * 1.05
ac lin 401 $&start $&stop
let response = mag(v(outp) - v(outn))
meas ac f_peak max_at response
if $found
  let f0_at_100n_khz = f_peak / 1e3
  print f0_at_100n_khz
else
  echo no peak with a 3 dB fall on each side at $start_na nA
end

* TUNING
* The run at the starting ibias splits the range, and eight halvings of the rest leave a bracket
* under 0.5%, whose middle is the tuned ibias. That holds for a range from 0.3 to 3 times the
* starting ibias, as the proof case's 30 nA to 300 nA around 100 nA.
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

* TUNED OPERATING POINT
let tuned = sqrt($low_na * $high_na)
set tuned_na = $&tuned
alterparam ibias_na = $tuned_na
reset
op
let supply = -i(Vdd) * 1e6
set supply_ua = $&supply

* SYSTEMATIC OFFSET
* Both inputs sit at vcm, so the differential voltage of each node pair at the operating point is
* its output offset.
let offset_a = abs(v(outp) - v(outn)) * 1e3
let offset_b = abs(v(xdut.b_p) - v(xdut.b_n)) * 1e3
set offset_a_mv = $&offset_a
set offset_b_mv = $&offset_b

* COMMON MODE AT F0
* The input is purely differential and vcm carries no signal, so half the sum of a pair is its
* common-mode response.
ac lin 1 $f0 $f0
let differential_a = mag(v(outp) - v(outn))
let differential_b = mag(v(xdut.b_p) - v(xdut.b_n))
let common_a = mag(v(outp) + v(outn)) / 2
let common_b = mag(v(xdut.b_p) + v(xdut.b_n)) / 2
set responding = 0
if differential_a gt 0 and differential_b gt 0
  let ratio_a = common_a / differential_a
  let ratio_b = common_b / differential_b
  set cm_to_dm_a = $&ratio_a
  set cm_to_dm_b = $&ratio_b
  set responding = 1
end

* Q AT F0
ac dec 100 $sweep_low $sweep_high
let response = mag(v(outp) - v(outn))
meas ac peak max response
meas ac f_peak max_at response
let corner = peak / sqrt(2)
let f_low = 0
let f_high = 0
meas ac f_low when response=corner rise=last
meas ac f_high when response=corner fall=last
let found = f_low gt 0 and f_low lt f_peak and f_high gt f_peak

* The zoom spans three coarse widths in 4000 steps, so one step moves Q by less than 0.1% while
* the coarse width is within a third of the true one.
if found
  let width = f_high - f_low
  let start = f_low - width
  if start lt f_low / 2
    let start = f_low / 2
  end
  let stop = f_high + width
  ac lin 4001 $&start $&stop
  let response = mag(v(outp) - v(outn))
  meas ac peak max response
  meas ac f_peak max_at response
  let corner = peak / sqrt(2)
  let f_low = 0
  let f_high = 0
  meas ac f_low when response=corner rise=last
  meas ac f_high when response=corner fall=last
  let found = f_low gt 0 and f_low lt f_peak and f_high gt f_peak
end

* FIGURES AT F0
* The tuned run counts as one more step. f0 lies inside the range only when some run has seen
* the peak on each side of it.
if f_peak lt f0_hz
  set low_measured = 1
else
  set high_measured = 1
end
let q_in_window = 0
if found and $low_measured and $high_measured
  let ibias_tuned_na = $tuned_na
  let f0_tuned_khz = f_peak / 1e3
  let q_100k = f_peak / (f_high - f_low)
  let idd_ua = $supply_ua
  let q_in_window = q_100k ge 8 and q_100k le 12.5
  print ibias_tuned_na f0_tuned_khz q_100k idd_ua
  let offset_a_mv = $offset_a_mv
  let offset_b_mv = $offset_b_mv
  let offset_mv = (offset_a_mv + offset_b_mv + abs(offset_a_mv - offset_b_mv)) / 2
  print offset_a_mv offset_b_mv offset_mv
  if $responding
    let cm_to_dm_a = $cm_to_dm_a
    let cm_to_dm_b = $cm_to_dm_b
    let cm_to_dm = (cm_to_dm_a + cm_to_dm_b + abs(cm_to_dm_a - cm_to_dm_b)) / 2
    print cm_to_dm_a cm_to_dm_b cm_to_dm
  else
    echo a node pair has no differential response at $f0 Hz
  end
else
  echo no peak with a 3 dB fall on each side at $f0 Hz from $range_low_na nA to $range_high_na nA
end
print q_in_window
.endc


**** end user architecture code
**.ends
.end
