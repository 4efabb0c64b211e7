# Sizing puctra_ota

`puctra size spec/resonator.tcl build/gmid build/chart/chart.csv build/sizing` turns the resonator specification into the sizes of puctra_ota. It writes build/sizing/sizes.tcl, which the Magic generator and `puctra views` read, build/sizing/report.md with the requirement that sized each device, and build/sizing/predictions.tcl. The circuit is the one of doc/ota.md, and only its sizes come from the tool.

Unless a line says otherwise, every figure here comes from `make test` at commit ac162ef on this machine.

## The specification

A specification is a Tcl dict that the tool reads in a safe interpreter. It needs only f0, q, delta and load. spec/resonator.tcl gives every key.

| key | proof case | default | meaning |
| --- | --- | --- | --- |
| f0 | 100 kHz | none | resonance frequency |
| q, delta | 10, 0.10 | none | target Q and its tolerable rise |
| load | 1 pF | none | differential load C, so Cnode is 2 pF |
| kit, nfet, pfet | sky130A, sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | the same | checked against the kit under PDK_ROOT |
| vdd | 1.8 V | 1.8 V | nominal supply, 0.9 of it at the cold corner |
| ibias, bias_unit | 100 nA, 12.5 nA | chosen by the tool | reference current and the unit of every current |
| fold_wiring, fold_coupling | 5.41 fF, 1.22 fF | the same | extracted wiring on fold_a, and its part to fold_b |

A missing f0, q, delta or load, a value that is not a positive number, one of ibias and bias_unit without the other, an ibias that is not a whole number of units, or a kit or device that is not on this machine stops the tool with a message that names the key. The whole-units check allows a millionth of a unit, since 120 nA over 40 nA is 2.9999999999999996 in floating point.

The wiring figures come from `puctra pole` on the first extracted tool-sized cell, at commit d39c5ab. That cell was sized with the hand-sized cell's 4.85 fF from doc/ota.md, and both values give the same cascode. The cell of this run has 5.39 fF of wiring and the same 1.22 fF to fold_b.

## The range

The tool's stated range is f0 from 10 kHz to 1 MHz, Q from 2 to 30, delta from 0.05 to 0.15 and a differential load from 0.5 pF to 4 pF, on 1.8 V with the same topology. Inside it the tool either sizes the block within its own prediction or stops with the physical limit that it meets. `make sweep` maps the range on a grid of 120 specifications (The sweep, below).

When the specification gives no ibias, the tool chooses the bias unit and ibias and says why in report.md.

- I1 comes from the input pair's plan (step 2 below), without rounding.
- The damping pair needs gmd = gm1/Qd, with Qd taken at a planned OTA gain of 2000.
- The bias unit is I1/(2 n1) for the least n1 of PMOS units that puts the damping pair's tail at a whole number of bias units with its gm/ID within 15% of 0.8 of its peak at L 8 um. The damping pair's width then trims the rest.
- ibias is one OTA's tail, 2 I1, so the reference and the tails mirror one to one.

## The order of sizing

The tool follows the plan and looks every device up in the gm/ID tables (doc/tables.md) at its planned VDS and VSB. The figures are the proof case's.

