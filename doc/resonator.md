# puctra_resonator

puctra_resonator is the 100 kHz gyrator resonator of the tone detector, a fully differential gm-C biquad. Two puctra_ota cells form the gyrator, a damping and input cell sets Q and the input gain, a bias cell feeds all three from the ibias pin, and each of the four nodes carries 2 pF of MiM to vss. Every cell is sized by `puctra size spec/resonator.tcl` and written by `puctra views`. doc/layout.md covers the layout, and the last sections here give the extracted block against the schematic.

Unless a section says otherwise, every figure here comes from `make test` at commit ac162ef, with the benches run by signoff on the schematic netlist build/netlist/puctra_resonator.spice.

## Ports

| port | direction | use | meaning |
| --- | --- | --- | --- |
| vdd | inout | power | 1.8 V, from 1.62 V to 1.98 V |
| vss | inout | ground | ground and substrate |
| ibias | input | signal | tuning current sunk by the block, 100 nA nominal |
| vcm | input | signal | common-mode reference, vdd/2, gates only |
| inp, inn | input | signal | differential tone input around vcm |
| outp, outn | output | signal | bandpass output, node pair A. The rows hold with no load on outp and outn beyond the block's own MiM. A load there lowers f0 at 100 nA, which meets its row at tt by 0.24 kHz on the extracted block (Results after extraction). |

The direction and use of each port are those that the LEF gives its pin, and `puctra lef` holds lef/puctra_resonator.lef to them.

## Circuit

- OTA1 drives node pair A (outp, outn) from node pair B (b_p, b_n). OTA2 drives B from A with its outputs crossed, so the loop is a gyrator.
- puctra_gq holds two NMOS pairs with one bias unit of tail each. The damping pair has its gates and drains on node pair A, which makes it a conductance across A, and the input pair takes inp and inn into A with the same gm, for 0 dB at f0. Two PMOS sources, one bias unit each and mirrored from the bias cell, return the two drain currents of each node, so the cell puts no net DC current into A.
- puctra_bias takes ibias into an NMOS diode of eight units and mirrors four units into a PMOS diode. Its PMOS outputs give each OTA its reference of 100 nA and the damping cell a reference of four units.
- puctra_loads holds the MiM units, four of cap_mim_m3_1 on each node with the top plate on the node and the bottom plate on vss. The resonator places it as Xloads. Its schematic has no dummy units, since LVS drops the ring of dummies that its layout draws (doc/layout.md).

With weak inversion throughout, f0 follows ibias and Q is a ratio of mirrored currents, gm1/gmd, so Q holds over tuning and corners.

puctra_loads has these ports, in this order.

| port | net in puctra_resonator |
| --- | --- |
| vss | vss, every bottom plate |
| outp, outn | node pair A |
| b_p, b_n | node pair B |

## Sizes

The OTA's sizes are in doc/sizing.md. For the other cells, `puctra size` gives these.

| cell | device | model | W (um) | L (um) | m | sized by |
| --- | --- | --- | --- | --- | --- | --- |
| puctra_gq | diode | nfet | 1 | 8 | 4 | the reference, four units |
| puctra_gq | tail | nfet | 1 | 8 | 1 | one bias unit for each pair |
| puctra_gq | input, damping | nfet | 0.42 | 8 | 1 | gmd = gm1/Qd at the least width and the longest L |
| puctra_gq | source | pfet | 0.5 | 4 | 1 | the two drain currents of a node |
| puctra_bias | diode | nfet | 1 | 8 | 8 | ibias in bias units |
| puctra_bias | mirror, pdiode | nfet, pfet | 1, 0.5 | 8, 4 | 4 | the head of the PMOS side |
| puctra_bias | reference | pfet | 0.5 | 4 | 8 | an OTA's reference, ibias again |
| puctra_bias | gq_reference | pfet | 0.5 | 4 | 4 | the damping cell's reference |
| puctra_loads | unit | cap_mim_m3_1 | 15.66 | 15.66 | 4 a node | Cnode of 2 pF |

The damping pair follows from 1/Qi = 1/Qd + 2/A. With Qi = 9.091 and the predicted gain of 2101 V/V, Qd is 9.170 and gmd is 0.1426 uS. At 6.25 nA that needs gm/ID of 22.8, a little narrower than the least width at L 8 um, so the tool takes the least width, which gives 0.1440 uS by the tables.

