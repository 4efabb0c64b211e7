<!-- written by puctra sweep from tests/cases/sweep_grid.tcl -->
# Sweep of the resonator's specification

Each row is one specification of tests/cases/sweep_grid.tcl, sized as `puctra size` sizes it, with the proof case's kit, supply and wiring and the tool's own choice of ibias and bias unit. A sized row gives the block's predictions at tt, and a stopped row the stop that the tool names. Of 120 specifications, 64 sized and 56 stopped.

| f0, kHz | Q | delta | load, pF | outcome | ibias, nA | bias unit, nA | input W, um | input L, um | input m | damping W, um | damping L, um | damping tail, units | I4, nA | gain, V/V | p2, MHz | f0 at ibias, kHz | Q at f0 | supply at the tuned ibias, uA | stop |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 15 | 3 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: at the replica's 2.518 nA a stack of 20 devices of W 0.42 um and L 20 um (rule stack_limit), one device of W/L 0.00105 at 2.4e+03 nA a square, leaves 0.295 V at the cold corners against 0.37 V |
| 15 | 3 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: at the replica's 5.4 nA a stack of 20 devices of W 0.42 um and L 20 um (rule stack_limit), one device of W/L 0.00105 at 5.14e+03 nA a square, leaves 0.301 V at the cold corners against 0.37 V |
| 15 | 3 | 0.08 | 3 | sized | 41.82 | 5.228 | 2 | 1 | 2 | 0.42 | 16 | 4 | 41.82 | 6545 | 2.446 | 15.05 | 2.768 | 0.594 |  |
| 15 | 3 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: at the replica's 2.518 nA a stack of 20 devices of W 0.42 um and L 20 um (rule stack_limit), one device of W/L 0.00105 at 2.4e+03 nA a square, leaves 0.252 V at the cold corners against 0.37 V |
| 15 | 3 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: at the replica's 5.4 nA a stack of 20 devices of W 0.42 um and L 20 um (rule stack_limit), one device of W/L 0.00105 at 5.14e+03 nA a square, leaves 0.282 V at the cold corners against 0.37 V |
| 15 | 3 | 0.12 | 3 | sized | 41.74 | 5.218 | 2 | 1 | 2 | 0.42 | 16 | 4 | 41.74 | 6551 | 1.687 | 15.02 | 2.811 | 0.594 |  |
| 15 | 6 | 0.08 | 0.7 | sized | 10.07 | 0.6291 | 0.42 | 1 | 2 | 0.76 | 8 | 3 | 27.68 | 2180 | 4.69 | 15.28 | 5.803 | 0.2075 |  |
| 15 | 6 | 0.08 | 1.5 | sized | 21.6 | 1.35 | 0.44 | 1 | 2 | 0.75 | 8 | 3 | 21.6 | 5787 | 4.9 | 14.92 | 5.773 | 0.2633 |  |
| 15 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: Q at f0 is predicted at 5.101, outside 5.52 to 6.48, and the damping pair (damping) sets it with gmd of 0.1161 uS against the 0.1028 uS that Qd of 5.565 needs, held at the least width of 0.42 um (rule least_width) on 4 bias units a pair at L 16 (rules gq_length, damping_peak_share) |
| 15 | 6 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: Q at f0 is predicted at 4.690, outside 5.28 to 6.72, and the damping pair (damping) sets it with gmd of 0.0305 uS against the 0.0254 uS that Qd of 5.373 needs, held at the least width of 0.42 um (rule least_width) on 4 bias units a pair at L 16 (rules gq_length, damping_peak_share) |
| 15 | 6 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | level_p, sized for the folding source's headroom of 0.37 V at the cold corners: at the replica's 5.4 nA a stack of 20 devices of W 0.42 um and L 20 um (rule stack_limit), one device of W/L 0.00105 at 5.14e+03 nA a square, leaves 0.324 V at the cold corners against 0.37 V |
| 15 | 6 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | the block's prediction misses the specification: Q at f0 is predicted at 5.173, outside 5.28 to 6.72, and the damping pair (damping) sets it with gmd of 0.1156 uS against the 0.1061 uS that Qd of 5.365 needs, held at the least width of 0.42 um (rule least_width) on 4 bias units a pair at L 16 (rules gq_length, damping_peak_share) |
| 15 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | damping, planned for gmd of 11.74 nS: no bias unit I1/(2 n1) gives a tail of whole bias units at which the damping pair lies between 0.5 and 0.97 of its peak gm/ID and is wide enough for the least width at L 16 um, so gmd needs a tail under one bias unit |
| 15 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 4.497 MHz: the cascode iteration's loop gain 0.593 passes 0.5 (rule loop_gain_limit), and 0.556 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 12 | 0.08 | 3 | sized | 41.86 | 1.308 | 2 | 1 | 2 | 1.74 | 8 | 3 | 73.25 | 3210 | 7.651 | 15.03 | 11.67 | 0.624 |  |
| 15 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 2.998 MHz: the cascode iteration's loop gain 0.819 passes 0.5 (rule loop_gain_limit), and 0.790 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 12 | 0.12 | 1.5 | sized | 21.6 | 0.675 | 0.44 | 1 | 2 | 0.78 | 8 | 3 | 45.9 | 2653 | 6.365 | 14.88 | 11.33 | 0.3673 |  |
| 15 | 12 | 0.12 | 3 | sized | 41.76 | 2.088 | 2 | 1 | 2 | 1.02 | 8 | 2 | 41.76 | 7170 | 5.538 | 15.03 | 11.41 | 0.4919 |  |
| 15 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 1.950 passes 0.5 (rule loop_gain_limit), and 1.890 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 0.942 passes 0.5 (rule loop_gain_limit), and 0.881 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 9.37 MHz: the cascode iteration's loop gain 0.501 passes 0.5 (rule loop_gain_limit), and 0.441 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | damping, planned for gmd of 5.779 nS: no bias unit I1/(2 n1) gives a tail of whole bias units at which the damping pair lies between 0.5 and 0.97 of its peak gm/ID and is wide enough for the least width at L 16 um, so gmd needs a tail under one bias unit |
| 15 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 6.247 MHz: the cascode iteration's loop gain 1.694 passes 0.5 (rule loop_gain_limit), and 1.648 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 15 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 6.247 MHz: the cascode iteration's loop gain 0.580 passes 0.5 (rule loop_gain_limit), and 0.534 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 3 | 0.08 | 0.7 | sized | 30.24 | 3.78 | 0.62 | 1 | 2 | 1.05 | 4 | 3 | 30.24 | 5056 | 7.655 | 44.5 | 2.89 | 0.4358 |  |
| 45 | 3 | 0.08 | 1.5 | sized | 64.8 | 8.1 | 2 | 1 | 2 | 3.88 | 4 | 3 | 64.8 | 6327 | 6.543 | 45.36 | 2.915 | 0.9161 |  |
| 45 | 3 | 0.08 | 3 | sized | 126.6 | 31.64 | 5.06 | 1 | 2 | 0.48 | 8 | 2 | 126.6 | 6204 | 6.248 | 45.02 | 2.894 | 2.277 |  |
| 45 | 3 | 0.12 | 0.7 | sized | 30.24 | 3.78 | 0.62 | 1 | 2 | 1.15 | 2 | 3 | 30.24 | 7051 | 4.881 | 44.58 | 2.831 | 0.435 |  |
| 45 | 3 | 0.12 | 1.5 | sized | 63.52 | 15.88 | 2.54 | 1 | 2 | 0.59 | 16 | 2 | 63.52 | 6295 | 4.522 | 45.04 | 2.85 | 1.142 |  |
| 45 | 3 | 0.12 | 3 | sized | 126.6 | 31.64 | 5.06 | 1 | 2 | 0.59 | 8 | 2 | 126.6 | 6315 | 4.52 | 45.01 | 2.837 | 2.277 |  |
| 45 | 6 | 0.08 | 0.7 | sized | 30.24 | 1.89 | 0.62 | 1 | 2 | 0.98 | 8 | 3 | 83.16 | 2199 | 12.13 | 44.19 | 5.848 | 0.6468 |  |
| 45 | 6 | 0.08 | 1.5 | sized | 64.8 | 4.05 | 2 | 1 | 2 | 1.85 | 4 | 3 | 81 | 4421 | 11.47 | 45.51 | 5.841 | 0.8651 |  |
| 45 | 6 | 0.08 | 3 | sized | 129.6 | 8.1 | 2 | 1 | 3 | 5.25 | 8 | 3 | 129.6 | 6112 | 11.72 | 44.66 | 5.868 | 1.584 |  |
| 45 | 6 | 0.12 | 0.7 | sized | 30.24 | 1.89 | 0.62 | 1 | 2 | 1.29 | 4 | 3 | 52.92 | 3230 | 9.617 | 44.38 | 5.682 | 0.4906 |  |
| 45 | 6 | 0.12 | 1.5 | sized | 64.8 | 4.05 | 2 | 1 | 2 | 0.42 | 16 | 4 | 64.8 | 7201 | 8.188 | 45.52 | 5.376 | 0.7768 |  |
| 45 | 6 | 0.12 | 3 | sized | 126.7 | 31.68 | 5.07 | 1 | 2 | 0.59 | 16 | 1 | 126.7 | 6182 | 7.722 | 45.02 | 5.732 | 2.28 |  |
| 45 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 13.49 MHz: the cascode iteration's loop gain 1.299 passes 0.5 (rule loop_gain_limit), and 1.223 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 12 | 0.08 | 1.5 | sized | 64.8 | 3.24 | 2 | 1 | 2 | 0.42 | 8 | 2 | 207.4 | 1876 | 16.7 | 45.49 | 11.77 | 1.468 |  |
| 45 | 12 | 0.08 | 3 | sized | 129.6 | 6.48 | 2 | 1 | 3 | 0.64 | 8 | 2 | 181.4 | 3870 | 18.33 | 45.01 | 11.77 | 1.788 |  |
| 45 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 8.995 MHz: the cascode iteration's loop gain 0.566 passes 0.5 (rule loop_gain_limit), and 0.500 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 12 | 0.12 | 1.5 | sized | 64.8 | 3.24 | 2 | 1 | 2 | 0.9 | 8 | 2 | 129.6 | 2891 | 13.6 | 45.47 | 11.58 | 1.084 |  |
| 45 | 12 | 0.12 | 3 | sized | 129.6 | 6.48 | 2 | 1 | 3 | 1.42 | 8 | 2 | 129.6 | 6384 | 14.28 | 44.96 | 11.53 | 1.531 |  |
| 45 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 2.064 passes 0.5 (rule loop_gain_limit), and 1.940 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 1.031 passes 0.5 (rule loop_gain_limit), and 0.907 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 28.11 MHz: the cascode iteration's loop gain 0.579 passes 0.5 (rule loop_gain_limit), and 0.455 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 18.74 MHz: the cascode iteration's loop gain 2.439 passes 0.5 (rule loop_gain_limit), and 2.334 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 18.74 MHz: the cascode iteration's loop gain 1.196 passes 0.5 (rule loop_gain_limit), and 1.090 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 45 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 18.74 MHz: the cascode iteration's loop gain 0.652 passes 0.5 (rule loop_gain_limit), and 0.546 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 3 | 0.08 | 0.7 | sized | 100.8 | 25.2 | 4.03 | 1 | 2 | 0.42 | 8 | 2 | 151.2 | 3357 | 13.78 | 150.3 | 2.914 | 2.012 |  |
| 150 | 3 | 0.08 | 1.5 | sized | 216 | 54 | 8.64 | 1 | 2 | 0.81 | 8 | 2 | 216 | 4641 | 14.03 | 150.6 | 2.968 | 3.872 |  |
| 150 | 3 | 0.08 | 3 | sized | 432 | 108 | 17.28 | 1 | 2 | 1.63 | 8 | 2 | 432 | 5738 | 13.43 | 150.6 | 2.974 | 7.747 |  |
| 150 | 3 | 0.12 | 0.7 | sized | 100.8 | 25.2 | 4.03 | 1 | 2 | 0.47 | 8 | 2 | 100.8 | 4631 | 11.81 | 150.4 | 2.891 | 1.81 |  |
| 150 | 3 | 0.12 | 1.5 | sized | 216 | 54 | 8.64 | 1 | 2 | 1.01 | 8 | 2 | 216 | 6072 | 10.78 | 150.5 | 2.911 | 3.874 |  |
| 150 | 3 | 0.12 | 3 | sized | 432 | 108 | 17.28 | 1 | 2 | 2.02 | 8 | 2 | 432 | 5864 | 10.77 | 150.4 | 2.911 | 7.755 |  |
| 150 | 6 | 0.08 | 0.7 | sized | 103.5 | 6.466 | 1.39 | 1 | 3 | 1.55 | 4 | 3 | 362.1 | 1750 | 25.05 | 149.9 | 6.003 | 2.55 |  |
| 150 | 6 | 0.08 | 1.5 | sized | 221.2 | 55.3 | 4.44 | 1 | 2 | 0.68 | 16 | 1 | 442.4 | 2542 | 26.9 | 149.9 | 5.972 | 5.201 |  |
| 150 | 6 | 0.08 | 3 | sized | 432.4 | 108.1 | 8.62 | 1 | 2 | 0.67 | 8 | 1 | 648.6 | 3246 | 26.86 | 147.2 | 5.938 | 8.814 |  |
| 150 | 6 | 0.12 | 0.7 | sized | 100.8 | 6.3 | 2 | 1 | 3 | 0.42 | 16 | 4 | 226.8 | 2667 | 18.06 | 148.4 | 5.948 | 1.884 |  |
| 150 | 6 | 0.12 | 1.5 | sized | 216 | 54 | 4.38 | 1 | 2 | 0.42 | 8 | 1 | 216 | 4504 | 20.95 | 147.2 | 5.791 | 3.961 |  |
| 150 | 6 | 0.12 | 3 | sized | 432 | 108 | 8.76 | 1 | 2 | 0.82 | 8 | 1 | 432 | 5562 | 20.21 | 147.2 | 5.839 | 7.925 |  |
| 150 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 44.97 MHz: the cascode iteration's loop gain 0.629 passes 0.5 (rule loop_gain_limit), and 0.473 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 12 | 0.08 | 1.5 | sized | 227 | 18.92 | 2.18 | 0.5 | 3 | 5.65 | 2 | 1 | 681.1 | 1661 | 53.5 | 150.5 | 11.94 | 5.205 |  |
| 150 | 12 | 0.08 | 3 | sized | 454.1 | 56.76 | 6.53 | 0.5 | 2 | 0.59 | 16 | 1 | 1022 | 2146 | 54.99 | 150.8 | 11.86 | 9.035 |  |
| 150 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 29.98 MHz: the cascode iteration's loop gain 0.649 passes 0.5 (rule loop_gain_limit), and 0.517 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 12 | 0.12 | 1.5 | sized | 220.4 | 11.02 | 1.57 | 1 | 4 | 1.22 | 8 | 2 | 529 | 2272 | 33.58 | 147.6 | 11.91 | 4.232 |  |
| 150 | 12 | 0.12 | 3 | sized | 440.6 | 55.08 | 6.29 | 1 | 2 | 0.73 | 16 | 1 | 771.1 | 2820 | 34.02 | 147.7 | 11.89 | 7.946 |  |
| 150 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 2.445 passes 0.5 (rule loop_gain_limit), and 2.212 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 1.269 passes 0.5 (rule loop_gain_limit), and 1.036 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 93.7 MHz: the cascode iteration's loop gain 0.667 passes 0.5 (rule loop_gain_limit), and 0.434 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 62.47 MHz: the cascode iteration's loop gain 1.562 passes 0.5 (rule loop_gain_limit), and 1.369 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 62.47 MHz: the cascode iteration's loop gain 0.728 passes 0.5 (rule loop_gain_limit), and 0.534 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths) |
| 150 | 25 | 0.12 | 3 | sized | 446.2 | 22.31 | 3.57 | 0.15 | 4 | 0.42 | 8 | 1 | 1740 | 962 | 87.53 | 150.7 | 24.12 | 11.37 |  |
| 450 | 3 | 0.08 | 0.7 | sized | 328 | 81.99 | 4.06 | 1 | 2 | 0.9 | 8 | 2 | 819.9 | 2047 | 39 | 448.7 | 2.998 | 8.387 |  |
| 450 | 3 | 0.08 | 1.5 | sized | 701.6 | 175.4 | 8.62 | 1 | 2 | 1.92 | 8 | 2 | 1052 | 3149 | 37.32 | 449.4 | 3.011 | 14.05 |  |
| 450 | 3 | 0.08 | 3 | sized | 1402 | 350.5 | 17.34 | 1 | 2 | 3.85 | 8 | 2 | 2103 | 3140 | 38.56 | 448.9 | 3.003 | 28.11 |  |
| 450 | 3 | 0.12 | 0.7 | sized | 319.6 | 79.9 | 6.42 | 1 | 2 | 0.56 | 4 | 2 | 479.4 | 3258 | 25.85 | 448.7 | 2.973 | 6.411 |  |
| 450 | 3 | 0.12 | 1.5 | sized | 684.4 | 171.1 | 13.63 | 1 | 2 | 1.2 | 4 | 2 | 1027 | 3214 | 27.77 | 448.8 | 2.95 | 13.73 |  |
| 450 | 3 | 0.12 | 3 | sized | 1368 | 341.9 | 27.36 | 1 | 2 | 2.42 | 4 | 2 | 1368 | 4477 | 25.64 | 448.8 | 2.971 | 24.68 |  |
| 450 | 6 | 0.08 | 0.7 | sized | 324.1 | 81.02 | 4.62 | 0.15 | 2 | 0.44 | 8 | 1 | 1296 | 879 | 100.1 | 454 | 5.866 | 10.76 |  |
| 450 | 6 | 0.08 | 1.5 | sized | 685.2 | 171.3 | 9.75 | 0.15 | 2 | 0.93 | 8 | 1 | 2056 | 1063 | 101 | 449.7 | 5.877 | 19.2 |  |
| 450 | 6 | 0.08 | 3 | sized | 1369 | 342.3 | 19.48 | 0.15 | 2 | 1.87 | 8 | 1 | 3423 | 1183 | 100.8 | 449.6 | 5.876 | 34.94 |  |
| 450 | 6 | 0.12 | 0.7 | sized | 325.8 | 81.46 | 4.69 | 0.5 | 2 | 0.51 | 8 | 1 | 814.6 | 1967 | 54.34 | 449.5 | 5.924 | 8.317 |  |
| 450 | 6 | 0.12 | 1.5 | sized | 696.8 | 174.2 | 10.02 | 0.5 | 2 | 1.1 | 8 | 1 | 1394 | 2353 | 55.43 | 449.7 | 5.907 | 16.39 |  |
| 450 | 6 | 0.12 | 3 | sized | 1392 | 348.1 | 20.02 | 0.5 | 2 | 2.21 | 8 | 1 | 2089 | 3002 | 53.54 | 449.6 | 5.927 | 27.88 |  |
| 450 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 248.3 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 3.9649 uS against 3.9584 uS at 163.9 nA and a cold tail of 0.171 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 8.82 um puts the pair's zero gm1/(2 pi Cgd) at 228.9 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 3.9590 uS against 3.9584 uS at 154.5 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 252.2 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 3.9744 uS against 3.9584 uS at 174.8 nA and a cold tail of 0.161 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 263.2 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 8.4675 uS against 8.4823 uS at 351.2 nA and a cold tail of 0.170 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 18.8 um puts the pair's zero gm1/(2 pi Cgd) at 229.5 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 8.4832 uS against 8.4823 uS at 331.1 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 266.6 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 8.4699 uS against 8.4823 uS at 374.6 nA and a cold tail of 0.159 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 263.2 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 16.9349 uS against 16.9646 uS at 702.4 nA and a cold tail of 0.170 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 37.7 um puts the pair's zero gm1/(2 pi Cgd) at 229.5 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 16.9725 uS against 16.9646 uS at 662.4 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 266.6 MHz, under 2 times the pole target f1 of 134.9 MHz (rule zero_factor), with gm1 of 16.9398 uS against 16.9646 uS at 749.1 nA and a cold tail of 0.159 V against 0.2 V (rule tail_headroom) |
| 450 | 12 | 0.12 | 0.7 | sized | 321.4 | 40.18 | 4.58 | 0.15 | 2 | 0.46 | 16 | 1 | 1929 | 651 | 112.7 | 449.6 | 11.86 | 12.63 |  |
| 450 | 12 | 0.12 | 1.5 | sized | 681 | 85.12 | 9.69 | 0.15 | 2 | 0.51 | 8 | 1 | 3064 | 805 | 114.1 | 449.6 | 11.73 | 21.47 |  |
| 450 | 12 | 0.12 | 3 | sized | 1360 | 170 | 19.35 | 0.15 | 2 | 1.03 | 8 | 1 | 5100 | 914 | 114 | 449.6 | 11.74 | 37.77 |  |
| 450 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 323.8 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 4.3457 uS against 3.9584 uS at 170.9 nA and a cold tail of 0.191 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 462.8 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 3.9879 uS against 3.9584 uS at 171.1 nA and a cold tail of 0.150 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 0.84 um puts the pair's zero gm1/(2 pi Cgd) at 472.5 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 4.0435 uS against 3.9584 uS at 191 nA and a cold tail of 0.135 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 345.1 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 9.2975 uS against 8.4823 uS at 366.3 nA and a cold tail of 0.189 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 490.7 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 8.5142 uS against 8.4823 uS at 366.6 nA and a cold tail of 0.148 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 499.1 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 8.5991 uS against 8.4823 uS at 409.2 nA and a cold tail of 0.132 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 345.1 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 18.5951 uS against 16.9646 uS at 732.5 nA and a cold tail of 0.189 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 490.7 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 17.0284 uS against 16.9646 uS at 733.3 nA and a cold tail of 0.148 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 499.1 MHz, under 2 times the pole target f1 of 281.1 MHz (rule zero_factor), with gm1 of 17.1982 uS against 16.9646 uS at 818.4 nA and a cold tail of 0.132 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 252.2 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 4.0357 uS against 3.9584 uS at 167 nA and a cold tail of 0.171 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 323.8 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 4.3457 uS against 3.9584 uS at 170.9 nA and a cold tail of 0.191 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 259.4 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 4.1051 uS against 3.9584 uS at 181.1 nA and a cold tail of 0.160 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 267.3 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 8.6186 uS against 8.4823 uS at 357.8 nA and a cold tail of 0.169 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 345.1 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 9.2975 uS against 8.4823 uS at 366.3 nA and a cold tail of 0.189 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 274.3 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 8.7476 uS against 8.4823 uS at 388 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom) |
| 450 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 267.3 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 17.2372 uS against 16.9646 uS at 715.6 nA and a cold tail of 0.169 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 345.1 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 18.5951 uS against 16.9646 uS at 732.5 nA and a cold tail of 0.189 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 274.3 MHz, under 2 times the pole target f1 of 187.4 MHz (rule zero_factor), with gm1 of 17.4951 uS against 16.9646 uS at 775.9 nA and a cold tail of 0.157 V against 0.2 V (rule tail_headroom) |
| 800 | 3 | 0.08 | 0.7 | sized | 583.6 | 145.9 | 8.31 | 0.15 | 2 | 0.76 | 4 | 2 | 2043 | 1030 | 92.96 | 797.7 | 2.933 | 17.26 |  |
| 800 | 3 | 0.08 | 1.5 | sized | 1244 | 310.9 | 17.69 | 0.15 | 2 | 1.63 | 4 | 2 | 3109 | 1272 | 89.44 | 798 | 2.938 | 31.79 |  |
| 800 | 3 | 0.08 | 3 | sized | 2489 | 622.3 | 35.41 | 0.15 | 2 | 3.26 | 4 | 2 | 6223 | 1267 | 92.23 | 798.1 | 2.933 | 63.63 |  |
| 800 | 3 | 0.12 | 0.7 | sized | 594 | 148.5 | 8.54 | 0.5 | 2 | 0.89 | 4 | 2 | 1188 | 2355 | 54.63 | 796.9 | 2.923 | 14.01 |  |
| 800 | 3 | 0.12 | 1.5 | sized | 1269 | 317.2 | 18.25 | 0.5 | 2 | 1.9 | 4 | 2 | 1903 | 3002 | 53.23 | 797.1 | 2.932 | 25.47 |  |
| 800 | 3 | 0.12 | 3 | sized | 2540 | 634.9 | 36.51 | 0.5 | 2 | 3.8 | 4 | 2 | 3809 | 2991 | 54.82 | 797.2 | 2.925 | 50.97 |  |
| 800 | 6 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 223.6 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 7.0452 uS against 7.0372 uS at 289.5 nA and a cold tail of 0.175 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 15.6 um puts the pair's zero gm1/(2 pi Cgd) at 229.5 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 7.0411 uS against 7.0372 uS at 274.8 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 227.2 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 7.0566 uS against 7.0372 uS at 307.2 nA and a cold tail of 0.165 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 237 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 15.0469 uS against 15.0796 uS at 620.3 nA and a cold tail of 0.173 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 33.5 um puts the pair's zero gm1/(2 pi Cgd) at 229.5 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 15.0816 uS against 15.0796 uS at 588.6 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 137.3 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 15.8234 uS against 15.0796 uS at 658.3 nA and a cold tail of 0.184 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 0.5 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 237 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 30.0937 uS against 30.1593 uS at 1241 nA and a cold tail of 0.173 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 67 um puts the pair's zero gm1/(2 pi Cgd) at 229.6 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 30.1630 uS against 30.1593 uS at 1177 nA and a cold tail of 0.200 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 137.3 MHz, under 2 times the pole target f1 of 119.9 MHz (rule zero_factor), with gm1 of 31.6468 uS against 30.1593 uS at 1317 nA and a cold tail of 0.184 V against 0.2 V (rule tail_headroom) |
| 800 | 6 | 0.12 | 0.7 | sized | 586.8 | 146.7 | 8.35 | 0.15 | 2 | 0.94 | 8 | 1 | 2347 | 873 | 108.7 | 796.5 | 5.876 | 19.74 |  |
| 800 | 6 | 0.12 | 1.5 | sized | 1251 | 312.7 | 17.79 | 0.15 | 2 | 2.03 | 8 | 1 | 3752 | 1061 | 106.3 | 797 | 5.886 | 35.15 |  |
| 800 | 6 | 0.12 | 3 | sized | 2504 | 625.9 | 35.61 | 0.15 | 2 | 4.05 | 8 | 1 | 7511 | 1055 | 109.8 | 797 | 5.872 | 70.36 |  |
| 800 | 12 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 415.3 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 7.0675 uS against 7.0372 uS at 301.2 nA and a cold tail of 0.154 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 290.2 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 7.7458 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.194 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 422.5 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 7.1301 uS against 7.0372 uS at 331.9 nA and a cold tail of 0.140 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 440.3 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 15.0907 uS against 15.0796 uS at 645.5 nA and a cold tail of 0.152 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 309.4 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 16.5732 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 446.4 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 15.1734 uS against 15.0796 uS at 711.3 nA and a cold tail of 0.137 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 440.3 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 30.1813 uS against 30.1593 uS at 1291 nA and a cold tail of 0.152 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 53.8 um puts the pair's zero gm1/(2 pi Cgd) at 309.4 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 33.1464 uS against 30.1593 uS at 1302 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 446.4 MHz, under 2 times the pole target f1 of 239.9 MHz (rule zero_factor), with gm1 of 30.3469 uS against 30.1593 uS at 1423 nA and a cold tail of 0.137 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 226.6 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 7.1534 uS against 7.0372 uS at 294.2 nA and a cold tail of 0.175 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 290.2 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 7.7458 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.194 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 232.6 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 7.2474 uS against 7.0372 uS at 316.2 nA and a cold tail of 0.164 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 240.2 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 15.2779 uS against 15.0796 uS at 630.3 nA and a cold tail of 0.173 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 309.4 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 16.5732 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 245.9 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 15.4458 uS against 15.0796 uS at 677.7 nA and a cold tail of 0.162 V against 0.2 V (rule tail_headroom) |
| 800 | 12 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.5 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 240.2 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 30.5558 uS against 30.1593 uS at 1261 nA and a cold tail of 0.173 V against 0.2 V (rule tail_headroom), and at L 0.15 um a width of 53.8 um puts the pair's zero gm1/(2 pi Cgd) at 309.4 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 33.1464 uS against 30.1593 uS at 1302 nA and a cold tail of 0.192 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 245.9 MHz, under 2 times the pole target f1 of 159.9 MHz (rule zero_factor), with gm1 of 30.8917 uS against 30.1593 uS at 1355 nA and a cold tail of 0.162 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 550.7 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 7.6143 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.176 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 780.7 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 7.1321 uS against 7.0372 uS at 316.8 nA and a cold tail of 0.131 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 0.84 um puts the pair's zero gm1/(2 pi Cgd) at 806.2 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 7.3505 uS against 7.0372 uS at 379.1 nA and a cold tail of 0.110 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 586.8 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 16.2843 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.174 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 827.7 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 15.2174 uS against 15.0796 uS at 678.8 nA and a cold tail of 0.129 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 849.5 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 15.5839 uS against 15.0796 uS at 812.4 nA and a cold tail of 0.108 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.08 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 586.8 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 32.5686 uS against 30.1593 uS at 1302 nA and a cold tail of 0.174 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 827.7 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 30.4348 uS against 30.1593 uS at 1358 nA and a cold tail of 0.129 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 849.5 MHz, under 2 times the pole target f1 of 499.7 MHz (rule zero_factor), with gm1 of 31.1677 uS against 30.1593 uS at 1625 nA and a cold tail of 0.108 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 0.7 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 550.7 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 7.6143 uS against 7.0372 uS at 303.9 nA and a cold tail of 0.176 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 422.7 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 7.2080 uS against 7.0372 uS at 307.5 nA and a cold tail of 0.153 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 1.68 um puts the pair's zero gm1/(2 pi Cgd) at 439.7 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 7.4574 uS against 7.0372 uS at 348.9 nA and a cold tail of 0.138 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 1.5 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 586.8 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 16.2843 uS against 15.0796 uS at 651.2 nA and a cold tail of 0.174 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 448.2 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 15.3904 uS against 15.0796 uS at 659 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 3.36 um puts the pair's zero gm1/(2 pi Cgd) at 464.5 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 15.8669 uS against 15.0796 uS at 747.6 nA and a cold tail of 0.136 V against 0.2 V (rule tail_headroom) |
| 800 | 25 | 0.12 | 3 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | input, planned for gm1, its cold tail and its zero at 2 f1: at L 0.15 um a width of 26.9 um puts the pair's zero gm1/(2 pi Cgd) at 586.8 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 32.5686 uS against 30.1593 uS at 1302 nA and a cold tail of 0.174 V against 0.2 V (rule tail_headroom), and at L 0.5 um a width of 13.4 um puts the pair's zero gm1/(2 pi Cgd) at 448.2 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 30.7809 uS against 30.1593 uS at 1318 nA and a cold tail of 0.151 V against 0.2 V (rule tail_headroom), and at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 464.5 MHz, under 2 times the pole target f1 of 333.2 MHz (rule zero_factor), with gm1 of 31.7337 uS against 30.1593 uS at 1495 nA and a cold tail of 0.136 V against 0.2 V (rule tail_headroom) |