1. Gm = w0 C = 0.6283 uS, so each input device needs gm1 = 1.2566 uS. Qi = Q/(1 + delta) = 9.0909, the chart gives x = 21.988 for delta = 0.10, and f1 = x Qi f0 = 19.99 MHz. Before anything else the tool checks that a PMOS cascode at L 0.5 um or 0.15 um can reach f1 at all.
2. The input pair plans its L and gm/ID. At each L of 1, 0.5 and 0.15 um it takes 0.88 of the weak-inversion peak gm/ID, about 12 nA/um at L 1 um, since nearer the peak the pair would need ten times the width for the last 7% of gm/ID. Where that density puts the pair's zero gm1/(2 pi Cgd) under twice f1, the density rises to the zero's. The L that needs the least I1 is tried first, the longest where several tie. Here L 1 um plans 48 nA.
3. I1 takes the least whole number of PMOS units (two bias units, 25 nA) for that plan, since the folding source carries I1 + I4 in PMOS units. Where the cold tail widens the pair past what gm1 needs, the current falls first. That is 8 units of tail (50 nA a device). The pair takes the least width that meets gm1 at tt and leaves the tail 0.2 V at ss, -40 C and 1.62 V, in devices of W 2 um where whole devices put gm1 no more than 5% over and keep the zero, and otherwise in equal devices. Two devices give gm1 = 1.308 uS, a cold tail of 0.222 V and a zero at 46 MHz. A width that puts the zero under 2 f1 stops this L, and the next L of the plan is tried.
4. Unit devices widen in proportion where the bias unit is larger than 12.5 nA, so that they keep the density and voltages that the proof case was planned at, and keep their width below it. The PMOS unit keeps L 4 um unless the folding source's drain would hold the cascode's loop gain over 0.5, and then shortens through L 2 um and 1 um at the same current a square.
5. The tool finds the density of least I4 from I4 = 4 pi f1 Crest / ((gm/ID)(1 - g)), where the loop gain g counts the cascode's own Cgs4 + Csb4 and the folding source's drain, which grows with I4. The iteration stops with an error when g passes 0.5 or after 50 steps, and the error says how much of g is the folding source's drain. Here g is 0.28.
6. The least-I4 cascode, 174 nA at 260 nA/um, is narrower than four units of the least width (0.42 um). The replica is one unit, so four units keep its current to a quarter of I4, and at that width the least current that meets f1 is 18 units. Four equal devices need a multiple of four, so I4 is 20 units, 250 nA.
7. The I4 floor is I1 plus the CM control share, 8 units here, so it does not bind. Where it binds, as at x = 2 or at low f0, the tool keeps four units and brings the pole down to f1 by width at L 0.5 um, then by a longer L up to 8 um, then by width at L 8 um, so that the paper's pole still lands at f1.
8. The folding source carries I1 + I4 in PMOS units of 25 nA, mirrored from a diode of a quarter as many units (finding B3). The sinks take what the folding source gives less I1, counted from the currents that the mirrors give at their planned VDS, and the CM control device takes half of them (finding B4). The NMOS cascode runs at one PMOS unit a device, fed by one PMOS unit into its replica.
9. Each level stack is the fewest devices that keep a headroom at ss and ff at -40 C with the low supply. Each level device keeps the current a square that the proof case's replica gives it, 62.5 nA in W 0.42 um and L 10 um for the PMOS stack and 25 nA in W 0.42 um and L 8 um for the NMOS stack, and widens at more current or lengthens at less. The PMOS stack keeps the folding source 0.37 V, which is the row's 0.3 V and 0.07 V in hand. The tables read 0.033 V high at slow_cold on the hand-sized cell, and a probe of a shorter stack at sf and -40 C (doc/ota.md) left only 0.31 V. The NMOS stack keeps the sinks 0.11 V, a little over 4 kT/q at 27 C.
10. The damping pair's tail takes the whole number of bias units that puts its gm/ID nearest 0.8 of its peak at L 8 um, of those under 0.97 of the peak. Here that is one unit, at 22.8 per volt. Its devices sit at L 8 um at the width that gives gmd. Where that is under the least width and the least width misses Qd by more than 2%, they lengthen at the same W/L. Where their capacitance on node pair A passes 2% of Cnode, they shorten through L 4, 2 and 1 um. The proof case's least width gives Qd of 9.079 against 9.170, so it stays at W 0.42 um and L 8 um.

The proof case keeps its sizes, views and netlists in the range release, as `diff` of build/sizing/sizes.tcl against that of commit 02ddae6 shows. Its predicted Q at 100 kHz moves from 9.734 to 9.731, since the damping pair's gm/ID is now looked up with its tail solved from its own VGS at the rounded width.

## Sizes

| device | model | W (um) | L (um) | m | sized by | hand size |
| --- | --- | --- | --- | --- | --- | --- |
| reference, tail | nfet | 1 | 8 | 8, 8 | ibias, and 2 I1 | same |
| sink, cm_control | nfet | 1 | 8 | 10, 11 | the mirror balance at tt, half under CM control | 9, 3 |
| vbp_feed | nfet | 1 | 8 | 6 | the folding source diode's three PMOS units | 2 |
| cmfb_tail | nfet | 1 | 8 | 2 each | one PMOS unit | same |
| cmfb_diode | nfet | 1 | 8 | 4 | the CMFB mirror's two PMOS units | 2 |
| vcasp_feed | nfet | 1 | 8 | 5 | one cascode unit's current | 3 |
| input | nfet | 2 | 1 | 2 | gm1 and the cold tail | same |
| fold | pfet | 0.5 | 4 | 12 | I1 + I4 | 8 |
| fold_diode | pfet | 0.5 | 4 | 3 | a quarter of the folding source at most | 1 |
| vcasn_feed, cmfb_load | pfet | 0.5 | 4 | 1 each | the PMOS unit | same |
| cmfb_mirror | pfet | 0.5 | 4 | 2 | twice the sense side | 1, as a cmfb_load |
| cascode_p, replica_p | pfet | 0.42 | 0.5 | 4, 1 | least I4 for f1 in four units | same widths, 150 nA |
| level_p | pfet | 0.42 | 10 | 5 in series | 0.396 V of folding headroom at the cold corners | 7 in series |
| cascode_n, replica_n | nfet | 0.42 | 1 | 10, 1 | I4 in PMOS units | 6, 1 |
| level_n | nfet | 0.42 | 8 | 5 in series | 0.114 V of sink headroom at the cold corners | same |
| cmfb_input | nfet | 1 | 1 | 1 | fixed | same |

