* divider bench of tests/ngspice_path.test that leaves ngspice its default threads
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
.control
op
let middle_v = v(middle)
print middle_v
.endc
.end
