* divider bench of tests/ngspice_path.test whose transient stops part way, with its figure printed after
xdut vdd middle 0 ngspice_path_divider
Vdd vdd 0 {vdd}
Bgrow 0 runaway I = exp(V(runaway)*40)*1e-6
Crunaway runaway 0 1p
Rrunaway runaway 0 1e9
.control
set num_threads=1
op
let middle_v = v(middle)
print middle_v
tran 1n 10u uic
.endc
.end
