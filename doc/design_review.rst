Design review
=============

This table keeps the findings of the plan's design review and of the later review cases, with what we did about each. A finding whose part is not built yet names the release step that builds it. The release steps are those of the plan's release order.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - With the pole factor forced to 2 the cascode current falls to about 21 nA while both Gq pairs draw DC current from node pair A, so the benches lose their peak and the fault is caught for the wrong reason.
     - high
     - Gq gets its own PMOS sources mirrored from the bias cell, and the cascode current has a floor for the CMFB range and the peak signal current.
     - The tcltest factor-2 sizes the block at x = 2. The floor binds at 100 nA of cascode current, the paper's pole lands at f1 within 2%, the predicted Q is 16.6 and the tool warns (tests/sizing.test, with the warning's limits just inside and outside). A run of the patched copy (doc/resonator.md) showed node pair A at 0.928 V and q_100k of 25.8, so the fault was caught by Q and not by a lost peak. Since the repairs to ``puctra size`` the tool refuses that sizing itself, and the fault long_cascode_written carries the catch by q_100k on the schematic (P8 below).
   * - R2
     - The rule "smallest W that holds gm/ID near its weak-inversion value" asks for a cascode whose own transit frequency is far below the pole, and the Cn1 iteration diverges.
     - high
     - The cascode takes the current density that gives the least I4, and the iteration stops with an error when its loop gain passes 0.5. The hand-sized OTA already runs its cascode at 89 nA/um at L = 0.5 um.
     - The tables (step 3) carry cgs_w and csb_w from the source's row and ``puctra::highest_gm_id``, with its tcltest cases. ``puctra size`` searches the least I4 over the cascode's densities, with the folding source's growth counted in the loop gain. The tcltests loop-gain-inside and loop-gain-outside hold the limit, iteration-steps the step limit, and unreachable a pole target of 20 GHz.
   * - R3
     - The paper's gm4/(4 pi Cn1) puts the pole 2.4 times below the folding node's real pole, so a 15% check of prediction against simulation fails on a sound design.
     - high
     - We predict the folding node's own pole from (gm4 + gmb4 + gds4)/(2 pi Cn1) and compare it with a simulation of the node's impedance. The paper's figure is printed beside it. See also B1 below.
     - ``puctra pole`` in ``make test``, on the extracted netlist at tt, with tcltest cases just inside and outside 15% and at a factor of 2.
   * - R4
     - ``xschem -n -s -q -x`` comments out the top cell's .subckt line, so every LVS fails.
     - high
     - Cells are netlisted with ``--tcl "set top_is_subckt 1"``.
     - ``puctra subckt`` in ``make test`` on every cell netlist, and tcltest cases for a commented header, swapped ports, another cell and an empty file.
   * - R5
     - The chart's closed-form check fails at Qi = 5, and unstable points below x of about 1.98 still read a finite Q.
     - medium
     - The closed-form check runs on the Qi = 10 and 20 curves, and unstable points are flagged and never used.
     - ``puctra chart`` in ``make``, which flags each point from its pz poles and runs the closed-form check on the Qi = 10 and 20 curves. tcltest cases for an unstable recorded point, an unstable point that would otherwise answer the lookup, delta just inside and outside each end of the stable branch, delta = 3 giving x = 2.66 and delta of 0 failing. doc/chart.md has the figures.
   * - R6
     - signoff runs spec runs and fault copies side by side, so 27 minutes on 8 cores become 76 to 117 minutes on 2 cores.
     - high
     - The budget is kept in core-minutes, at most 90 for ``make test``.
     - The two-core run of ``make test`` recorded in doc/ota.md for this release, 0.85 core-minutes.
   * - R7
     - Halving one 2 pF load raises f0 by only 1.155 times, so the fault escapes when f0 sits low in its band.
     - medium
     - Resize re-centres f0 at 100 nA within 2% of 100 kHz. Case 4 below shows that this re-centring must not run on a faulty copy.
     - Not built yet. Resize and the fault arrive with the resonator layout (step 6).
   * - R8
     - The tables at VDS = 0.9 V overpredict the gain 2.3 times, and an untracked cascode gate lets the folding source's VSD fall to 0.12 V at fast_hot.
     - medium
     - The cascode gate comes from a replica of the cascode at the same current density, stacked under seven long-L level devices that hold the replica's source, and so the folding node, 0.35 V to 0.51 V below vdd. The ota bench prints vsd_fold_v and v_tail_v.
     - The project row ota_fold_headroom (at least 0.3 V) at every locked corner after extraction. The tables sweep VDS from 0.05 V to 1.8 V and VSB to 0.5 V, and ``puctra tables`` checks the folding source's ro at VSD 0.9 V and 0.25 V against the plan (doc/tables.md). ``puctra compare`` holds the tool's gain in V/V and its vsd_fold_v within 15% of the ota bench at tt (doc/sizing.md).
   * - R9
     - If the CACE path is chosen by its exit status, a crashing bench looks like "CACE does not run here" and the fallback hides it.
     - medium
     - The path is chosen once by a capability probe and recorded.
     - Not built yet. The datasheet (step 7) brings the test with a failing bench.

Found while writing the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - finding
     - what we did
     - covered by
   * - The chart gate sits on the curve. Q/Qi at x = 10 is 1.2493 at Qi = 10 when w0 and Qi are measured, and 1.2501 when normalised by the design Qi.
     - Each chart point measures w0 and Qi with the pole absent and places w1 from them. The 3 dB points are found over three zooms of 20,000 steps, and a point whose Q still moves by 1e-4 over the last zoom fails. We measure 1.249364 at Qi = 10 and 1.2499 on the worst curve, Qi = 20.
     - The gate in ``puctra chart``, with tcltest cases at 1.25, at 1.2501, for the worst curve in either order, and for a recorded point whose Q moves over the last zoom.
   * - An AC response cannot see a right half-plane pole pair.
     - The chart flags such points from their pz poles. For the resonator it stays with the ringdown bench.
     - For the chart, the stability tests above. The ringdown bench is not built yet (step 5).

