* divider bench of tests/ngspice_path.test
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
.control
set num_threads=1

* A measure that finds nothing, as a bench's may, before the figures.
dc Vdd 0 1 0.5
meas dc never_v when v(middle)=5

op
let middle_v = v(middle)
let seeded_v = v(middle) * $seed
print middle_v seeded_v
.endc
.end
