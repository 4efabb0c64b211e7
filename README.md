# Puctra

Puctra is a Tcl sizing tool for gm-C resonators in SKY130. It turns a resonator specification (f0, Q, the tolerable rise of Q, load capacitance) into OTA requirements and then into sizes of nfet_01v8 and pfet_01v8 devices in weak inversion. We prove it on a 100 kHz gyrator resonator for a coin-cell tone detector, built from two identical folded-cascode OTAs with 2 pF MiM capacitors on each node, tuned by ibias, with Q from 8 to 12.5 and at most 3 uA.

The cells of the resonator are built: the folded-cascode OTA puctra_ota, drawn in Magic and signed off with its open-loop bench, and the damping cell puctra_gq, the bias cell puctra_bias and the load array puctra_loads, each drawn and signed off as a cell of its own (doc/layout.md). `puctra size` sizes it from the resonator specification spec/resonator.tcl, and `puctra views` writes its schematic, so the layout and the netlist follow the tool. The tool's stated range is f0 from 10 kHz to 1 MHz, Q from 2 to 30, a tolerable rise of Q from 0.05 to 0.15 and a differential load from 0.5 pF to 4 pF, on 1.8 V with the same topology. A specification needs only those four, and the tool chooses ibias and the bias unit when they are absent. Inside the range it sizes the block within its own prediction or stops with an error that names the device, its rule and the physical limit it meets, and it also stops where its own prediction of the block misses the specification's f0 or Q (doc/sizing.md). `make sweep` maps the range on a grid of 120 specifications, and six of them are simulated against their predictions. The block's prediction counts every device on the load nodes, and `make test` holds it against the sized schematic on the proof case and on a specification with wide damping devices. doc/ota.md describes the cell and its first, hand-sized release, and doc/sizing.md the tool's sizes. The tool also holds the resonator equations, the paper's 8 MHz case and our own pole chart with its gate (doc/chart.md), and the gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff with their lookup (doc/tables.md). The resonator itself, puctra_resonator, is drawn as a top cell over those cells with its LEF in lef/, and signoff runs its ac, ringdown and startup benches on the extracted block at the four locked corners and over mismatch. Every row holds there except the supply current at slow_hot, which waits for the resize step (doc/resonator.md). `puctra views` also writes its CACE datasheet, cace/puctra_resonator.yaml, and `make datasheet` runs its rows through CACE or, where CACE does not run, through plain ngspice, and says which (doc/datasheet.md). Resize from the extracted layout and the hand-over views come next, in the order of the plan.

## Commands

| command | what it does |
| --- | --- |
| `make` | recomputes the paper's case, sweeps the pole chart and holds its gate, builds and checks the gm/ID tables, sizes the block, and builds every view of the design from source into build/: the schematics, the cell netlists from xschem, bench decks, and the GDS of every cell but the top one from the Magic generators |
| `make test` | builds, runs our own tests and checks, prints the open items of signoff/pending, and runs `signoff run signoff/resonator.toml` |
| `make sweep` | sizes every specification of tests/cases/sweep_grid.tcl, prints how many sized, and refreshes doc/sweep.md and doc/sweep.png (doc/sizing.md). `make test` writes the table into build/ alone, and signoff holds doc/sweep.md equal to it |
| `make datasheet` | runs the rows of cace/puctra_resonator.yaml on the schematic through the path that a probe chose once for this build, writes build/datasheet/report.md with that choice, and fails naming any row that errs or misses. `make test` runs it and holds its figures at tt against signoff's |
| `make pictures` | copies the pole chart's picture into doc/, and draws each cell's GDS into doc/layout_CELL.png with KLayout, which needs PYTHON_EXE to name a Python with the klayout module (doc/layout.md) |
| `make points` | sizes, draws and simulates six specifications of the grid with the ac and ringdown benches, and names those whose f0 or Q misses its prediction by more than 15%. `make test` runs two of them |

All of them take `JOBS=N`, the number of simulations that the chart sweep, the tables and signoff run at once, and of the sizing workers of `make sweep`. It defaults to the cores that `nproc` reports, so a second run beside the first should get a share of them.

The tool's own commands are listed by `tool/puctra` without arguments. `make views` refreshes the committed cell schematics in xschem/ after the sizes change, and `make benches` refreshes the committed bench decks in benches/ after a testbench schematic changes.

## A resonator of your own

Write the four keys of a specification into a file of your own, f0 in Hz, q, delta for the tolerable rise of Q, and load for the differential load in F. For example, my_resonator.tcl:

```tcl
set resonator [dict create f0 50e3 q 6 delta 0.1 load 1.5e-12]
```

One command sizes it, writes its schematics and netlists, and simulates it at tt:

```sh
make build=build/my_resonator spec=my_resonator.tcl point
```

| output | what it holds |
| --- | --- |
| build/my_resonator/sizing/report.md | every device of each cell with the rule that sized it, the loads, and the predictions of the OTA and the block at tt |
| build/my_resonator/sizing/sizes.tcl | the sizes that the views are drawn from |
| build/my_resonator/views/*.sch | the xschem schematics of puctra_ota, puctra_gq, puctra_bias, puctra_loads and puctra_resonator |
| build/my_resonator/netlist/puctra_resonator.spice | the resonator's netlist with every cell it embeds, each device held to the sizes |
| build/my_resonator/point/report.txt | f0, Q, the tuned ibias and the supply current from the ac and ringdown benches, against the predictions |

The folder may also be given as a full path. On a fresh clone the command first builds the chart and the gm/ID tables into that folder, which takes most of its time. On a clean clone of commit 5956f17 the example took 132 s of wall time on the eight cores of this machine. After `make`, adding `tables_folder=build/gmid chart_folder=build/chart` reuses those of the main build. A second run of the example on the first run's tables, in a folder given as a full path, took 38 s and wrote the same netlist.

## What the project needs

- The SKY130 kit sky130A in the folder that `PDK_ROOT` names.
- ngspice, xschem, Magic, Netgen and KLayout.
- `signoff`, the sign-off command installed on the machine, which judges DRC, LVS, extraction and the specification's rows over corners and mismatch. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in signoff/pending.
- Tcl 8.6 with tcltest and tcllib, GNU Make and gnuplot. `.ci/run` installs these.
- CACE 2.13.0 in a virtual environment of the project's own, .venv. `make test` makes it when it is missing, from PYTHON_EXE when that is Python 3.11 or later and otherwise from python3, and fails when pip cannot install CACE.

## Layout of the repository

| folder | contents |
| --- | --- |
| spec/ | the resonator specification, the tool's input |
| tool/ | the `puctra` Tcl package and command |
| xschem/ | schematics, symbols and testbenches |
| benches/ | ngspice decks written from the testbenches |
| layout/ | Magic Tcl generators and the KLayout script of the layout pictures |
| lef/ | the LEF of puctra_resonator, written by its generator, held equal to the rebuilt one and to the port table's directions and uses |
| cace/ | the CACE datasheet and the script that reads each run's figures |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
| tests/ | tcltest files, their cases, and the planted faults |
