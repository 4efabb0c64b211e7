# puctra_ota

puctra_ota is the gyrator's transconductor, a fully differential folded-cascode OTA with an NMOS input pair. It takes its reference current on its own ibias pin and makes every other bias inside, so a bench needs only a current source. Its first release was hand-sized from the plan's first-cut budget, and this note keeps the figures of that release. The hand sizes are now a test case, tests/cases/sizes_hand.tcl, and the cell is built from the sizes of `puctra size` (doc/sizing.md), which keep the circuit below and change the cascode branch.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground and substrate |
| ibias | input | reference current sunk by the cell, 100 nA nominal |
| vcm | input | common-mode reference, gates only |
| inp, inn | input | differential input |
| outp, outn | output | differential output, each loaded by 2 pF in the resonator |

## Circuit

The input pair M1a and M1b folds into the PMOS folding sources M3a and M3b. The PMOS cascodes M4a and M4b carry the signal to the outputs, and each output is pulled down by an NMOS cascode M5 over a fixed sink and a CM control device. The CMFB amplifier is two NMOS pairs that compare outp and outn with vcm. Their sensing drains meet in a PMOS diode, which is mirrored into the NMOS diode that sets the CM control gates. A rising output common mode therefore sinks more current and pulls it back.

Every bias current comes from ibias through NMOS units of W 1 um and L 8 um, 12.5 nA each at ibias = 100 nA. The folding sources and the vcasn feed mirror the PMOS diode M3d, which two of those units feed.

| branch | devices | current at ibias = 100 nA |
| --- | --- | --- |
| reference | Mreference, 8 units | 100 nA |
| input pair tail | Mtail, 8 units | 100 nA, so I1 = 50 nA |
| folding sources | M3a and M3b, 8 PMOS units each | 200 nA each |
| fixed sinks | Msink_a and Msink_b, 9 units each | 112.5 nA each |
| CM control | Mcm_a and Mcm_b, 3 units each | 37.5 nA each when balanced, so I4 = 150 nA |
| folding source gate | M3d, fed by Mvbp_feed | 25 nA |
| PMOS cascode gate | level stack and M4r, fed by Mvcasp_feed | 37.5 nA |
| NMOS cascode gate | Mvcasn_feed into M5r and its level stack | 25 nA |
| CMFB pairs | Mcmfb_in1 to Mcmfb_in4 | 25 nA a pair |
| CMFB output | Mcmfb_mirror into Mcmfb_diode | 25 nA |

The sum is 662.5 nA with ibias included. Against the budget, each input device runs at 50 nA instead of 52 nA, and gm1 is 1.29 uS against the 1.257 uS asked for. The cascode carries 150 nA in four units of W 0.42 um and L 0.5 um, which is 89 nA/um.

Each ratio is built from equal units repeated with the kit device's multiplier. The kit's models bin a multi-finger device by its total width, and some of those bins fail their parameter checks, so a mirror drawn as one wide device would simulate differently from its extracted fingers (design review, B2).

### Cascode gates

The plan asks for a PMOS cascode gate that comes from a replica of the cascode at the same current density, so that the folding sources keep at least 0.3 V at every corner (design review, R8). M4r is that replica, one cascode unit at 37.5 nA, diode-connected onto vcasp. Its source sits on a stack of seven pfets of W 0.42 um and L 10 um whose gates are also on vcasp. The stack runs in strong inversion and so drops the difference between its own VSG and the replica's, 0.35 V to 0.51 V. Since the replica matches M4 in density and body bias, the folding nodes sit where the replica's source sits.

The drop rises with temperature by about 1.3 mV/K between slow_cold and slow_hot, because the weak-inversion replica's VSG falls faster than the stack's. The coldest corners therefore set the stack length. A first schematic with six units left the folding source 0.31 V at sf and -40 C, in a probe run that is not kept, so we use seven.

The NMOS cascode gate comes from the same arrangement, M5r over five nfets of W 0.42 um and L 8 um. It leaves the sinks 0.13 V to 0.19 V (v_sink_v below), enough for saturation in weak inversion.

## Results after extraction

