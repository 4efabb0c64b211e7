<!-- written by puctra sweep from tests/cases/sweep_grid.tcl -->
# Sweep of the resonator's specification

Each row is one specification of tests/cases/sweep_grid.tcl, sized as `puctra size` sizes it, with the proof case's kit, supply and wiring and the tool's own choice of ibias and bias unit. A sized row gives the block's predictions at tt, and a stopped row the stop that the tool names. Of 120 specifications, 16 sized and 104 stopped.

| f0, kHz | Q | delta | load, pF | outcome | ibias, nA | bias unit, nA | input W, um | input L, um | input m | damping W, um | damping L, um | damping tail, units | I4, nA | gain, V/V | p2, MHz | f0 at ibias, kHz | Q at f0 | supply at the tuned ibias, uA | stop |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 15 | 3 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 3 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 3 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 3 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 3 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 4.497 MHz: the cascode iteration's loop gain 0.937 passes 0.5 (rule loop_gain_limit), and 0.899 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 12 | 0.08 | 1.5 | sized | 21.6 | 1.08 | 0.89 | 1 | 1 | 0.43 | 40 | 2 | 64.8 | 1932 | 9.093 | 14.81 | 11.65 | 0.4768 |  |
| 15 | 12 | 0.08 | 3 | sized | 43.2 | 2.16 | 1.79 | 1 | 1 | 0.58 | 24 | 2 | 51.84 | 4208 | 9.384 | 14.93 | 11.57 | 0.5601 |  |
| 15 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 12 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 12 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 15 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 1.962 passes 0.5 (rule loop_gain_limit), and 1.902 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 0.955 passes 0.5 (rule loop_gain_limit), and 0.895 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 0.512 passes 0.5 (rule loop_gain_limit), and 0.452 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 6.247 MHz: the cascode iteration's loop gain 1.303 passes 0.5 (rule loop_gain_limit), and 1.257 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 6.247 MHz: the cascode iteration's loop gain 0.637 passes 0.5 (rule loop_gain_limit), and 0.591 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 15 | 25 | 0.12 | 3 | sized | 43.2 | 2.16 | 1.79 | 1 | 1 | 0.46 | 48 | 1 | 77.76 | 3038 | 11.71 | 14.89 | 23.82 | 0.6876 |  |
| 45 | 3 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 3 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 3 | 0.08 | 3 | sized | 129.6 | 16.2 | 2.59 | 1 | 3 | 14.76 | 8 | 3 | 129.6 | 6253 | 6.568 | 44.47 | 2.97 | 1.869 |  |
| 45 | 3 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 3 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: the stack of 5 did not settle at ss, -40 C within 50 passes (rule iteration_limit) |
| 45 | 6 | 0.08 | 0.7 | sized | 30.24 | 1.89 | 1.25 | 1 | 1 | 0.98 | 8 | 3 | 83.16 | 2066 | 12.07 | 44.21 | 5.85 | 0.6464 |  |
| 45 | 6 | 0.08 | 1.5 | sized | 64.8 | 4.05 | 2 | 1 | 2 | 3.64 | 8 | 3 | 81 | 3930 | 11.45 | 45.09 | 5.896 | 0.8731 |  |
| 45 | 6 | 0.08 | 3 | sized | 129.6 | 8.1 | 2 | 1 | 3 | 5.26 | 8 | 3 | 129.6 | 5979 | 11.7 | 44.66 | 5.869 | 1.583 |  |
| 45 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 45 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 13.49 MHz: the cascode iteration's loop gain 1.011 passes 0.5 (rule loop_gain_limit), and 0.935 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 13.49 MHz: the cascode iteration's loop gain 0.518 passes 0.5 (rule loop_gain_limit), and 0.442 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 12 | 0.08 | 3 | sized | 129.6 | 6.48 | 2 | 1 | 3 | 0.64 | 8 | 2 | 181.4 | 3634 | 18.27 | 45.02 | 11.77 | 1.788 |  |
| 45 | 12 | 0.12 | 0.7 | sized | 30.24 | 3.78 | 1.25 | 1 | 1 | 0.44 | 128 | 1 | 90.72 | 1931 | 14.9 | 41.95 | 12.24 | 0.7866 |  |
| 45 | 12 | 0.12 | 1.5 | sized | 64.8 | 8.1 | 2 | 1 | 2 | 0.48 | 56 | 1 | 97.2 | 3333 | 13.71 | 45.03 | 11.69 | 1.069 |  |
| 45 | 12 | 0.12 | 3 | sized | 129.6 | 16.2 | 2.59 | 1 | 3 | 0.55 | 32 | 1 | 129.6 | 5877 | 13.2 | 45.42 | 11.62 | 1.83 |  |
| 45 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 2.101 passes 0.5 (rule loop_gain_limit), and 1.978 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 1.060 passes 0.5 (rule loop_gain_limit), and 0.936 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 0.600 passes 0.5 (rule loop_gain_limit), and 0.476 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 18.74 MHz: the cascode iteration's loop gain 1.404 passes 0.5 (rule loop_gain_limit), and 1.298 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 18.74 MHz: the cascode iteration's loop gain 0.720 passes 0.5 (rule loop_gain_limit), and 0.614 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 45 | 25 | 0.12 | 3 | sized | 129.6 | 6.48 | 2 | 1 | 3 | 0.47 | 16 | 1 | 311 | 2298 | 22 | 44.97 | 24.62 | 2.451 |  |
| 150 | 3 | 0.08 | 0.7 | sized | 100.8 | 12.6 | 2.02 | 1 | 3 | 11.28 | 8 | 3 | 151.2 | 3362 | 16.6 | 138.7 | 3.183 | 1.799 |  |
| 150 | 3 | 0.08 | 1.5 | sized | 216 | 27 | 4.32 | 1 | 3 | 24.6 | 8 | 3 | 216 | 5801 | 15.01 | 138.7 | 3.207 | 3.33 |  |
| 150 | 3 | 0.08 | 3 | sized | 432 | 54 | 8.64 | 1 | 3 | 49.28 | 8 | 3 | 432 | 5898 | 14.99 | 138.6 | 3.207 | 6.663 |  |
| 150 | 3 | 0.12 | 0.7 | sized | 100.8 | 25.2 | 4.03 | 1 | 2 | 0.47 | 8 | 2 | 100.8 | 4641 | 11.8 | 150.4 | 2.891 | 1.81 |  |
| 150 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: no stack of up to 20 devices keeps 0.37 V at the cold corners (rule stack_limit) |
| 150 | 3 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: the stack of 5 did not settle at ss, -40 C within 50 passes (rule iteration_limit) |
| 150 | 6 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 22.49 MHz: the cascode iteration's loop gain 0.503 passes 0.5 (rule loop_gain_limit), and 0.391 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 6 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 216.16 nA is predicted at 179.71 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 3.4400 uS against the 2.8274 uS that f0 needs, since I1 of 135.1 nA is a whole number of PMOS units of 27.02 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 4 devices of W 2.16 um (rule input_unit) |
| 150 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 432.32 nA is predicted at 179.66 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 6.8803 uS against the 5.6549 uS that f0 needs, since I1 of 270.2 nA is a whole number of PMOS units of 54.04 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 4 devices of W 4.32 um (rule input_unit) |
| 150 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 100.8 nA is predicted at 285.16 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 2.5935 uS against the 1.3195 uS that f0 needs, since I1 of 100.8 nA is a whole number of PMOS units of 50.4 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 2.8 um (rule input_unit) |
| 150 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 216 nA is predicted at 288.23 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 5.5576 uS against the 2.8274 uS that f0 needs, since I1 of 216 nA is a whole number of PMOS units of 108 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 6 um (rule input_unit) |
| 150 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 432 nA is predicted at 288.05 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 11.1152 uS against the 5.6549 uS that f0 needs, since I1 of 432 nA is a whole number of PMOS units of 216 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 12 um (rule input_unit) |
| 150 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.97 MHz: the cascode iteration's loop gain 1.138 passes 0.5 (rule loop_gain_limit), and 0.982 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.97 MHz: the cascode iteration's loop gain 0.627 passes 0.5 (rule loop_gain_limit), and 0.470 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 12 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.97 MHz: the cascode iteration's loop gain 0.586 passes 0.5 (rule loop_gain_limit), and 0.430 of it is the drain of the folding source (fold) in PMOS units of W 0.91 um (rule mirror_p) |
| 150 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 29.98 MHz: the cascode iteration's loop gain 0.778 passes 0.5 (rule loop_gain_limit), and 0.646 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 12 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 220.4 nA is predicted at 175.12 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 3.3594 uS against the 2.8274 uS that f0 needs, since I1 of 132.2 nA is a whole number of PMOS units of 22.04 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 4 devices of W 2 um (rule input_unit) |
| 150 | 12 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 440.8 nA is predicted at 177.06 kHz, outside 10% of 150 kHz, and the input pair (input) sets it with gm1 of 6.7460 uS against the 5.6549 uS that f0 needs, since I1 of 264.5 nA is a whole number of PMOS units of 44.08 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 5 devices of W 3.53 um (rule input_unit) |
| 150 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 2.447 passes 0.5 (rule loop_gain_limit), and 2.214 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 1.294 passes 0.5 (rule loop_gain_limit), and 1.061 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 1.213 passes 0.5 (rule loop_gain_limit), and 0.980 of it is the drain of the folding source (fold) in PMOS units of W 0.92 um (rule mirror_p) |
| 150 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 62.47 MHz: the cascode iteration's loop gain 1.578 passes 0.5 (rule loop_gain_limit), and 1.384 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 62.47 MHz: the cascode iteration's loop gain 0.857 passes 0.5 (rule loop_gain_limit), and 0.663 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um (rule mirror_p) |
| 150 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 62.47 MHz: the cascode iteration's loop gain 0.806 passes 0.5 (rule loop_gain_limit), and 0.613 of it is the drain of the folding source (fold) in PMOS units of W 0.92 um (rule mirror_p) |
| 450 | 3 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 311.12 nA is predicted at 629.20 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 5.9942 uS against the 3.9584 uS that f0 needs, since I1 of 233.3 nA is a whole number of PMOS units of 77.78 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 6.22 um (rule input_unit) |
| 450 | 3 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 666.56 nA is predicted at 630.32 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 12.8422 uS against the 8.4823 uS that f0 needs, since I1 of 499.9 nA is a whole number of PMOS units of 166.6 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 13.33 um (rule input_unit) |
| 450 | 3 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 1333.6 nA is predicted at 630.50 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 25.6948 uS against the 16.9646 uS that f0 needs, since I1 of 1000 nA is a whole number of PMOS units of 333.4 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 26.67 um (rule input_unit) |
| 450 | 3 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 302.56 nA is predicted at 594.79 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 7.7846 uS against the 3.9584 uS that f0 needs, since I1 of 302.6 nA is a whole number of PMOS units of 151.3 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 8.4 um (rule input_unit). Q at f0 is predicted at 4.182, outside 2.64 to 3.36, and node pair A, which carries puctra_gq, sets it with 2.9223 pF a node against 1.4848 pF on pair B, which moves Q by 1.402. The largest device on pair A is puctra_gq's damping (Mdamp_a, drain and gate) 1385 fF |
| 450 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 648.4 nA is predicted at 594.80 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 16.6832 uS against the 8.4823 uS that f0 needs, since I1 of 648.4 nA is a whole number of PMOS units of 324.2 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 18.02 um (rule input_unit). Q at f0 is predicted at 4.206, outside 2.64 to 3.36, and node pair A, which carries puctra_gq, sets it with 6.2756 pF a node against 3.1755 pF on pair B, which moves Q by 1.405. The largest device on pair A is puctra_gq's damping (Mdamp_a, drain and gate) 2986 fF |
| 450 | 3 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: f0 at ibias 1296.8 nA is predicted at 594.48 kHz, outside 10% of 450 kHz, and the input pair (input) sets it with gm1 of 33.3667 uS against the 16.9646 uS that f0 needs, since I1 of 1297 nA is a whole number of PMOS units of 648.4 nA (rule pmos_unit_units) at up to 0.88 of the peak gm/ID (rule input_peak_share), in 3 devices of W 36.04 um (rule input_unit). Q at f0 is predicted at 4.194, outside 2.64 to 3.36, and node pair A, which carries puctra_gq, sets it with 12.5561 pF a node against 6.3553 pF on pair B, which moves Q by 1.405. The largest device on pair A is puctra_gq's damping (Mdamp_a, drain and gate) 5973 fF |
| 450 | 6 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 67.46 MHz: the cascode iteration's loop gain 0.867 passes 0.5 (rule loop_gain_limit), and 0.658 of it is the drain of the folding source (fold) in PMOS units of W 0.8 um (rule mirror_p) |
| 450 | 6 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 67.46 MHz: the cascode iteration's loop gain 0.869 passes 0.5 (rule loop_gain_limit), and 0.660 of it is the drain of the folding source (fold) in PMOS units of W 1.72 um (rule mirror_p) |
| 450 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 67.46 MHz: the cascode iteration's loop gain 0.871 passes 0.5 (rule loop_gain_limit), and 0.662 of it is the drain of the folding source (fold) in PMOS units of W 3.45 um (rule mirror_p) |
| 450 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.98 MHz: the cascode iteration's loop gain 0.583 passes 0.5 (rule loop_gain_limit), and 0.427 of it is the drain of the folding source (fold) in PMOS units of W 0.79 um (rule mirror_p) |
| 450 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.98 MHz: the cascode iteration's loop gain 0.585 passes 0.5 (rule loop_gain_limit), and 0.429 of it is the drain of the folding source (fold) in PMOS units of W 1.7 um (rule mirror_p) |
| 450 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.98 MHz: the cascode iteration's loop gain 0.586 passes 0.5 (rule loop_gain_limit), and 0.430 of it is the drain of the folding source (fold) in PMOS units of W 3.41 um (rule mirror_p) |
| 450 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 3.05 um put the pair's zero gm1/(2 pi Cgd) at 269.4 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 3.9467 uS against 3.9584 uS at 163.9 nA and a cold tail of 0.169 V against 0.2 V (rule tail_headroom), and at L 0.15 um 16 devices of W 0.69 um put the pair's zero gm1/(2 pi Cgd) at 256.5 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 5.5868 uS against 3.9584 uS at 218.6 nA and a cold tail of 0.197 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 1.93 um put the pair's zero gm1/(2 pi Cgd) at 154.3 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 5.2004 uS against 3.9584 uS at 218.6 nA and a cold tail of 0.180 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 6.54 um put the pair's zero gm1/(2 pi Cgd) at 269.3 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 8.4571 uS against 8.4823 uS at 351.2 nA and a cold tail of 0.169 V against 0.2 V (rule tail_headroom), and at L 0.15 um 16 devices of W 1.49 um put the pair's zero gm1/(2 pi Cgd) at 254.7 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 11.9730 uS against 8.4823 uS at 468.3 nA and a cold tail of 0.197 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 4.14 um put the pair's zero gm1/(2 pi Cgd) at 269.8 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 10.5771 uS against 8.4823 uS at 468.3 nA and a cold tail of 0.158 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 13.09 um put the pair's zero gm1/(2 pi Cgd) at 269.1 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 16.9177 uS against 16.9646 uS at 702.6 nA and a cold tail of 0.169 V against 0.2 V (rule tail_headroom), and at L 0.15 um 16 devices of W 2.98 um put the pair's zero gm1/(2 pi Cgd) at 254.7 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 23.9500 uS against 16.9646 uS at 936.8 nA and a cold tail of 0.197 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 8.29 um put the pair's zero gm1/(2 pi Cgd) at 269.6 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 21.1597 uS against 16.9646 uS at 936.8 nA and a cold tail of 0.158 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 89.95 MHz: the cascode iteration's loop gain 1.153 passes 0.5 (rule loop_gain_limit), and 0.904 of it is the drain of the folding source (fold) in PMOS units of W 0.64 um (rule mirror_p) |
| 450 | 12 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 89.95 MHz: the cascode iteration's loop gain 1.159 passes 0.5 (rule loop_gain_limit), and 0.909 of it is the drain of the folding source (fold) in PMOS units of W 1.38 um (rule mirror_p) |
| 450 | 12 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 89.95 MHz: the cascode iteration's loop gain 1.159 passes 0.5 (rule loop_gain_limit), and 0.909 of it is the drain of the folding source (fold) in PMOS units of W 2.76 um (rule mirror_p) |
| 450 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 7 devices of W 0.54 um put the pair's zero gm1/(2 pi Cgd) at 550.9 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 4.2848 uS against 3.9584 uS at 171 nA and a cold tail of 0.176 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 1.61 um put the pair's zero gm1/(2 pi Cgd) at 559.8 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 4.7255 uS against 3.9584 uS at 205.2 nA and a cold tail of 0.143 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 0.72 um put the pair's zero gm1/(2 pi Cgd) at 325 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 4.5450 uS against 3.9584 uS at 205.2 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 7 devices of W 1.16 um put the pair's zero gm1/(2 pi Cgd) at 549.5 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 9.1792 uS against 8.4823 uS at 366.3 nA and a cold tail of 0.176 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 3.44 um put the pair's zero gm1/(2 pi Cgd) at 561 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 10.1211 uS against 8.4823 uS at 439.6 nA and a cold tail of 0.143 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 1.55 um put the pair's zero gm1/(2 pi Cgd) at 323.7 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 9.7402 uS against 8.4823 uS at 439.6 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 7 devices of W 2.33 um put the pair's zero gm1/(2 pi Cgd) at 547.3 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 18.3606 uS against 16.9646 uS at 732.6 nA and a cold tail of 0.176 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 6.89 um put the pair's zero gm1/(2 pi Cgd) at 560.3 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 20.2439 uS against 16.9646 uS at 879.1 nA and a cold tail of 0.143 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 3.11 um put the pair's zero gm1/(2 pi Cgd) at 561.4 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 18.1632 uS against 16.9646 uS at 879.1 nA and a cold tail of 0.127 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 2.11 um put the pair's zero gm1/(2 pi Cgd) at 373.7 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 3.9437 uS against 3.9584 uS at 167 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom), and at L 0.15 um 11 devices of W 0.63 um put the pair's zero gm1/(2 pi Cgd) at 364.6 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 5.0799 uS against 3.9584 uS at 200.4 nA and a cold tail of 0.187 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 1.18 um put the pair's zero gm1/(2 pi Cgd) at 374.3 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 4.3686 uS against 3.9584 uS at 200.4 nA and a cold tail of 0.145 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 4.52 um put the pair's zero gm1/(2 pi Cgd) at 373.8 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 8.4493 uS against 8.4823 uS at 357.8 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom), and at L 0.15 um 11 devices of W 1.36 um put the pair's zero gm1/(2 pi Cgd) at 362.1 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 10.8857 uS against 8.4823 uS at 429.4 nA and a cold tail of 0.188 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 2.52 um put the pair's zero gm1/(2 pi Cgd) at 214.6 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 9.9154 uS against 8.4823 uS at 429.4 nA and a cold tail of 0.167 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 9.05 um put the pair's zero gm1/(2 pi Cgd) at 373.4 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 16.8996 uS against 16.9646 uS at 715.6 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom), and at L 0.15 um 11 devices of W 2.73 um put the pair's zero gm1/(2 pi Cgd) at 360.9 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 21.7734 uS against 16.9646 uS at 858.7 nA and a cold tail of 0.188 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 5.05 um put the pair's zero gm1/(2 pi Cgd) at 374.7 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 18.7175 uS against 16.9646 uS at 858.7 nA and a cold tail of 0.145 V against 0.2 V (rule tail_headroom) |
| 800 | 3 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 59.97 MHz: the cascode iteration's loop gain 0.773 passes 0.5 (rule loop_gain_limit), and 0.588 of it is the drain of the folding source (fold) in PMOS units of W 2.86 um (rule mirror_p) |
| 800 | 3 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 59.97 MHz: the cascode iteration's loop gain 0.774 passes 0.5 (rule loop_gain_limit), and 0.588 of it is the drain of the folding source (fold) in PMOS units of W 6.13 um (rule mirror_p) |
| 800 | 3 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 59.97 MHz: the cascode iteration's loop gain 0.774 passes 0.5 (rule loop_gain_limit), and 0.588 of it is the drain of the folding source (fold) in PMOS units of W 12.26 um (rule mirror_p) |
| 800 | 3 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 39.98 MHz: the cascode iteration's loop gain 0.529 passes 0.5 (rule loop_gain_limit), and 0.373 of it is the drain of the folding source (fold) in PMOS units of W 2.8 um (rule mirror_p) |
| 800 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 39.98 MHz: the cascode iteration's loop gain 0.529 passes 0.5 (rule loop_gain_limit), and 0.373 of it is the drain of the folding source (fold) in PMOS units of W 6 um (rule mirror_p) |
| 800 | 3 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 39.98 MHz: the cascode iteration's loop gain 0.529 passes 0.5 (rule loop_gain_limit), and 0.373 of it is the drain of the folding source (fold) in PMOS units of W 12 um (rule mirror_p) |
| 800 | 6 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 2 devices of W 5.79 um put the pair's zero gm1/(2 pi Cgd) at 141.5 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 7.2263 uS against 7.0372 uS at 289.5 nA and a cold tail of 0.190 V against 0.2 V (rule tail_headroom), and at L 0.15 um 18 devices of W 1.15 um put the pair's zero gm1/(2 pi Cgd) at 228.4 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 9.2738 uS against 7.0372 uS at 361.9 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 3.7 um put the pair's zero gm1/(2 pi Cgd) at 137.2 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 8.6994 uS against 7.0372 uS at 361.9 nA and a cold tail of 0.184 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 2 devices of W 12.41 um put the pair's zero gm1/(2 pi Cgd) at 141.4 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 15.4833 uS against 15.0796 uS at 620.3 nA and a cold tail of 0.190 V against 0.2 V (rule tail_headroom), and at L 0.15 um 18 devices of W 2.47 um put the pair's zero gm1/(2 pi Cgd) at 227.9 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 19.8707 uS against 15.0796 uS at 775.4 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 7.94 um put the pair's zero gm1/(2 pi Cgd) at 239.6 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 17.7187 uS against 15.0796 uS at 775.4 nA and a cold tail of 0.163 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 2 devices of W 24.82 um put the pair's zero gm1/(2 pi Cgd) at 141.4 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 30.9703 uS against 30.1593 uS at 1241 nA and a cold tail of 0.190 V against 0.2 V (rule tail_headroom), and at L 0.15 um 18 devices of W 4.94 um put the pair's zero gm1/(2 pi Cgd) at 227.9 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 39.7465 uS against 30.1593 uS at 1551 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 15.88 um put the pair's zero gm1/(2 pi Cgd) at 239.6 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 35.4416 uS against 30.1593 uS at 1551 nA and a cold tail of 0.163 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 79.96 MHz: the cascode iteration's loop gain 1.029 passes 0.5 (rule loop_gain_limit), and 0.808 of it is the drain of the folding source (fold) in PMOS units of W 1.43 um (rule mirror_p) |
| 800 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 79.96 MHz: the cascode iteration's loop gain 1.031 passes 0.5 (rule loop_gain_limit), and 0.809 of it is the drain of the folding source (fold) in PMOS units of W 3.07 um (rule mirror_p) |
| 800 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 79.96 MHz: the cascode iteration's loop gain 1.029 passes 0.5 (rule loop_gain_limit), and 0.808 of it is the drain of the folding source (fold) in PMOS units of W 6.13 um (rule mirror_p) |
| 800 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 2.84 um put the pair's zero gm1/(2 pi Cgd) at 479 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 7.0066 uS against 7.0372 uS at 301.3 nA and a cold tail of 0.149 V against 0.2 V (rule tail_headroom), and at L 0.15 um 9 devices of W 1.28 um put the pair's zero gm1/(2 pi Cgd) at 433.5 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 10.1355 uS against 7.0372 uS at 401.7 nA and a cold tail of 0.183 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 1.73 um put the pair's zero gm1/(2 pi Cgd) at 275.5 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 9.0527 uS against 7.0372 uS at 401.7 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 6.1 um put the pair's zero gm1/(2 pi Cgd) at 478.1 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 15.0170 uS against 15.0796 uS at 645.6 nA and a cold tail of 0.149 V against 0.2 V (rule tail_headroom), and at L 0.15 um 9 devices of W 2.74 um put the pair's zero gm1/(2 pi Cgd) at 433.9 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 21.7197 uS against 15.0796 uS at 860.8 nA and a cold tail of 0.183 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 3.72 um put the pair's zero gm1/(2 pi Cgd) at 479.2 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 18.1914 uS against 15.0796 uS at 860.8 nA and a cold tail of 0.134 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 12.21 um put the pair's zero gm1/(2 pi Cgd) at 477.8 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 30.0352 uS against 30.1593 uS at 1291 nA and a cold tail of 0.149 V against 0.2 V (rule tail_headroom), and at L 0.15 um 9 devices of W 5.49 um put the pair's zero gm1/(2 pi Cgd) at 433.2 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 43.4415 uS against 30.1593 uS at 1722 nA and a cold tail of 0.183 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 7.44 um put the pair's zero gm1/(2 pi Cgd) at 479.2 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 36.3829 uS against 30.1593 uS at 1722 nA and a cold tail of 0.134 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 4.48 um put the pair's zero gm1/(2 pi Cgd) at 319.1 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 7.0134 uS against 7.0372 uS at 294.2 nA and a cold tail of 0.163 V against 0.2 V (rule tail_headroom), and at L 0.15 um 13 devices of W 1.12 um put the pair's zero gm1/(2 pi Cgd) at 309.7 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 8.9854 uS against 7.0372 uS at 353 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 2.53 um put the pair's zero gm1/(2 pi Cgd) at 319.6 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 7.8340 uS against 7.0372 uS at 353 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 9.61 um put the pair's zero gm1/(2 pi Cgd) at 318.8 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 15.0288 uS against 15.0796 uS at 630.4 nA and a cold tail of 0.163 V against 0.2 V (rule tail_headroom), and at L 0.15 um 13 devices of W 2.41 um put the pair's zero gm1/(2 pi Cgd) at 308.5 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 19.2553 uS against 15.0796 uS at 756.5 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 5.42 um put the pair's zero gm1/(2 pi Cgd) at 319.7 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 16.7861 uS against 15.0796 uS at 756.5 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um 1 devices of W 19.23 um put the pair's zero gm1/(2 pi Cgd) at 318.7 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 30.0629 uS against 30.1593 uS at 1261 nA and a cold tail of 0.163 V against 0.2 V (rule tail_headroom), and at L 0.15 um 13 devices of W 4.82 um put the pair's zero gm1/(2 pi Cgd) at 308.5 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 38.5167 uS against 30.1593 uS at 1513 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 10.85 um put the pair's zero gm1/(2 pi Cgd) at 319.5 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 33.5798 uS against 30.1593 uS at 1513 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 4 devices of W 0.96 um put the pair's zero gm1/(2 pi Cgd) at 918.8 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 7.4814 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.161 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 1.45 um put the pair's zero gm1/(2 pi Cgd) at 996.2 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 8.0578 uS against 7.0372 uS at 364.7 nA and a cold tail of 0.122 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 0.7 um put the pair's zero gm1/(2 pi Cgd) at 594.1 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 8.7126 uS against 7.0372 uS at 425.5 nA and a cold tail of 0.125 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 4 devices of W 2.07 um put the pair's zero gm1/(2 pi Cgd) at 913.6 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 16.0348 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.161 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 3.11 um put the pair's zero gm1/(2 pi Cgd) at 995.4 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 17.2674 uS against 15.0796 uS at 781.4 nA and a cold tail of 0.122 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 1.51 um put the pair's zero gm1/(2 pi Cgd) at 591 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 18.6849 uS against 15.0796 uS at 911.7 nA and a cold tail of 0.125 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 4 devices of W 4.15 um put the pair's zero gm1/(2 pi Cgd) at 912 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 32.0866 uS against 30.1593 uS at 1303 nA and a cold tail of 0.161 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 6.22 um put the pair's zero gm1/(2 pi Cgd) at 995.8 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 34.5495 uS against 30.1593 uS at 1564 nA and a cold tail of 0.122 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 3.03 um put the pair's zero gm1/(2 pi Cgd) at 589.7 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 37.4000 uS against 30.1593 uS at 1824 nA and a cold tail of 0.125 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 6 devices of W 0.96 um put the pair's zero gm1/(2 pi Cgd) at 634.5 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 7.5809 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.172 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 2.34 um put the pair's zero gm1/(2 pi Cgd) at 664.1 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 8.3038 uS against 7.0372 uS at 364.7 nA and a cold tail of 0.137 V against 0.2 V (rule tail_headroom), and at L 1 um 2 devices of W 1.03 um put the pair's zero gm1/(2 pi Cgd) at 387 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 7.9189 uS against 7.0372 uS at 364.7 nA and a cold tail of 0.143 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 6 devices of W 2.07 um put the pair's zero gm1/(2 pi Cgd) at 630.8 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 16.2474 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.172 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 5.02 um put the pair's zero gm1/(2 pi Cgd) at 663.4 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 17.7947 uS against 15.0796 uS at 781.4 nA and a cold tail of 0.137 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 2.22 um put the pair's zero gm1/(2 pi Cgd) at 666.2 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 15.7035 uS against 15.0796 uS at 781.4 nA and a cold tail of 0.119 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.15 um 6 devices of W 4.15 um put the pair's zero gm1/(2 pi Cgd) at 629.7 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 32.5117 uS against 30.1593 uS at 1303 nA and a cold tail of 0.172 V against 0.2 V (rule tail_headroom), and at L 0.5 um 1 devices of W 10.04 um put the pair's zero gm1/(2 pi Cgd) at 663.7 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 35.6048 uS against 30.1593 uS at 1564 nA and a cold tail of 0.137 V against 0.2 V (rule tail_headroom), and at L 1 um 1 devices of W 4.45 um put the pair's zero gm1/(2 pi Cgd) at 665.3 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 31.4292 uS against 30.1593 uS at 1564 nA and a cold tail of 0.119 V against 0.2 V (rule tail_headroom) |