The tool gives the cascode 250 nA where the hand design gave it 150 nA. The hand design was sized with the plan's 7.4 fF for Crest, while the tables with the junctions of drawn devices and the extracted wiring give Cn1 of 15 fF in differential mode. At 150 nA the paper's pole was 16.3 MHz, below its 20 MHz target, and the tool now meets the target. The replica then carries 62.5 nA, so five level devices give the headroom that seven gave at 37.5 nA. The cell grows from 1474.9 um2 to 2329.3 um2, with the mirrors of findings B3 and B4.

`puctra views` refuses a W or L outside the bins of the kit's continuous models of nfet_01v8 and pfet_01v8, which cover L from 0.15 to 20.2 um and W from 0.42 to 1010 um, and names the cell, the device and the limit before it writes any file.

xschem takes a child cell from the first folder of its library path that holds it, so a netlist can embed cells of another build without any error. The netlist rule therefore runs `puctra devices NETLIST SIZES` on every netlist it writes. Each device of the netlist's cell and of every cell it embeds must have the model, W, L, m and stack length that the build's sizes give, and the MiM units of puctra_loads their model, W, L and count. The check names each cell and device that differs, a device that the sizes do not give, and a cell that the netlist lacks. The proof case, the node cases and the simulated points all pass through the same rule, and signoff reads the netlists that it writes.

## Predictions against the extracted cell

`puctra compare` runs the ota bench at tt on the extracted cell, and `puctra pole` the folding node's impedance. Each ratio must lie within 15%.

| figure | predicted | simulated | ratio |
| --- | --- | --- | --- |
| gain, V/V | 2111 | 2228 | 0.947 |
| folding node pole, MHz | 54.36 | 57.01 | 0.954 |
| input pair zero, MHz | 46.0 | 43.81, by hand from the extracted operating point | 1.050 |
| equivalent pole p2, MHz | 24.92 | 21.92 | 1.136 |
| physical pole factor xp | 27.41 | 24.12 | 1.136 |
| Q/Qi at xp | 1.079 | 1.090 | 0.989 |
| supply current with ibias, uA | 0.9625 | 0.9808 | 0.981 |
| folding source VSD, V | 0.462 | 0.445 | 1.039 |

p2 is the least accurate figure. From the extracted operating point, `puctra pole` puts p2 at 23.75 MHz by hand, 1.084 times the bench's figure, so about half of the gap lies between the hand relation and the bench's phase reading, and half in the tables.

## The load nodes

The block's prediction counts every device with a terminal on a load node besides its MiM. `puctra size` finds them in the device tables that `puctra views` draws the schematics from, so a device added to a cell is counted, or stops the tool with its name, with no edit to the prediction. Each device is looked up in the tt table at its own L, W, current and terminal voltages.

| terminals on the node | capacitance from the tables |
| --- | --- |
| drain | cdb_w, the drain with the other terminals held |
| gate | cgg_w |
| gate and drain, a diode | cdiode_w (doc/tables.md) |

Any other set of terminals stops the tool. Both node pairs and the inputs sit at vcm, the tail of a pair is solved from its gate voltage, and the CMFB's sense and reference nodes sit one diode drop under vdd. The CMFB pairs' tails move with half the signal, so their gates are counted about 1.2 fF high on each node. That figure comes from the sized schematic's operating point, in a deck that is not kept.

Node pair A carries puctra_gq and node pair B does not, so the two pairs differ. With C_A and C_B on a node, f0 = gm1/(2 pi sqrt(C_A C_B)). From (s C_A + G_A) v_A + Gm v_B = 0 and (s C_B + G_B) v_B = Gm v_A, 1/Qi = (gmd/gm1 + 1/A)/r + r/A with r = sqrt(C_A/C_B), so a heavier pair A raises Q. The Q check of `puctra size` names this imbalance as a third factor beside the damping pair and the pole, and the node factor's reason lists every device on both pairs with its share, largest first.

On the proof case the devices add 32.9 fF to each node of pair A and 22.1 fF to pair B (report.md of `make test` at commit 3cbc733).

| device | terminals | pair A, fF | pair B, fF |
| --- | --- | --- | --- |
| the other OTA's input | gate | 14.59 | 14.59 |
| puctra_gq's damping | gate and drain | 10.23 | |
| the OTA's cmfb_input | gate | 3.694 | 3.694 |
| the OTA's cascode_n | drain | 2.995 | 2.995 |
| the OTA's cascode_p | drain | 0.823 | 0.823 |
| puctra_gq's input | drain | 0.313 | |
| puctra_gq's source | drain | 0.244 | |