All figures below come from `make test` at commit 96d5351 (signoff's ota bench on the extracted netlist, with 2 pF on each output). The locked row ota_gain asks for at least 50 dB, and the project rows ota_fold_headroom and ota_cm_settled ask for at least 0.3 V and a settled common mode.

| figure | tt | slow_cold | fast_hot | slow_hot |
| --- | --- | --- | --- | --- |
| dc_gain_db | 70.56 | 69.19 | 70.02 | 70.66 |
| gain, V/V | 3370 | 2880 | 3170 | 3410 |
| ugf_khz | 101.3 | 116.0 | 87.7 | 88.8 |
| phase_margin_deg | 89.7 | 89.7 | 89.7 | 89.7 |
| p2_mhz | 18.35 | 20.16 | 16.71 | 16.34 |
| vsd_fold_v | 0.437 | 0.349 | 0.493 | 0.511 |
| v_tail_v | 0.367 | 0.224 | 0.352 | 0.471 |
| v_sink_v | 0.153 | 0.129 | 0.172 | 0.186 |
| vout_cm_v | 0.926 | 0.831 | 0.832 | 1.021 |
| idd_ua, ibias included | 0.681 | 0.658 | 0.678 | 0.691 |
| cm_settle_us | 22.2 | 20.2 | 23.1 | 24.9 |

- The supply current at tt is 0.681 uA against the 0.6625 uA of the branch table, 2.7% more.
- The output common mode sits 20 mV to 31 mV above vcm, because the CMFB loop has finite gain against the mirror errors of its unequal drain voltages. This is small against the output range.
- p2 is the single pole that gives the excess phase seen at 1 MHz. It is lower than the folding node's own pole because of the input pair's zero (design review, B1). At Qi = 9.1 and 100 kHz, 18.35 MHz gives a pole factor of about 20 and lifts Q by about 11%, which is slightly more than the delta of 0.10. The sizing step has to count the zero and the extracted wiring.

## Second pole by hand

`tool/puctra pole` reads the extracted netlist, sums the capacitance on fold_a, takes the operating point at tt, and compares two hand figures with simulation. The same `make test` at commit 96d5351 gives the following.

| figure | value |
| --- | --- |
| Cn1, devices and wiring | 12.83 fF |
| of which extracted wiring | 4.85 fF |
| Cn1 in differential mode, with the coupling to fold_b counted twice | 14.05 fF |
| gm4 + gmb4 + gds4 | 3.18 uS |
| folding node pole, by hand | 39.43 MHz |
| folding node pole, simulated from the node's impedance | 38.96 MHz, ratio 0.988 |
| input pair zero, gm1/(2 pi Cff) with Cff = 4.69 fF | 43.82 MHz |
| p2 by hand, from the differential pole and the zero | 19.77 MHz |
| p2 simulated | 18.35 MHz, ratio 0.928 |
| the paper's gm4/(4 pi Cn1) | 16.30 MHz, 2.42 times below the folding node pole |

Both ratios must lie within 15%, and tests check the comparison just inside and outside that band and at a factor of 2. The 2.42 is the factor that finding R3 predicted.

## Layout

layout/puctra_ota.tcl draws the cell from the kit's device generators, one generator cell for each unit. It is 38.85 um by 37.96 um, and signoff's puctra_ota.area_um2 is 1474.9. The cell is now drawn from the tool's sizes through the shared placers, and doc/layout.md gives its present size and area.

- The NMOS group sits in a closed p+ ring on vss, with a p+ strip between its rows. Its three rows hold the bias mirrors with the reference and tail interleaved, the sinks and CM control devices interleaved, and the input row.
- The input row has the pair as A B B A with a dummy at each end, whose gate, source and drain are on vss.
- The PMOS group sits in an n-well inside a closed n+ ring on vdd. Its row reads CMFB loads, M3d and M3a, the cascodes, M3b and the vcasn feed, M4r and the level stack. The cascodes stand right above the input pair, so each folding node is one short track.
- vss is the only net that taps the substrate. Every port is labelled on metal in the top cell.

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass in signoff. The planted faults open_cm_control and cut_spacing are caught by lvs and drc.

## Run time

`make test` on a clean clone, started by `.ci/run` under `taskset -c 0,1` with an empty HOME at commit 96d5351, took 39.4 s of wall time and 50.5 s of processor time, about 0.85 core-minutes against the plan's 90. After `make clean` on all eight cores of this machine, `make test` took 27.8 s.