The kit's MiM model is ca (W + dw)(L + dw) with ca = 2 fF/um2 and dw = 0.15 um at the nominal corner, so four units of 15.66 um put 1.9996 pF on each node.

## The ac bench

benches/ac.spice comes from xschem/ac_tb.sch. The ibias source is fed from vdd, so idd_ua includes ibias.

- f0_at_100n_khz is the peak of the differential response at ibias = 100 nA.
- A bisection on ibias from 30 nA to 300 nA brings the peak to 100 kHz and gives ibias_tuned_na and f0_tuned_khz. The run at 100 nA splits the range, and a fixed eight halvings follow, each asking only which side of 100 kHz the peak lies on.
- q_100k is f0 over the 3 dB bandwidth at the tuned ibias, read on a linear grid of 4000 steps over three bandwidths, so one step moves Q by under 0.1%. q_in_window is 1 from 8 to 12.5.
- offset_mv is the larger differential voltage of the two node pairs at the operating point of the tuned ibias, with both inputs at vcm. offset_a_mv and offset_b_mv are printed beside it.
- cm_to_dm is the larger ratio of common-mode to differential response of the two pairs at 100 kHz and the tuned ibias, for the bench's differential input. cm_to_dm_a and cm_to_dm_b are printed beside it.
- A missing peak or crossing prints no tuned figure and a q_in_window of 0. tests/ac.test holds each figure on ideal stand-ins with known answers. For the offset and the ratio these are stand-ins with a known value on each pair, the worse pair in both orders, each limit just inside and just past, and a stand-in without node b_p or b_n, which fails the run.

## The ringdown bench

benches/ringdown.spice comes from xschem/ringdown_tb.sch. It tunes ibias with the ac bench's bisection, then drives inp and inn with a burst of five cycles at 100 kHz and 5 mV, and writes the free decay of outp - outn. `tool/puctra ringdown`, the bench's post script, takes the amplitude of each of 20 whole cycles after the burst, fits its logarithm against time, and gives q_decay = pi f0 / rate with f0 from the zero crossings. A growing envelope gives a negative q_decay, and one that falls by less than 0.1% over the 20 cycles is read as growth, so neither can fall inside the window. tests/ringdown.test holds the fit on RLC tanks of known Q, on Q just inside and outside 8 and 12.5, and on a growing oscillation.

## Bench parameters

Both benches take the design frequency and the tuning range of ibias from .param lines, whose defaults are the proof case's. A tool sets a run's values by replacing the lines by name. The figures keep the proof case's names, so with other values f0_at_100n_khz is the peak at ibias_na and q_100k is Q at f0_hz. q_in_window keeps the window of 8 to 12.5, which is the proof case's row.

| parameter | default | what follows it |
| --- | --- | --- |
| ibias_na | 100 | the first run, which splits the tuning range |
| f0_hz | 100e3 | the coarse sweeps from 0.03 f0 to 30 f0, the bisection's steps at 0.1% either side of f0, the common-mode point, and the ringdown's burst and timing |
| ibias_low_na | 30 | the low end of the bisection |
| ibias_high_na | 300 | the high end of the bisection |

The control blocks read the parameters as .csparam vectors. ngspice evaluates those again at every reset, so after an alterparam the vector of the starting ibias would hold the new value, and each block keeps its starting ibias in a variable before the first alterparam. The ringdown's burst runs five cycles at f0, its stop sources start five cycles later, and the run keeps the 25 cycles after the burst with 200 steps a cycle. The eight halvings of the bisection leave a bracket under 0.5% for a range from 0.3 to 3 times the starting ibias.

We ran `signoff sim signoff/resonator.toml ac --corner tt --schematic`, and the same for ringdown, on the decks of commit 02ddae6 and of commit 3ba1442, which added the parameters. Every figure printed at tt and over the 40 mismatch samples is the same to its last printed digit. The ringdown waveforms differ by at most 1e-11 V against a largest sample of 3.9 mV, since the sources' times are now worked out from f0_hz, and q_decay moves from 9.995522 to 9.995523.

tests/ac.test and tests/ringdown.test run both benches on a stand-in at 160 kHz for 100 nA with ibias_na 200, f0_hz 400e3 and a range of 60 nA to 600 nA. The ac bench tunes it to 400 kHz at the hand value of 250 nA and gives no tuned figures when the range ends at 240 nA. The ringdown bench reads Q of 10 from a waveform that starts five cycles of 400 kHz into the run.

