* divider bench of tests/ngspice_path.test that prints a figure as nan
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
.control
set num_threads=1
op
echo middle_v = nan
.endc
.end
