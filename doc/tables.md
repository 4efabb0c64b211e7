# The gm/ID tables

The sizing step reads every device from tables of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 rather than from a model of its own. The tables carry VDS, VSB, gmb and the source capacitances because the gain rests on the folding source's VSD (R8) and the cascode pole on Cgs4 + Csb4 (R2, R3).

## The sweep

`puctra tables build/gmid` writes one ngspice deck for each corner and temperature, over the kit's libs.tech/combined/sky130.lib.spice, and runs them in their own folders under build/gmid/run/, one thread each, spread over the cores.

| corner | temperatures |
| --- | --- |
| tt | 27 C |
| ss | -40 C, 85 C |
| ff | -40 C, 85 C |

Each deck holds one device of W = 2 um for each L of 0.15, 0.5, 1, 2, 4 and 8 um, for both types, with the source on ground. Each device gets the source and drain diffusion that the kit's xschem symbols and Magic's extraction give a single finger, 0.29 um long, so its junctions are those of a drawn device. It sweeps VGS from 0 to 1.8 V in 10 mV steps at VDS of 0.05, 0.1, 0.2, 0.3, 0.5, 0.9, 1.35 and 1.8 V and VSB of 0, 0.25, 0.5, 0.7 and 0.9 V, and writes each device's operating-point parameters with wrdata. The pfet is driven with negative voltages, so its table holds VSG, VSD and VBS as positive numbers.

The plan sweeps VSB to 0.5 V. We sweep it to 0.9 V because a gate stack's replica sits on the stack's drop, and at f0 of 200 kHz the PMOS replica's VSB at tt is 0.63 V (tests/cases/spec_f0_200k.tcl). The added points leave every lookup between 0 and 0.5 V unchanged.

Tcl turns the raw sweeps into build/gmid/{nfet,pfet}_{tt_27,ss_n40,ss_85,ff_n40,ff_85}.csv. The first line names the device, corner, temperature and ngspice version. The tables are never committed.

Every ngspice run of the tool starts in a run folder whose .spiceinit sets ng_nomodcheck, as signoff's runs do. Without it, ngspice checks the model parameters as it loads them and rewrites the ff pfet bin that holds L 0.15 um, setting A2 of 1.16 to 1 and A1 to 0. With the setting, every row of the ff pfet tables at L 0.15 um moved, by up to 3.9%, and 15 rows at other lengths moved in the sixth digit. The other tables came out byte-identical, and so did the proof case's sizes, predictions and report and the reports of the proof case and the two tested points (runs of `make all` and `puctra point` before and after commit a306736).

## Columns

Every value is in SI units, and a value per W is per metre of width, so id_w in A/m reads directly as uA/um.

| column | meaning |
| --- | --- |
| l | drawn length in um, since one file holds all six |
| vgs, vds, vsb | bias magnitudes in V |
| id_w | drain current over W |
| gm_id, gmb_gm, gm_gds | gm/ID, gmb/gm and gm/gds |
| cgg_w | gate capacitance, the intrinsic cgg plus the three overlaps, over W |
| cgs_w | the source's capacitance to the gate, -csg plus the source overlap, over W |
| cgd_w | the drain's charge per volt on the gate, -cdg plus the drain overlap, over W, which feeds the input into the folding node (design review, B1) |
| csb_w | the rest of the source's capacitance, css + csg plus the source junction, over W |
| cdb_w | the whole capacitance of the drain node with the other terminals held, cdd plus the drain junction and overlap, over W |
| cdiode_w | the capacitance of a diode's node, gate and drain tied with the source and body held, cgg + cgd + cdg + cdd plus the drain junction and the source and body overlaps, over W |
| ft | gm/(2 pi Cgg) |

We add the overlaps ourselves because the kit's BSIM4 reports the intrinsic capacitances without them. The gate current of an AC run at 1 kHz matches cgg plus cgso, cgdo and cgbo, and the second method below repeats that at every corner. cgs_w, cgd_w, csb_w and cdb_w come from the rows of the source and the drain in the capacitance matrix. With its gate held, a source node sees cgs_w + csb_w, which is the plan's Cgs4 + Csb4 for the cascode, and a drain node sees cdb_w. The kit's charge partition makes the drain's row nonreciprocal. In saturation cdd is near zero while -cdg is several femtofarads, so the drain's capacitance to the gate is kept apart as cgd_w and is used only for the input pair's zero. The gate's charge per volt on the drain, cgd, is near zero there, so where a diode ties the two the couplings do not cancel in pairs, and cdiode_w is summed from the matrix itself. An earlier form, cgg_w + cdb_w - 2 cgd_w, put the proof case's damping device at 5.5 fF, where ngspice's operating point of the sized schematic, in a deck that is not kept, gives 10.3 fF and cdiode_w 10.2 fF (doc/sizing.md).

## The lookup

`puctra::table_lookup TABLE QUANTITY L VDS VSB BY VALUE` returns a quantity where gm/ID (BY gm_id) or the current density (BY id_w) takes a value. At each of the eight grid nodes around L, VDS and VSB it solves along VGS, linearly in gm/ID or in log ID, and it then interpolates the eight results linearly in L, VDS and VSB. gm/gds is interpolated in its logarithm, since in weak inversion it grows about exponentially with VDS until the drain saturates.

Only the branch from the gm/ID peak upwards in VGS is solved. Below the peak, leakage bends gm/ID down again, and a second solution there would be meaningless. `puctra::highest_gm_id TABLE L VDS VSB FT` returns the highest gm/ID on that branch whose fT meets a bound.