## The startup bench

benches/startup.spice comes from xschem/startup_tb.sch. It finds the tuned ibias with the same bisection, then ramps vdd, vcm and ibias from 0 in 10 us. At 200 us it kicks both node pairs with 70 nA for 10 us, which lifts their common mode by 43 mV to 59 mV.

- startup_us is the last time before the kick at which either pair's common mode comes back within 10 mV of vcm.
- settled is 1 when both pairs are within 10 mV of vcm from 400 us to 600 us, both kicks moved their common mode by at least 25 mV, and the differential amplitude of A falls from 400 to 500 us to 500 to 600 us.
- The project row startup_settled asks for settled of 1 at the four locked corners.

The first OTA sizes left the common mode 20 mV to 27 mV above vcm, so the bench failed at every corner. Finding B4 in doc/design_review.rst has the fix, which counts the sinks from the mirror balance and puts half of them under CM control. A fresh review of that fix (V1 and V2 in the same file) found the 10 mV window still missed at fs, 1.98 V and -40 C, and in 26 of 40 mismatch samples at tt. Both stay open, since the row binds at the four locked corners without mismatch.

## Results on the schematic

| figure | tt | slow_cold | fast_hot | slow_hot | row |
| --- | --- | --- | --- | --- | --- |
| f0 at 100 nA, kHz | 105.19 | 103.10 | 102.82 | 83.43 | 90 to 110, at tt |
| tuned ibias, nA | 94.74 | 96.53 | 96.99 | 121.56 | 30 to 300 |
| f0 tuned, kHz | 100.06 | 99.85 | 99.93 | 99.98 | 98 to 102 |
| q_100k | 9.994 | 10.227 | 9.822 | 10.021 | 8 to 12.5 |
| q_decay | 9.996 | 10.228 | 9.824 | 10.023 | 8 to 12.5 |
| q_decay over q_100k | 1.0001 | 1.0001 | 1.0002 | 1.0001 | |
| startup_us | 35.2 | 37.6 | 31.0 | 30.9 | |
| common mode of A above vcm, mV | 4.2 | 4.2 | 1.2 | 3.8 | within 10 |
| settled | 1 | 1 | 1 | 1 | 1 |
| supply current, uA | 2.156 | 2.055 | 2.187 | 2.834 | at most 3 |

Every row is met at every locked corner. slow_hot needs the most ibias and draws the most current, 5.5% under the 3 uA row.

### Mismatch

Over the 40 fixed-seed mismatch samples at tt, q_100k has a mean of 9.974, a sigma of 0.528, a least of 9.015 and a greatest of 11.172, so all 40 lie in the window and q_yield is 1. f0 at 100 nA spreads from 92.9 kHz to 117.4 kHz with a sigma of 4.97 kHz, and the bisection retunes each sample to 100 kHz.

The first sizing fed each ratioed mirror from a single unit, and 2 of 40 samples then lost Q to a folding source that passed the CMFB's range. Finding B3 in doc/design_review.rst has the case and the rule that fixed it.

## Offset and common-mode balance

The two halves of every cell are drawn alike, so a sound design has no systematic output offset and gives no common-mode response to a differential input. A fixed-seed draw of netlist faults found two faults that passed every other row (S1 in doc/design_review.rst), so two project rows now hold both on the worse node pair at the four locked corners, without mismatch. The figures of this section come from `make test` at commit 66057e1, run by `.ci/run` on a clean clone.

| row | figure | limit | reason |
| --- | --- | --- | --- |
| output_offset | ac.offset_mv | at most 1 mV | Mismatch alone spreads the offset with an rms of 6.5 mV on A and 7.6 mV on B over the 40 samples at tt. A systematic 1 mV adds about 1% to that in quadrature, and one sink unit less on one side of an OTA gives about ten times as much. |
| cm_to_dm | ac.cm_to_dm | at most 0.05 | A common-mode response r times the differential one makes one node of the pair swing 1 + 2r times its half of the differential swing, so the largest signal that fits the output range falls by that factor. 0.05 gives up at most 10% of the range, and mismatch alone reaches 0.035 over the 40 samples. |

| figure | tt | slow_cold | fast_hot | slow_hot | row |
| --- | --- | --- | --- | --- | --- |
| offset of the worse pair, mV | 6.7e-9 | 2.4e-9 | 4.1e-9 | 8.5e-9 | at most 1 |
| cm_to_dm of the worse pair | 3.3e-12 | 4.2e-12 | 1.4e-12 | 1.5e-11 | at most 0.05 |

