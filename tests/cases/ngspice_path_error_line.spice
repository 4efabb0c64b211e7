* divider bench of tests/ngspice_path.test that prints an error of its own beside a good figure
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
let middle_v = v(middle)
print middle_v
echo Error: a line as ngspice prints on a fault
.endc
.end