Each stops with an error that names the value and the range when L, VDS, VSB, gm/ID or the density lies outside the swept grid, when a table is missing, or when a line of it does not parse. During sizing the same error also names the device, the corner and the rule that asked for the value (doc/sizing.md).

## Checks

All figures in this section come from `make clean; make test` at commit d39c5ab, which writes both `puctra tables` and `puctra tables --summary` into build/gmid/report.txt.

### Second method

At every corner, the nfet at L 1 um and 51 nA and the pfet at L 4 um and 282 nA, both at VDS 0.9 V and VSB 0, run again as a single device at the VGS that the table gives. gm and gds come from AC currents at 1 kHz, and Cgg from the gate current. Each ratio of table to single device must lie within 2%.

| device | corner | gm/ID | gm/gds | Cgg | fT |
| --- | --- | --- | --- | --- | --- |
| nfet | tt 27 C | 1.0001 | 1.0002 | 1.0000 | 1.0034 |
| nfet | ss -40 C | 1.0001 | 1.0004 | 1.0000 | 1.0054 |
| nfet | ss 85 C | 1.0001 | 1.0002 | 1.0000 | 1.0018 |
| nfet | ff -40 C | 1.0001 | 1.0004 | 1.0000 | 1.0060 |
| nfet | ff 85 C | 1.0001 | 1.0002 | 1.0000 | 1.0016 |
| pfet | tt 27 C | 1.0005 | 1.0002 | 1.0003 | 1.0002 |
| pfet | ss -40 C | 1.0007 | 1.0001 | 1.0004 | 1.0002 |
| pfet | ss 85 C | 1.0005 | 1.0001 | 1.0003 | 1.0003 |
| pfet | ff -40 C | 1.0008 | 1.0000 | 1.0004 | 1.0003 |
| pfet | ff 85 C | 1.0005 | 1.0003 | 1.0003 | 1.0002 |

### Hand check at tt, 27 C

These are the probe values of the plan's first-cut budget and headroom notes. The check fails outside 5% on gm/ID, 30 mV on VGS and 25% on ro, which catches a factor of 2 and an ro read at the wrong VSD.

| device | bias | quantity | table | plan |
| --- | --- | --- | --- | --- |
| nfet, W 2 um, L 1 um | 51 nA, VDS 0.9 V | gm/ID | 24.38 per volt | 24.4 |
| nfet, W 2 um, L 1 um | 51 nA, VDS 0.9 V | VGS | 0.482 V | 0.48 V |
| pfet, W 2 um, L 4 um | 282 nA, VSD 0.9 V | ro | 360 Mohm | 361 Mohm |
| pfet, W 2 um, L 4 um | 282 nA, VSD 0.25 V | ro | 33.1 Mohm | 42 Mohm |

VSD 0.25 V lies between the swept 0.2 V and 0.3 V, so the last line also shows the interpolation in VDS. There ro rises from 15.2 Mohm to 71.8 Mohm, and a single-device run at 0.25 V, in a probe that is not kept, gave 38.8 Mohm. The logarithmic interpolation reads 15% low there and a linear one would read 13% high. We keep the logarithm for the sinks, which sit between 0.1 V and 0.2 V. On the hand-sized cell it brought the gain prediction from 1.25 times the bench to 0.97 times, in probes that are not kept.

### Summary

`puctra tables --summary` prints the pfet's weak-inversion plateau at L 0.5 um and VSD 0.9 V, and the nfet's gm/ID at 51 nA at L 1 um and VDS 0.9 V, for each corner.

| corner | pfet gm/ID at 20 nA | 50 nA | 100 nA | 200 nA | nfet gm/ID at 51 nA |
| --- | --- | --- | --- | --- | --- |
| tt 27 C | 17.6 | 17.1 | 17.1 | 17.1 | 24.38 |
| ss -40 C | 20.7 | 21.2 | 21.6 | 21.7 | 28.65 |
| ss 85 C | 17.2 | 15.9 | 15.4 | 15.0 | 21.07 |
| ff -40 C | 20.7 | 21.1 | 21.5 | 21.6 | 28.83 |
| ff 85 C | 17.2 | 15.9 | 15.3 | 15.0 | 21.09 |

At 85 C the nfet's gm/ID is 14% below tt, which is the fall that the plan's budget assumes for slow_hot.

## Cost

At commit 3cbc733, which added cdiode_w, `taskset -c 2,3 ./tool/puctra tables FOLDER 2` into an empty folder took 77.1 s of wall time on two cores and 1.80 core-minutes of CPU for the 15 ngspice runs (5 sweeps and 10 single devices) and the tables. A CI run held cores 0 and 1 of the same machine meanwhile. Together with the chart's 0.80 core-minutes (doc/chart.md), that is 2.6 of the plan's 6 core-minutes for tables and chart. The same command took 62.3 s and 1.50 core-minutes under `taskset -c 0,1` at commit 9b26b27, with 1.05 core-minutes in ngspice, and 51.4 s and 1.32 core-minutes at commit f05c2c9, with VSB swept to 0.5 V.

ng_nomodcheck saves little here. We ran `./tool/puctra tables FOLDER 2` at commit 56275df under `taskset -c 4,5` and at commit a306736 under `taskset -c 6,7` side by side on this machine. They took 130.7 s and 131.9 s of wall time and 3.20 and 3.14 core-minutes, a ratio of 0.98. `puctra point` on the proof case and on the 800 kHz point, on one core each, took 33.9 s and 42.0 s before and 38.7 s and 39.0 s after, a ratio of 1.02 over both. Loading the kit's models takes about 5 s a run with the check or without it.