Both sit at the solver's rounding. Over the 40 mismatch samples of the q_yield run, offset_mv spreads from 2.0 mV to 17.9 mV, and the least cm_to_dm is 0.00086. Neither row takes samples, so these figures gate nothing.

## Predictions and the hand check

`puctra compare`, in `make test`, runs the ac bench at tt on the schematic and holds the tool's predictions within 15%. It runs the ringdown bench there too and holds q_decay within 5% of q_100k. In `make test` at commit 7e2a89f, which added that comparison, q_decay is 9.996 against a q_100k of 9.994, a ratio of 1.0001. It then takes gm1 and gmd from the operating point at the tuned ibias, and the OTA gain and p2 from the ota bench on the extracted OTA, and holds Q by hand, 1/Qi = gmd/gm1 + 2/A lifted by 1/(1 - 2/xp), within 10% of the bench.

The table comes from `make test` at commit 3cbc733, since when the prediction counts puctra_gq on the load nodes (doc/sizing.md).

| figure | predicted | simulated | ratio |
| --- | --- | --- | --- |
| f0 at 100 nA, kHz | 102.7 | 105.2 | 0.976 |
| Q at 100 kHz | 9.734 | 9.994 | 0.974 |
| supply current at the tuned ibias, uA | 2.094 | 2.156 | 0.971 |
| Q by hand from gm1 1.278 uS, gmd 0.1346 uS, A 2228, p2 21.92 MHz | 10.30 | 9.994 | 1.031 |

## Benches at a specification's point

`puctra point PREDICTIONS NETLIST AC_BENCH RINGDOWN_BENCH FOLDER` runs both benches at tt on a sized schematic with the parameters of the predictions' specification. ibias_na and f0_hz come from the block predictions' ibias_na and f0_khz, and the tuning range runs from 0.3 to 3 times that ibias, as the proof case's 30 nA to 300 nA runs around 100 nA. The command writes the figures to point.tcl and prints one line a figure.

| figure | bench figure | held to |
| --- | --- | --- |
| f0 at the predictions' ibias | f0_at_100n_khz | within 15% of f0_at_ibias_khz |
| Q at f0 | q_100k | within 15% of q_at_f0 |
| tuned ibias | ibias_tuned_na | no limit, printed beside the prediction |
| supply current at the tuned ibias | idd_ua | no limit, printed beside the prediction |
| Q from the decay | q_decay of the ringdown | a fit that succeeds on a decaying envelope |

Both decks are written before either runs, so a bench without the parameter lines fails at once. `make points` runs the chain from `puctra size` to `puctra point` for each specification of the make variable point_cases, in build/points/NAME on the tables and chart of the build. tests/point.test holds both limits just inside and just past, a growing ringdown, a missing or older predictions file, each bench without its line for f0_hz, and the proof case.

On the proof case, `make points` at commit 92b764c gives these figures.

| figure | predicted | simulated | ratio |
| --- | --- | --- | --- |
| f0 at 100 nA, kHz | 102.7 | 105.2 | 0.976 |
| Q at 100 kHz | 9.734 | 9.994 | 0.974 |
| tuned ibias, nA | 97.38 | 94.74 | 1.028 |
| supply current at the tuned ibias, uA | 2.094 | 2.156 | 0.971 |
| q_decay | | 9.996 | |

The ringdown fit takes 20 cycles and fails a cycle that swings under a millionth of the largest sample. On the RLC tank of tests/ringdown.test, in runs that are not kept, Q of 5 reads as 5.001 and Q of 4.5 and below fails the fit. So `puctra point` fails on the ringdown for a specification with Q from 2 to 4.5.

## The pole-factor fault

tests/faults/pole_factor_2.patch forces the tool's pole factor to 2 after the chart lookup and after Qi is set. Until commit 9b26b27 its [[fault]] entry rebuilt the sizes and netlists and had to fail q_100k on the schematic. Before that entry landed we ran the patched copy once. We applied the patch to a copy of commit fc199f6 with its built tables and chart, ran `make sizing views netlist` and `signoff sim signoff/resonator.toml ac --corner tt --schematic --samples 0`, and took the operating point at the tuned ibias in a deck that is not kept. The design column comes from the same deck on the netlist of commit fc199f6.