Found while building puctra_ota
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - B1
     - The input pair's drain transcapacitance (cdg of about 3.5 fF with the kit's 40/60 charge partition, plus 1 fF of overlap) feeds the input straight into the folding node. On the extracted hand-sized cell (doc/ota.md, ``make test`` at commit 96d5351) this is a right half-plane zero near 44 MHz beside the folding pole near 39 MHz. The excess phase at f0 is therefore that of a single pole near 18 MHz, and xp is about 20. A check of the bench's p2 against the folding pole alone fails by about 2 times on a sound design.
     - medium
     - The ota bench reports p2 as the single pole with the excess phase seen at 1 MHz, which is what lifts Q. ``puctra pole`` predicts it from the pole and the zero together, and checks the folding pole on its own against the node's impedance. The resonator's Q budget must use this equivalent pole.
     - ``puctra pole`` and its tcltest cases. ``puctra size`` predicts the folding pole, the zero and p2 from 1/p2 = 1/fp + 1/fz, and ``puctra compare`` holds each within 15% of the extracted cell (doc/sizing.md).
   * - B2
     - The kit's models bin a multi-finger device by its total width, so a mirror drawn as one wide device simulates with another bin than its extracted fingers. Some combinations also fail their parameter checks. A pfet_01v8 of W 4 um in eight fingers at L = 4 um gets a negative Vsat, and a single W = 0.42 um, L = 20 um pfet a negative Pclm at ss.
     - medium
     - Every ratio is built from equal unit devices repeated with the kit device's multiplier, at sizes that load at every process corner.
     - The spec runs at all four corners on the extracted netlist, which stop with an error on a broken bin.

Found while building the resonator schematic
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - B3
     - The first sizing fed each ratioed mirror from a single unit: the OTA's folding source diode against twelve folding units, the bias cell's mirror and PMOS diode, and the damping cell's reference. In 2 of 40 mismatch samples at tt (``signoff sim`` of the ac bench on the schematic, in a run that is not kept) the folding sources of OTA2 carried 30% more than their share. That passed the CMFB's range, node pair B rose to 1.65 V, and Q fell to 4.0 and 5.0, so q_yield read 0.925 against 0.95. The tails' single units also spread f0 at 100 nA with a sigma of 8.4%.
     - high
     - No mirror gives more than four times its diode, and each diode that heads a chain takes four units. The folding source diode is now three PMOS units, and the bias cell's mirror, its PMOS diode and the damping cell's reference four units each. This costs about 0.17 uA at tt.
     - The q_yield row over the 40 samples on the schematic, and the rules in ``puctra size`` (tests/block.test).

   * - B4
     - The OTA's output common mode sat 20 mV to 27 mV above vcm at the four corners, so the resonator's startup bench, which asks for both node pairs within 10 mV of vcm, failed everywhere. The sinks run at 0.15 V against 0.5 V on their reference diode and lose 4% of their current, and the CMFB, whose CM control carried a quarter of the sinking units, had to make that up by moving the common mode about 1 mV for each nA.
     - high
     - The tool counts the sinking units from the currents that the mirrors give at their planned VDS at tt (``puctra::balance_units``), which leaves a residual under half a unit. The CM control device takes half the sinking units instead of the plan's quarter, and the CMFB mirror gives twice its sense current into a diode of four units, which raises the CMFB's loop gain 2.2 times. The second mirror unit costs 28 nA to 65 nA of supply. Without mismatch the common mode now sits 1 mV to 4 mV above vcm at the four locked corners. This changes the plan's sizing step 5, and a fresh review of B3 and B4 follows below.
     - The project row startup_settled on the schematic at the four locked corners.

Review of findings B3 and B4
----------------------------

A fresh reviewer, given the plan and the change, ran copies of commit 4feed2d on the schematic at 28 crossings beside the four locked corners, with mismatch at tt and slow_cold, and a break of the CM loop. These runs are not kept. For comparison the reviewer also ran a copy with the OTA of commit b90afc6, the plan's quarter share.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - fault
     - failing case
     - severity
     - what we did
     - state
   * - V1
     - At fs, 1.98 V and -40 C the common mode of node pair A sits 11.1 mV (cap low) and 10.4 mV (cap high) above vcm, so startup_settled reads 0. Over the 32 corners the common mode runs from -1.1 mV to 11.1 mV. The plan's quarter share runs from 15.4 mV to 39.4 mV and fails all 32. The balance is counted at tt and 1.8 V only, and the folding current rises with vdd through the VDS of vbp_feed.
     - medium
     - Nothing yet. One more sink unit would centre the range at -9.5 mV to 4.9 mV, with 0.5 mV to spare. A lasting fix is a balance centred over the tables' corners and both supply ends, with a vbp_feed less sensitive to vdd.
     - Open. The crossings are on signoff/pending.
   * - V2
     - Over the 40 mismatch samples at tt only 14 of the startup runs settle within 10 mV of vcm, and 15 at slow_cold. The common mode of A has a sigma of 10.6 mV. The plan's share settles 3 of 40. q_yield stays 1.
     - high
     - Nothing yet. The locked and project rows hold the startup bench at the four corners without mismatch. Before startup_settled gets samples, the window has to follow from the headroom that it protects, or the imbalance has to shrink about threefold, which needs more CM transconductance and the vcmfb pole moved out first (V4).
     - Open.
   * - V3
     - At fs, 1.62 V, 85 C and cap high, mismatch sample 36 draws 3.0007 uA against the 3 uA row. The plan's share draws 2.935 uA on the same seed. The second CMFB mirror unit adds 28 nA to 65 nA at every corner, so B4's first claim of no cost in supply was wrong.
     - medium
     - B4 now states the cost. The supply row at the crossings with mismatch waits for the crossings run.
     - Open.
   * - V4
     - The CM loop stays stable, but its phase margin on the resonator falls from 75 to 81 degrees to 52.7 to 59.5 degrees, with a crossover of 103 kHz to 117 kHz. The second pole is at vcmfb, on the gates of 26 units of W 1 um and L 8 um.
     - low
     - None needed now. The loop break is to be run again after extraction and before any further rise in loop gain.
     - Noted.
   * - V5
     - ota_cm_settled describes a 50 mV kick, but its 20 nA pulses lifted the OTA's common mode by only 12.7 mV to 16.3 mV with the higher loop gain. The startup bench's comment still named 30 nA pulses.
     - low
     - The ota bench now kicks with 70 nA, which lifts the common mode by 48.5 mV to 57.3 mV at the four corners on the extracted cell, and cm_settled needs a kick of at least 25 mV (tests cm-kick-enough and cm-kick-small). The comment is corrected.
     - Fixed.

