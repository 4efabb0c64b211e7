* corners of tests/ngspice_path.test, which scale the upper resistor of the divider
.lib tt
.param upper_scale=1
.endl tt

.lib slow
.param upper_scale=3
.endl slow