| figure | patched copy | design |
| --- | --- | --- |
| cascode current, nA | 100, the floor | 253 |
| cascode L, um | 8 | 0.5 |
| PMOS level stack | 18 in series | 5 in series |
| outp and outn, V | 0.928 and 0.928 | 0.925 and 0.925 |
| damping cell's source against a damping device, nA | 12.27 against 6.08 | 12.22 against 6.05 |
| f0 tuned, kHz | 99.98 | 99.91 |
| q_100k | 25.82 | 9.995 |

Node pair A stays at the common mode that the CMFB sets, the damping cell still balances its drain currents, and the peak is found and tuned. So the fault is caught by Q, as finding R1 asks, and not by a lost peak.

Since commit 9b26b27 `puctra size` stops where its own block prediction misses the specification (doc/sizing.md). At x = 2 it predicts Q of 16.44 against the window of 9 to 11 and names the PMOS cascode, so no faulty netlist is made. The entry pole_factor_2 now runs `make sizing` on the patched copy and must print "the PMOS cascode (cascode_p) sets it".

A fault of the same class that the prediction cannot see would still reach the schematic, so tests/faults/long_cascode_written.patch writes cascode_p and replica_p at L 8 um into sizes.tcl after the tool's check. Its entry rebuilds the sizes and netlists and must fail q_100k on the schematic. In `signoff run signoff/resonator.toml --only faults -v -j 4` on the working tree before commit 9b26b27, whose patches differ from the committed ones only in their line numbers, its q_100k ran from 14.08 to 15.58 over the four locked corners, all outside 8 to 12.5, and pole_factor_2 exited with 2 and printed its phrase.

## The offset and common-mode faults

Each fault class of S1 is planted as a patch that changes the schematic written by `puctra views` and the layout generator alike. puctra_ota's LVS therefore still passes, and only the new row can catch the fault. Since the netlist rule holds every device to the sizes (doc/sizing.md), the sink fault is planted in the sizes that `puctra size` writes, where side b of the sinks gets a size of its own with one unit less. The figures below come from the earlier plant in `puctra views`, which drew the same circuit.

| fault | patch | what it changes | caught by |
| --- | --- | --- | --- |
| missing_sink_unit | tests/faults/missing_sink_unit.patch | side b of puctra_ota gets 9 sink units against 10 on side a, from a size sink_b of its own | output_offset on the schematic |
| one_sided_cmfb | tests/faults/one_sided_cmfb.patch | one CMFB input has its gate on vcm instead of outn, so the CMFB senses outp alone | cm_to_dm on the schematic |

We ran each patched copy once on the work tree before the entries were committed, and again on a clone of commit 66057e1 with its build copied in. Each run applied the patch, then ran `make netlist gds` and `signoff run signoff/resonator.toml --only drc,lvs,pex,spec`. Both runs gave the same figures, and the table comes from the second. In both copies DRC, LVS and extraction of puctra_ota passed, and every row passed except the fault's own.

| figure | corner | missing_sink_unit | one_sided_cmfb |
| --- | --- | --- | --- |
| offset of the worse pair, mV | tt | 10.28 | 1.7e-9 |
| | slow_cold | 8.74 | 9.3e-10 |
| | fast_hot | 12.09 | 1.2e-8 |
| | slow_hot | 12.07 | 3.7e-9 |
| cm_to_dm of the worse pair | tt | 0.0056 | 0.334 |
| | slow_cold | 0.0053 | 0.307 |
| | fast_hot | 0.0036 | 0.351 |
| | slow_hot | 0.0049 | 0.338 |
| q_100k | four corners | 9.75 to 10.15 | 9.93 to 10.31 |

In `make test` at commit 66057e1, signoff's faults check catches each fault by its row at all four corners, with the figures of the table above. With the sink fault planted in the sizes, the faults check of `.ci/run` on a clean clone of commit 34b44a0 caught it by output_offset at all four corners, from 8.74 mV to 12.09 mV.

### Faults on the extracted block

With the layout drawn, signoff judges a row on the extracted block only. The entries of long_cascode_written, missing_sink_unit and one_sided_cmfb therefore rebuild the GDS as well (`make netlist gds`, with `make sizing` first for the long cascode) and name the row itself. Each patch already changed the layout generator or the sizes that it draws from.