### Against the schematic

`puctra node`, in `make test`, runs the sized resonator schematic at tt and the predictions' ibias. It puts a unit AC current into each node of a pair in opposite senses, with the inputs held, and takes the node's capacitance from the imaginary part of its admittance, B = w C - 1/(w L), at two frequencies. Near f0 the damping on the other pair bends the gyrator's part away from 1/w, and a first form of the command, which fitted at f0 and 2 f0, put pair B of the proof case at 16.1 fF. In sweeps from 10 kHz to 10 MHz, which are not kept, the fitted C of pair B settled from about 500 kHz up, so the command fits at 10 f0 and 20 f0, well under the OTAs' second pole. Each pair's own MiM units run alone in the same deck, and the devices' share is the difference, so that a fault in one pair's MiM is named as such. The same command measures f0 and Q of the differential response at that ibias. Each pair's devices must lie within 15% of the prediction, its MiM within 1%, f0 within 10% and Q within 20%. tests/node.test holds each limit and runs the command on an ideal tank with 30 fF and 10 fF of known devices, which it reads back to 0.01 fF.

`make test` runs it on the proof case and on tests/cases/spec_wide_damping.tcl, which asks for Q of 8.4. Up to commit 02ddae6 the damping pair took gm/ID of 27.2 at its single bias unit and L 8 um, so its devices were W 24.12 um. The figures of that form come from `make test` at commit f136478, which prints the MiM of each pair, and commit 3cbc733 gave the same figures with one MiM line. In the range release the same damping pair shortens to L 2 um and W 5.04 um, under 2% of Cnode, and `make cases` at commit 001e0d3 gives the third pair of columns.

| figure | proof case, predicted | simulated | ratio | wide_damping at L 8 um, predicted | simulated | ratio | wide_damping at L 2 um, predicted | simulated | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| MiM of a node of either pair, pF | 1.9996 | 1.9996 | 1.000 | 1.9996 | 1.9996 | 1.000 | 2 | 2 | 1.000 |
| devices on a node of pair A, fF | 32.89 | 33.14 | 0.993 | 472.8 | 473.4 | 0.999 | 51.81 | 51.89 | 0.998 |
| devices on a node of pair B, fF | 22.10 | 22.29 | 0.992 | 21.50 | 21.59 | 0.996 | 21.5 | 21.6 | 0.995 |
| f0 at 100 nA, kHz | 102.7 | 105.2 | 0.976 | 93.12 | 95.39 | 0.976 | 102.2 | 104.7 | 0.977 |
| Q at 100 nA | 9.734 | 10.01 | 0.973 | 9.125 | 8.619 | 1.059 | 8.262 | 7.977 | 1.036 |

The remaining 2.4% of f0 is gm1, which the tables put at 1.308 uS and the same operating point at 1.34 uS. The prediction of commit f8d09a7, which left puctra_gq off the nodes, gave wide_damping f0 of 103.19 kHz and Q of 8.194 for the same sizes, 1.082 and 0.951 times the schematic. With Q of 8.3 (tests/cases/spec_damping_heavy.tcl) the damping devices were W 40.59 um and held 699 fF. At commit 3cbc733 the tool stopped there on f0 of 88.3 kHz and named the damping pair first, while the prediction of commit f8d09a7 passed with f0 of 103.19 kHz and Q of 8.088. Both older figures come from that commit's `puctra::predict_block` on the tables of commit 3cbc733 with cdiode_w removed.

The fault gq_off_the_nodes leaves puctra_gq's devices off the prediction again. Its entry runs `make node`, which must fail on pair A. In `signoff run signoff/resonator.toml --only faults -v` on the working tree just before commit 3cbc733, which differs from it in comments only, pair A's devices were predicted at 22.1 fF against 33.14 fF, a ratio of 0.667.

## Sign-off on the tool's sizes

signoff runs the ota bench on the extracted cell at the four locked corners. The cm_kick_mv and cm_settle_us lines come from `make test` at commit aea8c7d, after the bench's kick was raised to 70 nA (V5 in doc/design_review.rst), and the other lines are the same in both runs.

| figure | tt | slow_cold | fast_hot | slow_hot |
| --- | --- | --- | --- | --- |
| dc_gain_db | 66.96 | 65.39 | 66.67 | 67.15 |
| p2_mhz | 21.92 | 23.92 | 19.85 | 19.55 |
| vsd_fold_v | 0.445 | 0.361 | 0.498 | 0.520 |
| vout_cm_v | 0.904 | 0.814 | 0.811 | 0.995 |
| v_tail_v | 0.367 | 0.224 | 0.352 | 0.471 |
| v_sink_v | 0.153 | 0.129 | 0.172 | 0.186 |
| idd_ua, ibias included | 0.981 | 0.949 | 0.978 | 0.996 |
| cm_kick_mv | 51.8 | 48.5 | 57.3 | 57.0 |
| cm_settle_us | 8.1 | 7.4 | 9.1 | 8.9 |

