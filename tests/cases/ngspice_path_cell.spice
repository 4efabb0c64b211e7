* divider of tests/ngspice_path.test, whose upper resistor follows the corner
.subckt ngspice_path_divider top middle bottom
Rupper top middle {1e6 * upper_scale}
Rlower middle bottom 1e6
.ends