| fault | row | range over the four corners |
| --- | --- | --- |
| long_cascode_written | q_100k | 14.04 to 15.60 |
| missing_sink_unit | output_offset | 8.86 mV to 12.21 mV |
| one_sided_cmfb | cm_to_dm | 0.317 to 0.366 |

The figures come from the faults check of `signoff run -j 6 signoff/resonator.toml` at 1bc8407. The first run of these entries failed long_cascode_written for the wrong reason. The cascode at L 8 um makes puctra_ota 4 um taller, the top cell's outer channels then passed the array's edges, and LVS found vdd shorted to vss. The top cell's edges now follow the column where it is taller than the array, and the fault's copy passes drc and lvs.

## Results after extraction

signoff runs every bench on the extracted puctra_resonator, with parasitics "c" (doc/layout.md). The figures come from `signoff run -j 6 signoff/resonator.toml` at 1bc8407, whose verdict is SIGNOFF OPEN with supply_current the one row missed. `.ci/run` at a9ee0f8 gave the same rows.

| figure | tt | slow_cold | fast_hot | slow_hot | row |
| --- | --- | --- | --- | --- | --- |
| f0 at 100 nA, kHz | 90.24 | 89.91 | 86.56 | 72.75 | 90 to 110, at tt |
| tuned ibias, nA | 111.56 | 112.53 | 116.96 | 141.26 | 30 to 300 |
| f0 tuned, kHz | 99.83 | 100.06 | 100.19 | 100.16 | 98 to 102 |
| q_100k | 10.123 | 10.342 | 9.943 | 10.169 | 8 to 12.5 |
| q_decay | 10.124 | 10.343 | 9.945 | 10.171 | 8 to 12.5 |
| startup_us | 32.3 | 34.8 | 28.1 | 28.5 | |
| common mode of A above vcm, mV | 3.7 | 3.8 | 0.8 | 3.3 | within 10 |
| settled | 1 | 1 | 1 | 1 | 1 |
| offset of the worse pair, mV | 5.7e-8 | 5.6e-8 | 5.1e-8 | 6.1e-8 | at most 1 |
| cm_to_dm of the worse pair | 0.0021 | 0.0019 | 0.0024 | 0.0018 | at most 0.05 |
| supply current, uA | 2.527 | 2.389 | 2.624 | 3.276 | at most 3 |

- Every row but supply_current holds at every locked corner, and signoff/pending no longer lists them.
- supply_current misses at slow_hot by 0.276 uA, 9.2% over the row, where the schematic drew 2.834 uA with 5.5% to spare. The tuned ibias there rises from 121.56 nA to 141.26 nA, 16.2%, and the supply follows it. The row stays on signoff/pending with this figure until `puctra resize` takes the wiring out of the MiM units.
- cm_to_dm is no longer at the solver's rounding. The extracted block is not exactly symmetric, and its worst figure is 0.0024 at fast_hot, a twentieth of the row.
- The OTA bench runs on the extracted puctra_ota alone, so its rows do not move with the top cell.

Over the 40 mismatch samples at tt, q_100k has a mean of 10.04, a sigma of 0.359, a least of 9.30 and a greatest of 10.84, so q_yield is 1. f0 at 100 nA spreads from 83.3 kHz to 98.4 kHz, the supply from 2.437 uA to 2.684 uA, and offset_mv from 0.56 mV to 18.6 mV. cm_to_dm reaches 0.062 in one sample, above the 0.035 that mismatch gave on the schematic. Neither of the last two rows takes samples, so this gates nothing, but the crossings will meet it.

### Wiring of the load nodes

The extracted netlist hangs 293.13 fF of wiring on outp, 293.73 fF on outn, 280.70 fF on b_p and 280.31 fF on b_n, counting every capacitor on the node. outp couples 50.25 fF to outn and b_p 47.53 fF to b_n. signoff gives the block 1519.1 fF of wiring in all. Of the coupling between outp and outn, 30.2 fF lies in puctra_loads, 6.6 fF inside OTA1, 5.3 fF inside puctra_gq and 1.4 fF inside OTA2, and the top cell's routes add the last 6.8 fF. These come from `signoff extract signoff/resonator.toml` of each cell at 1bc8407.

### The fall of f0 by hand

`make shift` runs signoff's ac bench on the schematic and on the extracted puctra_resonator at each corner of the lock, and `puctra shift` then predicts by hand how far f0 at 100 nA falls between the two. f0 goes as 1/sqrt(C_A C_B), so the ratio of the extracted f0 to the schematic's is sqrt(C_A C_B / ((C_A + W_A)(C_B + W_B))).

