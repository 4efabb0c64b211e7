* divider bench of tests/ngspice_path.test that prints its figure and exits with status 3
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
let middle_v = v(middle)
print middle_v
quit 3
.endc
.end