ota_gain (at least 50 dB), ota_fold_headroom (at least 0.3 V) and ota_cm_settled are met at every corner. DRC, LVS, extraction, the rebuilt entries and both faults pass.

## Stops

The tool stops with an error rather than write sizes that it cannot stand behind. Each message names the device by its key in the sizes, the rule that sized it, and for a lookup the corner.

- Every loop is bounded by a count. The input pair's and the damping pair's tail voltages, the gate stacks and the fixed point of I4 and Cn1 settle to 1 nV or stop after 50 passes (rule iteration_limit). The searches over whole units stop after 200 passes (rule search_limit), and the stacks after 20 devices (rule stack_limit). The proof case needs 21 passes, in its gate stacks.
- A lookup outside the tables stops with the value, the range and the grid point, prefixed by the device, the rule and the corner. The tables sweep VSB to 0.9 V (doc/tables.md).
- A gate stack's iteration holds its biases and its density inside the table's grid while it runs, and moves the replica's drop halfway each step, since a plain step swings about the drop near the least VDS. A stack that settles with anything held does not count as keeping its headroom, and at tt it stops the tool. A stack that does not settle within its passes counts as not keeping it, and the next longer stack is tried. Only where no stack settles does the bound stop the tool.
- The physical limits of the range each stop the tool with their own message. The PMOS cascode that no density at L 0.15 um brings under its loop gain names f1. The input pair whose zero falls under twice f1 before its cold tail is met names the width, the zero and the tail at each L. A pair or a damping diode whose VGS passes vcm says so. The folding source whose drain holds the cascode's loop gain over 0.5 names its share and its unit. A level stack of 20 devices that leaves too little headroom names the replica's current and its current a square. Every drawn L stays at or under 20 um, where the kit's continuous models end (rule kit_longest).
- The block's prediction at tt must meet the specification. f0 at the specification's ibias must lie within 10% of f0 (rule f0_tolerance), and Q from Q (1 - delta) to Q (1 + delta). f0 is the product of two factors, gm1 against what f0 needs and the nodes' capacitance against the specification's load. Q is the product of three, the block's Qi on even nodes against the sizing's Qi, the lift from pair A's heavier nodes (see The load nodes), and the pole's lift against 1 + delta. The message names the device of the factor furthest from 1 with the rules that set it. For the pole that is the input pair when its zero lies under the folding node's pole, and the PMOS cascode otherwise.

Where the tool chose ibias and its first pass predicts f0 more than 2% off, it sizes once more with gm1 scaled by that miss, since the devices on the nodes pull f0 down by what they add to Cnode (rule chosen_f0_tolerance). A given ibias is never moved. report.md says how the bias unit was chosen and names every key of the specification outside the stated range.

The block line of `puctra size`, report.md and predictions.tcl name the specification's f0 and ibias. The block predictions carry ibias_na and f0_khz, and `puctra compare` refuses predictions for any other than the ac bench's 100 nA and 100 kHz. `puctra point` runs the ac and ringdown benches at the predictions' own ibias and f0 (doc/resonator.md).

## Other specifications

The tests size specifications of our own in tests/cases/. At 150 kHz and at 2 pF the input current rises by 1.5 and 2 times. Q of 5 and 15 take less and more cascode current. A pole target of 20 GHz (f0 of 100 MHz) stops because no density of the PMOS cascode at L 0.15 um keeps its loop gain under 0.5, and the message names the pole target.

A review ran `puctra size` on six specifications at commit f9d8600, each spec/resonator.tcl with one or two keys changed, and a fresh review of the repairs added four more. Each is a tcltest in tests/sizing.test with its specification in tests/cases/. Before the repairs, the review's six ran at commit f9d8600, and fold_wiring_50f ran on the code of commit 6a80938 with the tables of commit 9b26b27. The outcomes below are from `./tool/puctra size tests/cases/spec_NAME.tcl build/gmid build/chart/chart.csv OUT` at commit 9b26b27.