- C_A and C_B are a node of each pair on the schematic. The MiM is taken at the corner's capacitor parameters, nominal plus the corner's delta, as signoff runs them. The devices come from the block's prediction at tt in build/sizing/predictions.tcl, since the proc that predicts them needs the gm/ID tables.
- W_A and W_B are each pair's wiring in the extracted netlist. A node's wiring is every capacitor on it, and the capacitor to its partner counts twice, since the partner moves the other way. The pair takes the mean of its two nodes.

The command fails when the predicted extracted f0 lies more than 1% from the simulated one at any corner. Q is shown beside it without a limit. `make shift` at e434ed8 gave the table below, and `make checks` in `.ci/run` at a9ee0f8 printed the same. Each node carries 32.89 fF of devices on pair A and 22.10 fF on pair B, and 343.67 fF and 328.04 fF of wiring.

| corner | MiM fF | f0 schematic kHz | f0 extracted kHz | simulated shift | predicted shift | error | Q shift |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1999.65 | 105.190 | 90.242 | -14.21% | -14.21% | -0.002% | +1.29% |
| slow_cold | 2256.48 | 103.100 | 89.910 | -12.79% | -12.82% | -0.029% | +1.12% |
| fast_hot | 1758.36 | 102.820 | 86.561 | -15.81% | -15.83% | -0.018% | +1.24% |
| slow_hot | 2256.48 | 83.431 | 72.753 | -12.80% | -12.82% | -0.023% | +1.48% |

The wiring alone accounts for the fall to within 0.03% at every corner, although the devices are held at tt. The fall at tt, 14.2%, is more than the 10% that doc/layout.md expected from puctra_loads alone. The cells around the array and the top cell's routes add about 50 fF to each node, and the coupling of about 50 fF between the two nodes of a pair counts twice for the differential signal.

### Wire resistance

signoff's "rc" extraction of the top cell passes, but its netlist holds 39,154 resistors, 34,052 of them on vss in the array's metal3 sheet. The operating point of one ac run at tt was still in gmin stepping after 5 minutes, so no bench runs on it, and signoff/pending keeps "rc" open on a tool row. `puctra wires`, run by `make checks`, stands in. `make` extracts the top cell once more with "rc" into build/wires, from a copy of the configuration that changes that cell alone. The command finds the effective resistance from each load node's port to each of its MiM plates and to each transistor terminal on it. A resistance R in series with Cnode adds a loss of omega^2 Cnode^2 R against the node's damping omega Cnode / Q, so the check holds Q omega Cnode R within 1% of Q, which allows 795.8 ohm to a plate for the proof case.

| node | resistors | MiM plates | to a MiM plate, ohm | Q change at most | to a transistor terminal, ohm |
| --- | --- | --- | --- | --- | --- |
| outp | 58 | 4 | 10.84 | 0.014% | 686.66 |
| outn | 57 | 4 | 10.42 | 0.013% | 687.91 |
| b_p | 46 | 4 | 10.81 | 0.014% | 688.20 |
| b_n | 45 | 4 | 10.26 | 0.013% | 687.54 |

The table comes from `make build/wires/report.txt` on the layout of 1bc8407, and `make checks` in `.ci/run` at a9ee0f8 printed the same. The path to a transistor runs through its gate's poly. With a gate of a few femtofarads it puts a pole in the tens of gigahertz, so the check prints it without a limit.

## Run time

On a clean clone at commit a9ee0f8, `.ci/run` under `taskset -c 0,1` with an empty HOME took 1855.8 s of wall time and 2928.2 s of processor time, 48.8 core-minutes with the package installs, against the plan's 90. Held for the whole wall time, the two cores give 61.9 core-minutes, also inside. signoff's spec check took 312 s of it and its faults check 149 s, and our own tests passed 724 of 724. Before the layout, at commit 7e2a89f, the same run took 253.1 s of wall time.

## Open items

- supply_current misses at slow_hot on the extracted block until resize, and signoff/pending holds it with its figure. The row also fails at ss, 1.62 V and 85 C, a crossing, for the same reason.
- The benches run on the "c" extraction, and `puctra wires` stands in for the "rc" one.
- f0 at 100 nA lies just inside its row at tt (Ports), so resize must move it back towards 100 kHz before anything else adds to the nodes.