The reviewer found sound the gain (64.96 dB to 68.03 dB over the 32 corners, within 0.1 dB of the plan's share), Q (9.72 to 10.38 at the 32 corners), the output noise, the common mode under 200 mV of differential input, a slow power-up with ibias arriving late, and the CMFB's range under mismatch.

Cases of the second review
--------------------------

Each case was read against the plan and, where one block at one corner could show it, simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - what we found
     - what we did
     - state
   * - 1
     - It held for the plan. No locked row reads the startup bench, and the ac and ringdown benches see only the differential mode. A 50 mV CM kick on the extracted puctra_ota settles to 1% in 20 us to 25 us at the four locked corners (doc/ota.md), so the OTA's own CMFB loop is sound.
     - The project row ota_cm_settled holds the OTA's CM recovery at every locked corner after extraction. The startup bench (benches/startup.spice, tests/startup.test) ramps vdd in 10 us at the tuned ibias and kicks both node pairs by about 50 mV, and the project row startup_settled holds it at the four locked corners (doc/resonator.md). The row's layout item waits for the resonator layout.
     - Fixed on the schematic. The run after extraction waits for the layout.
   * - 2
     - It held for the plan, which runs only the ac bench at the crossings. We ran the ota bench once on the extracted puctra_ota of commit 96d5351 at sf and fs at both supply ends and both temperature ends, fast at -40 C and slow at 85 C and 1.62 V, with ngspice decks that are not kept. The gain stayed from 68.8 dB to 71.5 dB and the folding source kept at least 0.33 V (sf, -40 C, 1.62 V), so the OTA itself does not show the case yet.
     - The rule that every bench runs at every crossing and each figure is compared with its row is written into the pending row of the crossings.
     - Not built yet.
   * - 3
     - It held for the plan. A DC sweep of the extracted puctra_ota of commit 96d5351 at tt, with its outputs held at vcm and run once with an ngspice deck that is not kept, gives a describing-function Gm 7.0% low at 44 mV peak and 20.0% low at 82 mV peak. The gyrator therefore detunes before THD reaches 1%.
     - The rule that the largest signal is where THD reaches 1% or the gain at a fixed 100 kHz falls 1 dB, whichever comes first, is written into the pending row of the dynamic-range row.
     - Not built yet.
   * - 4
     - It held for the plan. Resize would re-centre a copy with a halved MiM back into the f0 window.
     - The rule that resize stops with an error when a load node's MiM differs from the specification's Cnode, and that the fault is planted after resize, is written into the pending rows of resize and of the halved-MiM fault.
     - Not built yet.

Found at the review of the resonator schematic
----------------------------------------------

A fixed-seed draw of ten netlist faults on the resonator schematic (seed 20261224) was run against the resonator rows at commit f9d8600. Two faults passed every row, and only the OTA's LVS stopped them, because the layout was left as it was. A fault made in the tool's sizes or in ``puctra views`` reaches the schematic and the layout alike, and then nothing failed. The same review found a stale resonator netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - S1, sink
     - One sink unit less on one side of puctra_ota gave 9.27 mV of DC differential offset on node pair A and 10.28 mV on B at tt, against about 4e-9 mV on the clean design. The common mode of A sat 7.77 mV above vcm, inside the startup bench's 10 mV window, and Q stayed from 9.75 to 10.15.
     - medium
     - The ac bench prints the output offset of each node pair at the tuned ibias, and the project row output_offset holds the worse pair to at most 1 mV at the four locked corners (doc/resonator.md gives the reason).
     - The row on the schematic, the [[fault]] entry missing_sink_unit, caught at all four corners (doc/resonator.md has the run and its figures), and the tcltests ac-offset-* on stand-ins.
   * - S1, CMFB
     - With one CMFB input gate moved from an output to vcm, the CMFB senses one output only. The ratio of common-mode to differential response of each node pair at 100 kHz was 0.335 against 4.6e-12 clean, and Q stayed from 9.93 to 10.31.
     - medium
     - The ac bench prints that ratio for each pair at 100 kHz and the tuned ibias, and the project row cm_to_dm holds the worse pair to at most 0.05 at the four locked corners.
     - The row on the schematic, the [[fault]] entry one_sided_cmfb, caught at all four corners (doc/resonator.md has the run and its figures), and the tcltests ac-cm-* on stand-ins.
   * - S4
     - build/netlist/puctra_resonator.spice embeds every child cell, but its rule listed only its own schematic, so an edit to a child's schematic in build/views left the resonator netlist unchanged.
     - low
     - Each netlist depends on the schematics of every cell that it embeds, at any depth, read from the built schematic.
     - The tcltests make-touch-* in tests/make.test, which ask ``make -n -W`` what an edit to each schematic would rebuild.

Review of the repairs to puctra size
------------------------------------

The repairs change the plan in three places. The tables sweep VSB to 0.9 V where the plan stops at 0.5 V, the input pair's I1 is a whole number of PMOS units, and ``puctra size`` stops where its own block prediction misses the specification, so the pole-factor fault is refused by the tool before any netlist exists. Two fresh reviewers, each given the plan and one change, ran the tool on specifications of their own and simulated the schematic at forced pole factors. Their runs are not kept. The first reviewer ran 107 specifications without a hang, none past 5,112 table lookups, and found the proof case's sizes unchanged on both the wider grid and the plan's grid.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - P1
     - A gate stack started its iteration at a drop of 0.3 V. With 50 fF on the folding node at 1.7 V the PMOS stack's density lay past the table at that drop, and the tool stopped at its first lookup, although a stack of two settles inside the tables at 0.51 V.
     - medium
     - The stack's biases and density are held inside the table's grid while the iteration runs, and a stack that settles with anything held is marked outside the tables.
     - The tcltest fresh-stack-density, which sizes that specification with two level devices.
   * - P2
     - At 1.65 V with delta 0.07 the input pair widens to eight units for its cold tail, and its zero at 15 MHz sets p2. The Q stop named the PMOS cascode, whose pole meets its target.
     - medium
     - The pole's reason names the input pair when its zero lies under the folding node's pole.
     - The tcltest fresh-input-zero.
   * - P3
     - At a bias unit of 3.125 nA the loop-gain stop named the cascode and no rule, although 0.688 of the loop gain of 0.788 is the folding source's drain.
     - low
     - The message names loop_gain_limit and gives the folding source's share with its unit's rule.
     - The tcltests fresh-loop-gain and loop-gain-outside.
   * - P4
     - At 1.62 V the input pair meets gm1 with eight units, but its cold tail is 0.191 V. The stop named gm1 and input_count_limit only.
     - low
     - The message names tail_headroom and gives gm1 and the cold tail at the last count.
     - The tcltest fresh-cold-tail.
   * - P5
     - The stack held its biases to the tool's own grid, not to the table it read. On tables cut back to the plan's VSB of 0.5 V the proof case stopped at VSB 0.527 V.
     - low
     - The stack holds to the axes of the table that it reads.
     - The tcltest fresh-plan-grid, which sizes the proof case on tables cut back to 0.5 V and finds the same sizes.
   * - P6
     - f0 of exactly 110 kHz failed the 10% check and 90 kHz passed, since 110/100 - 1 is a little over 0.1 in floating point.
     - low
     - The check compares f0 with the window's ends, as the Q check does.
     - The tcltest check-edges, with check-f0-high and check-f0-low just outside.
   * - P7
     - A pole that leaves no stable Q gave a Q factor of Inf, and the check stopped with "not a positive number" instead of naming the pole.
     - low
     - An infinite factor counts as the furthest.
     - The tcltest check-unstable.
   * - P8
     - No planted fault tested the Q rows once pole_factor_2 was refused by the tool. A cascode sized for x = 6 passed the tool with a predicted Q of 10.99 and only a warning, and on the schematic q_100k was 11.38 to 11.84 at the four corners while q_yield was 0.875.
     - medium
     - The fault long_cascode_written writes the cascode at L 8 um after the tool's check, which the prediction cannot see, and must fail q_100k on the schematic. pole_factor_2 must print "the PMOS cascode (cascode_p) sets it", since the reviewer found the plainer "Q at f0 is predicted at" printed by every Q stop, the damping pair's of Q 12 included.
     - Both [[fault]] entries (doc/resonator.md has the run and its figures).
   * - P9
     - The prediction of Q falls behind the schematic as x falls. Simulated over predicted Q was 1.030 at the design's x, 1.053 at 6, 1.119 at 4, 1.215 at 3 and 1.561 at 2, where the predicted folding pole of 4.42 MHz lies above the cascode's own fT of 2.77 MHz.
     - low
     - None in this change. Every x from 2 to 5.5 is stopped by the tool, and at x = 6 the prediction is within 15% and q_yield fails on the schematic. A stop where the folding pole nears the cascode's fT is left for the release that makes the unit devices follow the specification.
     - Not covered.
   * - P10
     - The plan's text disagrees with the tool: VSB to 0.5 V, the pole-factor fault caught by q_100k, sizing that accepts any x, I1 without PMOS units, and the 10% f0 window and Q window nowhere in it.
     - low
     - The plan is not ours to edit. doc/tables.md and doc/sizing.md give the tool's behaviour and its reasons, and doc/resonator.md the faults.
     - Not covered.

Found at the review after the size repairs
------------------------------------------

The plan's review table lists T1 and T2 from runs on the landed project at commit f8d09a7. The repair of T1 landed at commit 3cbc733.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - T1
     - At a specification kept out of the project the tool wrote damping and input devices of W 81 um at L 8 um and predicted f0 of 298.6 kHz and Q of 8.14, while the schematic gave 195.5 kHz and Q of 11.8. The block prediction counted only the OTAs' cascode drains and input gate on a load node.
     - high for the tool, none for the proof case
     - Every device with a terminal on a load node is found in the schematics' device tables and looked up at its own bias, with a new table column for a diode's node. f0 and Q take node pairs A and B apart, and Q's check names their imbalance. The proof case keeps its sizes, and its predicted f0 at 100 nA moves from 103.16 kHz to 102.69 kHz.
     - ``puctra node`` in ``make test`` on the proof case and on tests/cases/spec_wide_damping.tcl (doc/sizing.md has the figures), the tcltests nodes-* in tests/block.test, tests/node.test, heavy-damping and wide-damping-sized in tests/sizing.test, and the [[fault]] entry gq_off_the_nodes.
   * - T2
     - A fixed-seed draw of eight schematic faults (seed 20261225) was caught five times by the resonator rows. A halved CMFB reference load and a doubled level-stack device moved no figure by more than 0.1%. A level-stack gate moved to the next stack node passed the resonator rows with Q of 8.62 at slow_hot, and the ota bench fails to converge when the same change is made in the OTA's netlist.
     - low
     - None. The two harmless faults change no figure, and the third is stopped by the OTA's own bench in our flow.
     - Not covered by a test of ours.

Review of the load-node count
-----------------------------

The repair of T1 changes the plan in four places. The tables gain a column for a diode's node, the block's Q takes node pairs A and B apart, ``puctra node`` is a command that the plan's tool table does not list, and the fault gq_off_the_nodes is not in its fault table. One fresh reviewer, given the plan and commit 3cbc733, worked it through after the commit rather than before it. The reviewer's runs are not kept.

The reviewer found the node model and cdiode_w sound in every case that it ran. Extra ideal capacitance of 0.5 pF and 1 pF on either pair of the proof case moved Q by predicted ratios of 1.125, 1.240, 0.889 and 0.808 against 1.115, 1.219, 0.884 and 0.800 simulated. cdiode_w agreed within 0.2% with an AC run of 36 diode-connected nfets and pfets at L 1 to 8 um and 5 nA to 500 nA. The admittance fit agreed within 0.5 fF with a run that held the other pair at AC ground, in five cases from 20 kHz to 1 MHz. Nine sized specifications passed ``make node``, with devices from 0.97 to 1.04 of the schematic, f0 from 0.946 to 1.010 and Q from 0.973 to 1.065.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - U1
     - ``puctra node`` ran the MiM of outp alone and took both pairs' devices against it. With two of the four MiM units of b_p removed from the proof case's netlist, the run stopped on pair B's devices, simulated at -641.4 fF, and no MiM line failed.
     - low
     - Each pair's own MiM units run beside it, and each pair has its own MiM line (commit f136478). The same netlist now fails first on pair B's MiM, 0.9998 pF against 2 pF.
     - The tcltests limit-mim-a, limit-mim-b and limit-mim-inside in tests/node.test.
   * - U2
     - The damping pair is sized for Qd as if both pairs were even, and the heavier pair A then lifts Q. On wide_damping the lift is 1.10, and the predicted Q of 9.125 sits near the window's top of 9.24. Q of 8.3 stops on f0 with a lift of 1.165.
     - low
     - None in this repair. The stop is honest and names the damping pair. Sizing gmd for the nodes' imbalance belongs to the release that makes the damping pair follow the specification.
     - heavy-damping and wide-damping-sized in tests/sizing.test show the case. The compensation is not covered.
   * - U3
     - In every run the predicted f0 lies under the schematic's, from 0.976 on the proof case to 0.946 at 20 kHz with Q 20 and 2 pF. The nodes agree within 3%, and gm1 of the input device is 6.2% above the prediction at 20 kHz.
     - low
     - None in this repair, which does not touch the input pair. The bias in gm1 is left for the range release, where the input pair's units follow the specification.
     - ``puctra node`` prints the f0 ratio for every case it runs. No test holds the bias.
   * - U4
     - At f0 of 10 kHz, Q of 30, delta 0.15 and 0.5 pF, the damping pair's sizing stops on a VSB of -0.18 V outside the tables, which names the device but not the physical limit behind it.
     - low
     - None in this repair. The damping pair's sizing is outside it, and the range release is to name physical limits.
     - Not covered.


Review of the sizing across the range
-------------------------------------

The release that sizes any specification in the stated range changes the plan's order of sizing. The tool now chooses ibias and the bias unit, plans the input pair's L and density from its zero, sets the damping pair's units and length from gmd, scales the unit devices with the bias unit, and shortens the PMOS unit and the cascode where the pole asks for it (doc/sizing.md, The order of sizing). One fresh reviewer, given the plan and the change at commit 7c7df9a, worked it through. We had already committed the change, so the review ran after it rather than before. The reviewer ran 16 corners of the range and a grid of 225 specifications from 10 kHz to 1 MHz, Q 2 to 30, delta 0.05 to 0.15 and 0.5 pF to 4 pF. Its runs are not kept. We fixed what the table says in commits 07a160e to e96c2a5 and reran the sweep and the six simulated points (doc/sizing.md). The figures after a fix come from `./tool/puctra size` on the named specification at commit e96c2a5.

The reviewer found these parts sound. The proof case keeps its sizes. The checks of the specification and its defaults hold. The closed form of the pole chart agrees within 0.2% with a two-pole gyrator at Qi of 1.74 and 1.9, below the chart's sweep. A device past L 8 um, looked up at L 8 um with its current scaled, matches ngspice within 0.1% in gm/ID and 1.3 mV in VGS. The limit of the input pair's zero against its cold tail is physical.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - W1
     - The level devices and the damping pair lengthened without a bound, to L 541.6 um at 10 kHz, Q 2, delta 0.05 and 0.5 pF, and L 200 um at 10 kHz, Q 30, delta 0.15 and 4 pF. The kit's continuous models, which ngspice and signoff load, end at L 20.2 um, so 74 of 127 sized specifications held a device that ngspice cannot simulate.
     - critical
     - Every drawn L stops at 20 um (rule kit_longest). The damping pair lengthens to L 16 um at most and the level stacks take more devices of L 20 um. A damping pair that the least width at L 16 um leaves too strong now stops on Q and names it. Series damping devices, which would reach further, are not drawn yet.
     - review-q-12 and heavy-damping in tests/sizing.test, and the six points of `make points`, which simulate every sized device.
   * - W2
     - At high Q the chosen bias unit falls to a few nA, so each PMOS unit of W 0.42 um carries little current and the folding source's drain holds the cascode's loop gain over 0.5. 100 kHz, Q 20, delta 0.1 and 1 pF stopped with a chosen unit of 6.25 nA and sized with a given unit of 12.5 nA.
     - high
     - In part. The bias unit is now the largest that lets the damping pair reach gmd at no less than half its peak gm/ID and at L 16 um or shorter. The damping pair's tail is still a whole number of bias units, so a small gmd still forces a small unit. A tail below one unit, from a series stack or a down-ratio in the bias cell, is left for the next release.
     - The loop-gain stops of doc/sweep.md.
   * - W3
     - From 316 kHz up the input pair runs at L 0.15 um near its peak gm/ID and the damping pair at 0.8 of its own peak, so gm1/gmd moves with temperature. At 1 MHz, Q 2, delta 0.05 and 1 pF the tables put gm1/gmd 12% high at ss, -40 C against a window of 5%.
     - high
     - None in this release. The block's check is at tt only. Planning both pairs at the same share of their peaks, and checking Qd at the cold and hot tables, would change the damping rule again, and no simulated point reaches the corners yet.
     - Not covered. The six points run at tt only.
   * - W4
     - From f1 of about 120 MHz every specification stops at the input pair, with three chained messages. At 1 MHz, Q 30, delta 0.05 and 4 pF the last one named a VSB of -0.017 V outside the tables, where the pair's VGS had passed vcm.
     - high
     - The input pair's tail solve now stops on a VGS that passes vcm and names it. The stated range stays the one the release asks for, and doc/sizing.md says where in it the input pair's zero stops the tool.
     - The input-zero stops of doc/sweep.md, and fresh-input-zero in tests/sizing.test.
   * - W5
     - Where the tool chose ibias, the devices on the nodes pulled f0 under its target. 1 MHz, Q 2, delta 0.15 and 0.5 pF stopped with f0 at 894.5 kHz.
     - medium
     - When the tool chose ibias and the first pass misses f0 by more than 2%, it sizes once more with gm1 scaled by the miss (rule chosen_f0_tolerance). The same specification now predicts 994.5 kHz.
     - chosen-second-pass in tests/sizing.test.
   * - W6
     - The damping pair's 2% rule on node pair A ran only at L 8 um, and a lengthened pair held 12.8% of Cnode at 10 kHz, Q 2, delta 0.15 and 0.5 pF.
     - medium
     - The lengthened pair now stops at W 0.42 um and L 16 um, about twice the gate area of the proof case's damping device, which holds 10.2 fF (W1).
     - The nodes' devices of every sized row of the sweep are in its predictions. No test holds this case.
   * - W7
     - With a given ibias, a damping pair that needs less than its one bias unit stopped on a VSB outside the tables, at 10 kHz, Q 30, delta 0.1, 1 pF, ibias 11 nA and a unit of 2.75 nA.
     - medium
     - The damping pair's tail solve now stops where the diode's VGS passes vcm and says that gmd needs less current than the tail gives.
     - damping-under-unit in tests/sizing.test.
   * - W8
     - At 100 kHz, Q 2, delta 0.1 and 4 pF the PMOS stack met its headroom at 10 devices but outside the tables' VSB, and the stop blamed the replica's current.
     - medium
     - None beyond the message, which says that part of the stack lies outside the tables' VDS and VSB. Widening the PMOS tables' VSB sweep is a tables change left for its own issue.
     - The level_p stops of doc/sweep.md.
   * - W9
     - The input unit widened with the bias unit, so 71 of 127 sized specifications drew one input device a side, which the common-centroid row cannot hold.
     - medium
     - The pair now takes two devices a side at least.
     - input-two-devices in tests/sizing.test, and the input_m column of doc/sweep.md.
   * - W10
     - The chosen ibias runs from 4.6 nA to 3.9 uA, outside the proof case's 30 nA to 300 nA, with bias units down to 0.19 nA, where leakage at 85 C is not predicted. The proof case without ibias chose 96 nA in units of 12 nA.
     - low
     - None. report.md now says how the unit was chosen. The range of ibias belongs to the port of the proof case, and leakage at sub-nA units is a corner study that the tool does not yet run.
     - range-report in tests/sizing.test reads the report. Leakage is not covered.
   * - W11
     - Q of 1 and delta of 0.3 at 100 kHz sized without a note.
     - low
     - report.md names every key outside the stated range.
     - range-inside, range-edges and range-report in tests/sizing.test.
   * - W12
     - The tail's reason still gave 95% of the peak, and the damping cell's rows read "1 bias units".
     - low
     - Both texts follow the rules now.
     - bound-damping-past in tests/sizing.test reads the damping cell's text.

Review of the datasheet
-----------------------

The datasheet release adds cace/puctra_resonator.yaml, written by ``puctra views``, and ``make datasheet`` with its probe, its two paths and its check against signoff (doc/datasheet.md). It also gives the ota bench an ibias_na parameter and adds the pole target to the sizing's predictions. One fresh reviewer, given the plan, finding R9 and the change at commit 328d9ec, worked it through in a clone of its own. We had already committed the change, so the review ran after it rather than before. Its runs are not kept.

The reviewer found these parts sound. Both paths gave the same 30 values, equal to signoff's at tt and at the slow_hot, slow_cold and fast_hot figures it compared. The ibias condition reached the decks, since 50 nA moved f0 at the starting ibias to 55.37 kHz. Each of the 40 seeds gave the same q_100k as signoff's sample of that number, to seven digits. CACE's decks equal the committed bench decks apart from the added block, and its design netlist equals build/netlist/puctra_resonator.spice. The crash case failed the datasheet on both paths, and no stale datasheet, result or run folder was read.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - D1
     - A measure that finds nothing, added to the ota bench with an ``if`` that reads it, made signoff void the run, while both paths of the datasheet excused the failed measure and passed ota_gain and second_pole.
     - medium
     - A failed measure now voids a run on both paths unless signoff/resonator.toml lets its bench fail it. Both paths read the lists from build/datasheet/templates/may_fail.txt. This is stricter than signoff, which voids only a failed measure that other lines use.
     - measure-unlisted in tests/ngspice_path.test and tests/figures.test, and void-unlisted in tests/datasheet.test.
   * - D2
     - A NameError planted in cace/scripts/figures.py failed the probe, which then chose the ngspice path, and every row passed there. The probe's message dropped the cause.
     - medium
     - In part. The plan and the release ask for the ngspice path whenever the probe does not pass, and we keep that. The probe's message now says that CACE imports and names CACE's log. In CI, where .ci/run makes .venv, probe-cace in tests/probe.test fails unless the probe chooses CACE.
     - probe-cace and probe-no-cace in tests/probe.test.
   * - D3
     - With ``.param f0_hz=101e3`` in xschem/ac_tb.sch alone, CACE ran the changed testbench and passed at 100.939 kHz, while benches/ac.spice, which signoff and the ngspice path run, still held 100 kHz. Only the check against signoff caught it.
     - low
     - ``make datasheet`` now refuses to run while a deck in benches/ differs from the one that its testbench gives, and names it.
     - The datasheet rule of the Makefile. No test plants the change.
   * - D4
     - A copy of the probe that printed exactly 0 V passed CACE, which marks the limit as failed but lets the parameter pass where the value is 0.
     - low
     - tool/cace_run.py counts any failed limit as a failure.
     - probe-zero in tests/probe.test.
   * - D5
     - An outcome with q_100k and q_ringdown swapped, and a yield over 39 samples, passed the check against signoff, since both Q figures agree within 0.02% and every sample lies in the window.
     - low
     - The check now holds each parameter's figure to the locked row's, and the yield's count of samples to the row's.
     - figure-swapped and yield-sample-missing in tests/agreement.test.
   * - D6
     - README and signoff/pending named doc/datasheet.md, which did not exist, and build/datasheet/report.md named no command.
     - low
     - doc/datasheet.md is written, and the report's first line names the command that wrote it.
     - Read, not tested.
   * - D7
     - build/datasheet/path.txt did not follow an install of CACE inside .venv, read but not run.
     - low
     - The probe now also runs again when CACE's version file in the venv changes.
     - The Makefile's rule for path.txt. No test.
   * - D8
     - The second pole's limit was written with four significant digits, 19.99 MHz against a target of 19.9891 MHz, which can round a limit down.
     - nit
     - The limit is now the target rounded up at the fourth decimal.
     - parameters-second-pole in tests/datasheet.test.

Found on a clean clone with specifications of our own
-----------------------------------------------------

These findings come from runs of the tool from a clean clone on specifications that no test holds. Three faults met the user, and the house had four small ones. The repairs landed from commit 56275df on. We ran C1 again in a clone of commit 5956f17 with the old library path restored, and C3 on a checkout of commit b084c79 without .venv. C2 is the case of kit-narrow-pfet, which we ran only after the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - C1, build path
     - With a build folder given as a full path, the netlist rule wrote a resonator netlist whose top cell came from the new sizes and whose puctra_ota, puctra_gq and puctra_bias were the committed proof-case cells. The Makefile put the project's folder before the build folder on xschem's library path, so xschem found no cell there and took the ones in xschem/. Nothing failed, and ``puctra point`` then judged the proof case's cells against the new specification's prediction. For 50 kHz, Q 6, delta 0.1 and 1.5 pF, the netlist's puctra_bias had XMdiode with m 8 where the build's sizes give 16.
     - high
     - The netlist rule puts the build folder on the path as it is given, relative or full, and runs ``puctra devices``, which holds every device of every cell in the netlist to the build's sizes. ``make cases`` runs its node case with a full build path.
     - make-full-path, make-relative-path and make-netlist-devices in tests/make.test, and devices-* in tests/devices.test, of which devices-other-top netlists another specification's top cell over the committed cells as xschem did.
   * - C2, kit sizes
     - A sizes file edited to a pfet of W 0.25 um went through ``puctra views`` and the netlist, since nothing held a size to the kit's bins, and no bin of pfet_01v8 covers W under 0.42 um.
     - medium
     - ``puctra views`` refuses a W or L outside the bins of the kit's continuous models and names the cell, the device and the limit.
     - kit-* in tests/views.test, of which kit-narrow-pfet is the case above.
   * - C3, set-up
     - Without .venv, the probe chose the ngspice path and probe-cace, probe-zero, pinned-console and chosen-path failed, so the README's two commands did not do the set-up alone.
     - medium
     - A Makefile rule makes .venv with CACE 2.13.0 when it is missing, and the probe's path follows it.
     - The clean-clone run of .ci/run, which no longer makes .venv. No tcltest.
   * - C4, sweep table
     - ``make test`` copied the sweep's table into doc/, so a committed table could go stale without notice.
     - low
     - ``make test`` writes the table into build/ alone, and a [[rebuilt]] entry holds doc/sweep.md equal to it.
     - signoff's rebuilt check.

The sink fault of S1 was planted in ``puctra views`` alone, and ``puctra devices`` now stops that netlist before any row sees it (devices-sink-drawn). The fault is planted in the sizes that ``puctra size`` writes instead, with side b of the sinks as a size of its own, so that the schematic, the layout and the sizes agree and output_offset still has a fault to catch.

Review of the top cell's floorplan
----------------------------------

Before puctra_resonator was drawn, its floorplan went into doc/layout.md, and one fresh reviewer, given only the plan, that note and the cells' figures, tried to break it. The reviewer worked by hand from the figures and ran nothing. The drawn cell follows the floorplan with the changes below, and the figures in the fix column come from ``signoff extract`` and ``signoff run`` on the drawn cell at e434ed8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - L1, supply
     - Each extracted load node carries about 2300 fF for a differential signal, 13% above the 30 fF probe of the plan's risk note, which drew 2.917 uA at slow_hot. The tuned ibias follows the node capacitance, so slow_hot lands near 3.3 uA before resize.
     - high
     - The case holds. The extracted block draws 3.276 uA at slow_hot. The row stays on signoff/pending with that figure, and resize, which comes next, is to take the wiring out of the MiM units so that the node returns to the schematic's 2 pF.
     - supply_current on the extracted block. ``puctra shift`` counts the partner coupling twice and predicts the fall of f0 within 0.03% at every corner.
   * - L2, input into pair B
     - inp and inn share the upper middle channel with pair B. At the least spacing over 20 to 34 um they would couple 2.2 to 3.7 fF, and a single-ended input would then reach pair B's differential mode at -40 to -35 dB.
     - medium
     - inp and inn take the two levels nearest puctra_gq and pair B the two nearest OTA1, with three levels between them. The extracted netlist holds 0.03 fF between inn and each node of pair B, none from inp, and 0.05 fF between each input and one node of pair A. No vss shield was drawn.
     - cm_to_dm on the extracted block, with a differential input. No bench drives a single-ended input.
   * - L3, ibias into pair A
     - None found. ibias and pair A never run side by side.
     - none
     - ibias keeps to the upper middle channel, left of the middle cells.
     - The extracted netlist holds no capacitor between ibias and a load node.
   * - L4, bias nets beside the nodes
     - pbias, ref_b and ref_gq run next to load nodes, about 2 fF each, which modulates the mirrored currents at f0 and gives a second harmonic near -75 dB.
     - low
     - A free level stands between the node tracks and the bias nets in both middle channels. The extracted block still couples outn to ref_b by 2.3 fF and outp to ref_gq by 1.4 fF, most of it where OTA2's ibias spine runs beside its inn spine inside the OTA.
     - Not covered. The noise and distortion bench of the dynamic-range row will see the harmonic.
   * - L5, pair spacing
     - With the two tracks of a pair at the least spacing, the pair couples about 15 fF, which a differential signal sees twice.
     - low
     - A free level separates the two nodes of a pair in every channel, and a pair's trunks stand 2.5 um apart. The top cell's own share of the coupling between outp and outn fell from 12.5 fF to 6.8 fF. The rest, 43.4 fF, lies inside puctra_loads, the OTAs and puctra_gq.
     - ``puctra shift`` reads the coupling from the extracted netlist.
   * - L6, equal nodes
     - The note claimed that pair B's route is the mirror image of pair A's. The stubs do not mirror, and the nodes of a pair differ by about 0.1%.
     - nit
     - The note now says that the pairs have the same shape. The generator prints each node's wire, 161.24 and 162.58 um on pair A and 161.54 and 159.68 um on pair B.
     - The generator's printout in ``make gds``. No test holds it.
   * - L7, coupling between the pairs
     - None found. A reciprocal capacitor between the pairs moves f0 and Q only at second order, about 3e-5.
     - none
     - None.
     - ``puctra shift``, which leaves these couplings out of its ratio and still agrees within 0.03%.
   * - L8, the crossing
     - A mirrored OTA2 keeps its pins' order, so the gyrator's sign comes from wiring. Crossing OTA2's inputs instead of its outputs would simulate correctly and fail LVS.
     - low
     - The bottom channel takes b_n from OTA2's outp and b_p from its outn, as in the schematic.
     - lvs on puctra_resonator, 111 devices and 8 ports.
   * - L9, routes left out
     - The plan gave no path for the nets that cross the middle row, vcm in both middle channels, or puctra_gq's supplies.
     - low
     - puctra_bias is turned upside down as well, so ref_b and pbias stay in the lower channel. ref_a and ref_gq cross the middle row on metal3 in the gap between the middle cells and vcm left of the column. puctra_gq takes vss and vdd from puctra_bias on metal1 across the gap. Nothing runs over an OTA.
     - drc and lvs on puctra_resonator.
   * - L10, the array's surroundings
     - None found. No device lies under a MiM plate and the trunks keep clear of the array.
     - none
     - None.
     - drc on puctra_resonator.
   * - L11, supply drop
     - None found. Under 50 uV at 3 uA.
     - none
     - None.
     - Not covered.
   * - L12, wells and orientation
     - None found. The mirror and the turn keep every gate vertical and every matched row whole.
     - none
     - The reviewer suggested a keep-out of 1.3 um for n-wells at the top and bottom edges. The OTAs' n-wells stand 5.7 um inside those edges, so the LEF needs none.
     - drc on puctra_resonator.
   * - L13, output pins
     - The note did not say where outp and outn are labelled, and any load that a user hangs on them adds to Cnode, 0.45% of f0 for each 10 fF.
     - low
     - outp and outn are labelled at the top edge on pair A's trunks. The largest external load is not stated yet.
     - lef on puctra_resonator. The load belongs to the hand-over datasheet (puctra:view:datasheet).
   * - L14, LVS of the assembly
     - Subcell labels name other nets in the top cell, OTA1's inp lying on b_p, and a flat extraction that kept them would short the input to pair B.
     - low
     - signoff flattens the layout without the labels of the cells below the top, and LVS matches.
     - lvs on puctra_resonator.
   * - L15, channels and area
     - None found.
     - none
     - The block is 24,136 um2 against the stretch row's 30,000 um2.
     - The stretch row area, printed by signoff.
   * - L16, antennas
     - None found. The worst ratio is about 260 against 400.
     - none
     - None.
     - Not covered, since signoff does not run antenna rules.

Found after the top cell landed
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - V1, LEF pin types
     - lef/puctra_resonator.lef typed no pin, so vdd and vss read as signal pins.
     - low
     - The top cell sets each port's class and use.
     - ``puctra lef`` in ``make checks``, and tests/lef.test.
   * - V2, silent documents
     - The documents named no load on outp and outn, read dynamic range as unmeasured and named no crossing where supply fails.
     - low
     - The port and conditions tables and both pending rows say so.
     - None, documents only.