| specification | before the repairs | at commit 9b26b27 |
| --- | --- | --- |
| bias_unit_50n, bias unit 50 nA | no end, the unit search looped | stops. I1 rounds up to one PMOS unit of 100 nA, so f0 at 100 nA is 198.3 kHz and the input pair is named |
| ibias_120n, 120 nA in units of 40 nA | refused as not a whole number of units | reads. I1 of 80 nA puts f0 at 160.8 kHz, and the input pair is named |
| f0_200k, 200 kHz at 200 nA in units of 25 nA | a lookup past VSB 0.5 V that named no rule | sizes. f0 at 200 nA is 202.1 kHz and Q 10.08 |
| ibias_150n, 150 nA in units of 37.5 nA | sized to a predicted Q of 5.13 with no warning | stops. f0 of 151.3 kHz names the input pair, and Q of 5.13 the damping pair at the least width |
| q_12, Q of 12 | sized to a predicted Q of 9.69 with no warning | stops. Q of 9.69 lies outside 10.8 to 13.2, and the damping pair at the least width at L 8 is named |
| q_6, Q of 6 | gm/ID of 38.26 past the table, naming no device | stops. The damping pair, its rule and tt are named with the same gm/ID |
| fold_wiring_50f, 50 fF on the folding node at 1.7 V | a stack lookup past the table's density, naming no device | sizes, with two level devices in the PMOS stack. f0 at 100 nA is 104.9 kHz and Q 10.08 |
| input_zero, 1.65 V with delta 0.07 | not run | stops. Q of 11.01 lies outside 9.3 to 10.7, and the input pair's zero at 15 MHz is named |
| bias_unit_3n, bias unit 3.125 nA | not run | stops at the loop gain of 0.788, of which 0.688 is the folding source's drain |
| vdd_1v62, 1.62 V | not run | stops. Eight input units meet gm1 but leave a cold tail of 0.191 V against 0.2 V |

At commit 3cbc733 the prediction began to count puctra_gq on the load nodes, and four of these stops moved a little. bias_unit_50n stopped at 197.27 kHz, ibias_150n at 150.57 kHz and Q of 5.142, q_12 at Q of 9.717, and input_zero at Q of 11.051, each naming the same device.

In the range release the damping pair's units and length, the input pair's L and width, the PMOS unit and the level devices follow the specification. Each of these cases gives its own bias unit, which the tool keeps, so the stops that remain come from a unit too coarse for I1 or for gmd. The outcomes below are from the same command at commit 001e0d3.

| specification | at commit 001e0d3 |
| --- | --- |
| bias_unit_50n | stops. I1 of one 100 nA PMOS unit puts f0 at 193.98 kHz, and the input pair is named |
| ibias_120n | stops. I1 of 80 nA puts f0 at 155.74 kHz, and the input pair is named |
| f0_200k | sizes. f0 at 200 nA is 198.43 kHz and Q 9.802 |
| ibias_150n | stops. I1 of 75 nA puts f0 at 146.07 kHz, and the input pair is named. Q is met with two units in the damping pair's tail |
| q_12 | stops. One 12.5 nA unit is too much current for gmd, and the damping pair at the least width and L 16 um gives Q of 9.733 against 10.8 to 13.2 |
| q_6 | sizes with two units in the damping pair's tail. Q is 5.620 |
| fold_wiring_50f | sizes, with the PMOS level devices widened to W 2.18 um for the replica's larger current. Q is 9.926 |
| input_zero | stops. At every L the width that keeps the cold tail puts the input pair's zero under twice f1 of 28.55 MHz |
| bias_unit_3n | stops at the loop gain of 0.657, of which 0.557 is the folding source's drain in PMOS units of W 0.42 um and L 1 um |
| vdd_1v62 | stops. The width that keeps the cold tail puts the input pair's zero under twice f1 at every L |

q_12, and Q of 8.3 (tests/cases/spec_damping_heavy.tcl) and of 15 at 100 kHz, sized in a first form of this release with damping devices of L 56 um to L 120 um. The kit's continuous models end at L 20.2 um, so ngspice could not simulate them (finding W1 in doc/design_review.rst), and they now stop on Q. fold_wiring_50f sizes to a supply current of 7.3 uA, which `puctra size` does not judge, against the proof case's 3 uA.

The proof case keeps its sizes, views and netlists at commit 3cbc733 too, and only its block prediction moves. Pair A gains the damping pair's 10.23 fF and puctra_gq's drains, and both pairs gain the CMFB gates.

| block prediction | commit f8d09a7 | commit 3cbc733 |
| --- | --- | --- |
| a node with its devices, pF | 2.018 | 2.033 on pair A, 2.022 on pair B |
| f0 at 100 nA, kHz | 103.16 | 102.69 |
| ibias for 100 kHz, nA | 96.94 | 97.38 |
| Qi from gmd, the OTA gain and the nodes | 9.005 | 9.029 |
| Q at 100 kHz | 9.707 | 9.734 |
| supply current at the tuned ibias, uA | 2.084 | 2.094 |

At the repairs of commit 9b26b27 the proof case also kept its sizes. Its predictions moved in the fifth digit because the gate stacks ran until they settled, where they had stopped after 12 passes. The gain went from 2110.57 V/V to 2110.53 V/V and the sinks' VDS from 0.138121 V to 0.138119 V. The damping pair's line in report.md has since given the Qd that the least width reaches, 9.083 against the wanted 9.170.

## Sweeps of the specification

`puctra sweep GRID TABLES CHART FOLDER ?JOBS?` sizes every specification of a grid as `puctra size` sizes one, and `make sweep` runs it on tests/cases/sweep_grid.tcl. The grid is a Tcl file that sets `grid`, a dict of four lists, and the sweep takes their product with f0 outermost and the load innermost. Each point gets the proof case's kit, supply and wiring, and the tool chooses its ibias and bias unit.

| input | meaning |
| --- | --- |
| GRID | the lists f0 (Hz), q, delta and load (F, differential), none empty, of positive numbers only |
| TABLES, CHART | the gm/ID tables and the pole chart, as for `puctra size` |
| FOLDER | the folder for the outputs |
| JOBS | the number of worker processes, 1 by default |

| output | contents |
| --- | --- |
| sweep.csv | one row a specification in grid order. A sized row holds ibias, the bias unit, the input and damping devices, I4 and the block's predictions, and a stopped row the tool's message, quoted |
| sweep.md | the same rows as a Markdown table, with the stop in the last column |
| supply.png | the predicted supply current at the tuned ibias against f0, one series a Q, from supply.gp |
| workers/N | each worker's script, its rows and its output |

The command prints how many points sized and how many stopped, and the score, the share that sizes within its own prediction. The score gates nothing. `make sweep` copies the table and the plot to doc/sweep.md and doc/sweep.png. `make test` runs the sweep among the checks into build/sweep alone, and signoff's rebuilt check holds doc/sweep.md equal to the table it writes there, so a change that moves the sweep fails until `make sweep` refreshes the committed table.

With JOBS above 1 we cut the grid into contiguous shares whose sizes differ by one at most, never more shares than points. Each share runs in a tclsh of its own that sources the package from the same tool folder, so each worker reads the tables once, in about 6 s. The parent waits for every worker and merges their rows in grid order.

A point that stops is a result, and the command fails only where it cannot run.

- The grid is missing, does not evaluate, or has a key missing, an unknown key, an empty list or a value that is not a positive number.
- A gm/ID table or the chart cannot be read. Both are checked before the first point, since a missing table would otherwise stop every point with the same message.
- A worker exits with an error or is killed, or its rows do not match its share one for one.
- A sized result lacks a figure of the table or holds one that is not a number.
- The sizing raises an error of Tcl's own, such as an unknown key, or an error without a message. A Tcl error inside a named sizing step comes out with that step's device and rule, and it counts as a stop.
- gnuplot fails or writes no picture.

### Results

`make sweep JOBS=8` at commit e96c2a5 sizes 64 of the 120 points within their own prediction, a score of 53%. doc/sweep.md holds every row and doc/sweep.png the predicted supply current against f0 for each Q. Every point of 45 kHz and up at Q of 3 and 6 sizes, save the input pair's stops at 800 kHz, and the predicted supply current runs from 0.21 uA at 15 kHz to 70 uA at 800 kHz and 3 pF.

The 56 points that stop fall into six kinds, each naming its physical limit.

| stop | points | grid points, f0 in kHz, Q, delta, load in pF |
| --- | --- | --- |
| the input pair's zero gm1/(2 pi Cgd) falls under twice f1 at every L before the cold tail is met (rule zero_factor) | 24 | 450, 12, 0.08, at 0.7, 1.5 and 3. 450, 25, both deltas, every load. 800, 6, 0.08, every load. 800, 12, both deltas, every load. 800, 25, both deltas, every load |
| the folding source's drain holds the cascode's loop gain over 0.5 at the least PMOS unit (rule loop_gain_limit) | 22 | 15, 12, 0.08, 1.5. 15, 12, 0.12, 0.7. 15, 25, 0.08, every load. 15, 25, 0.12, at 1.5 and 3. 45, 12, both deltas, 0.7. 45, 25, both deltas, every load. 150, 12, both deltas, 0.7. 150, 25, 0.08, every load. 150, 25, 0.12, at 0.7 and 1.5 |
| a PMOS level stack of 20 devices leaves the folding source under 0.37 V at the cold corners (rule stack_limit) | 5 | 15, 3, both deltas, at 0.7 and 1.5. 15, 6, 0.12, 1.5 |
| the damping pair at the least width and L 16 um is too strong, and Q misses its window | 3 | 15, 6, 0.08, 3. 15, 6, 0.12, at 0.7 and 3 |
| no chosen bias unit gives the damping pair a whole tail, since gmd needs under one unit | 2 | 15, 12, 0.08, 0.7. 15, 25, 0.12, 0.7 |

The input pair's stops begin where f1 = x Qi f0 passes about 120 MHz, so the range's corner of 1 MHz and high Q lies past what this topology reaches on these devices. The folding source's and the damping pair's stops come from a bias unit of a few nA, which a small gmd forces while the damping pair's tail is a whole number of bias units (finding W2 in doc/design_review.rst). A tail under one unit is where those points would size.

## Simulated points

Six grid points span both ends of f0, Q and the load. `make points` sizes each, writes its views and netlists in build/points/NAME, and runs `puctra point`, the ac and ringdown benches at tt with the specification's f0 and an ibias range of 0.3 to 3 times the chosen ibias (doc/resonator.md). Predicted f0 at the chosen ibias and Q at f0 must lie within 15% of the bench. `make test` runs the first two. The figures come from `make points` at commit 76f31e3, whose sizes are those of commit e96c2a5.

| point | f0 at ibias, kHz, predicted | simulated | ratio | Q at f0, predicted | simulated | ratio | q_decay |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 150 kHz, Q 25, delta 0.12, 3 pF | 150.7 | 152.1 | 0.991 | 24.12 | 24.56 | 0.982 | 24.56 |
| 800 kHz, Q 6, delta 0.12, 3 pF | 797.0 | 922.4 | 0.864 | 5.872 | 6.432 | 0.913 | 6.433 |
| 15 kHz, Q 12, delta 0.12, 1.5 pF | 14.88 | 15.20 | 0.979 | 11.33 | 10.43 | 1.086 | 10.43 |
| 15 kHz, Q 6, delta 0.08, 0.7 pF | 15.28 | 15.50 | 0.986 | 5.803 | 5.324 | 1.090 | 5.324 |
| 15 kHz, Q 3, delta 0.12, 3 pF | 15.02 | 15.66 | 0.960 | 2.811 | 3.002 | 0.936 | 3.003 |
| 800 kHz, Q 3, delta 0.08, 0.7 pF | 797.7 | 921.3 | 0.866 | 2.933 | 3.386 | 0.866 | 3.387 |

All six lie within 15%, and every ringdown decays, with q_decay within 0.1% of the ac bench's Q. The ringdown fit takes two cycles for each unit of Q, 20 at most, since at Q of 3 the envelope falls under a millionth of the burst within 20 cycles. At 800 kHz the prediction puts f0 13.5% under the bench, close to the limit, and the bench tunes to 800 kHz at 14% less ibias than the prediction. We have not traced this gap. The input pair's gm1 and the devices on the nodes are the two suspects, and `puctra node`, which would separate them, has not been run at that point.

## Run time

At commit d39c5ab, with the tables and the chart built, `puctra size` took 5.3 s of wall time, and `make clean; make test` took 124.8 s of wall time on the eight cores of this machine, with 261.8 s of processor time, about 4.4 core-minutes against the plan's 90. On a clean clone at commit b877dd6, `.ci/run` under `taskset -c 0,1` with an empty HOME took 167.6 s of wall time and 234.8 s of processor time, about 3.9 core-minutes with the package installs.

On a clean clone at commit 3cbc733, `.ci/run` under `taskset -c 0,1` with an empty HOME took 486 s of wall time and 665 s of processor time, about 11.1 core-minutes with the package installs, while a table build held two other cores of the machine. `puctra size` now takes about 8 s, and the two runs of `puctra node` about 12 s and 20 s, the second with its own sizing, views and netlists.

At commit bd96495, on the eight cores of this machine with the tables and the chart built, `make sweep JOBS=2` took 289 s of wall time and 390 s of processor time, and `make sweep JOBS=8` took 98 s and 442 s. An even split of the JOBS=2 run would take about 195 s, so its two shares take unequal times. The shares are contiguous all the same, so that a worker's rows are a plain slice of the grid.

At commit e96c2a5, on the eight cores of this machine, `make sweep JOBS=8` took 154 s of wall time and 761 s of processor time, about 12.7 core-minutes, since the range's sizings take more lookups than the first form's. `make points` took 230 s of wall time for its six points, each one sizing and two simulations on one thread.

On a clean clone at commit e96c2a5, `.ci/run` under `taskset -c 0,1` with an empty HOME took 1078 s of wall time and 1627 s of processor time, about 27.1 core-minutes with the package installs. The sweep on two workers and the two simulated points account for most of the growth since commit 3cbc733.

On a clean clone at commit 34b44a0, `.ci/run` under `taskset -c 0,1` with an empty HOME took 1570 s of wall time and 2438 s of processor time, about 40.6 core-minutes, now with the making of .venv and the datasheet.
