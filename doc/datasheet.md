# The datasheet of puctra_resonator

cace/puctra_resonator.yaml is the resonator's CACE datasheet, in the format of CACE 2.13. `puctra views` writes it from the sizes and from the locked limits in signoff/resonator.limits.toml, `make views` copies it into cace/, and signoff holds the committed copy equal to the built one. `make datasheet` runs its rows on the schematic through CACE or, where CACE does not run, through plain ngspice, and a probe chooses which once for each build.

Unless a section says otherwise, the figures here come from `make test` in `.ci/run` on a clean clone of commit 596803a, with an empty HOME and two cores, where the probe chose the CACE path.

## The datasheet

Each binding row of the locked limits becomes one parameter at each of its corners, named ROW_CORNER, with the lock's limits. The OTA's second pole is one more row, held at every corner to the pole target f1 = x Qi f0 that `puctra size` writes into build/sizing/predictions.tcl as pole_target_mhz, rounded up at the fourth decimal so that the stated limit is never looser than the target. The stretch rows, area and dynamic range, are left out, as are the project's own rows in signoff/resonator.toml. signoff measures the area on the layout. The built block falls short of the 40 dB of the dynamic-range row, since its gain at 100 kHz compresses by 1 dB well under 40 dB above the in-band noise, and the project's own noise and distortion bench is not built yet.

| row | figure | bench | corners | limit |
| --- | --- | --- | --- | --- |
| f0_at_100n | f0_at_100n_khz | ac | tt | 90 to 110 kHz |
| f0_tuned | f0_tuned_khz | ac | all four | 98 to 102 kHz |
| ibias_tuned | ibias_tuned_na | ac | all four | 30 to 300 nA |
| q_100k | q_100k | ac | all four | 8 to 12.5 |
| q_ringdown | q_decay | ringdown | all four | 8 to 12.5 |
| ota_gain | dc_gain_db | ota | all four | at least 50 dB |
| supply_current | idd_ua | ac | all four | at most 3 uA |
| q_yield | q_in_window | ac | tt, seeds 1 to 40 with mismatch | at least 0.95 on average |
| second_pole | p2_mhz | ota | all four | at least the pole target, 19.9891 MHz |

The conditions are the same for every bench.

| condition | typical | what it sets |
| --- | --- | --- |
| corner | tt | the section of the corners library, with the fet, resistor and MiM models of that locked corner |
| temperature | 27 | .temp |
| vdd | 1.8 | the bench's vdd |
| ibias | 100 | ibias_na in nA, where the ac and ringdown benches start and the ota bench runs |
| seed | 1 | .option seed |
| mismatch | 0 | MC_MM_SWITCH |
| load on outp and outn | none | The rows hold with no load on outp and outn beyond the block's own MiM. A load there lowers f0 at 100 nA, which meets its row at tt by 0.24 kHz on the extracted block in `signoff run -j 6 signoff/resonator.toml` at 1bc8407 (doc/resonator.md). |

A corner parameter sets corner, temperature and vdd together, as the lock's corner does. So the datasheet has 30 parameters and 69 runs, where a product of separate conditions would have run corners that the lock does not name.

## How a row runs

Both paths run the deck that signoff runs for the bench, closed by one block of our own.

- The CACE template of a bench is its testbench from xschem/ with one more code block, written by `make datasheet` into build/datasheet/templates. The block includes the corner's models, the design's netlist, the temperature, vdd, ibias, seed and mismatch, and writes the data file that CACE looks for. The cells of the design are primitives there, so they come only from the netlist, which CACE makes from build/views.
- The ngspice path takes the committed deck in benches/ and adds the same block, filled in, in a run folder of its own with the kit's init file, as CACE does.
- Figures are the bench's "name = number" lines, read by cace/scripts/figures.py on the CACE path and by the tool on the ngspice path. After the ringdown bench both fit the decay with `tool/puctra ringdown`, which signoff runs too.
- A run is void when ngspice exits with an error, prints any error, stops an analysis part way, or prints the figure garbled or not at all. The one exception is a failed measure that signoff/resonator.toml lets the bench fail (f_low and f_high of the ac bench). `make datasheet` writes these lists into build/datasheet/templates/may_fail.txt, which both paths read. A bench that signoff does not run, such as the crash case's, may fail no measure.
- The report judges each parameter from its values as CACE does, and a verdict of CACE's that differs from the values is an error. CACE 2.13 marks a limit as failed but lets its parameter pass where the value is exactly 0, so tool/cace_run.py counts any failed limit as a failure. That also holds for the probe.

## Choosing the path

The probe runs tests/cases/cace_probe/cace_probe.yaml, our own datasheet of one diode-connected nfet_01v8 of 1 um by 1 um fed 10 uA, through CACE with the Python of .venv. It passes when CACE imports and the gate-source voltage of 0.886 V lies in its limits of 0.7 V to 1.1 V. build/datasheet/path.txt then holds the path, the Python and what the probe said, and the report repeats them. The probe runs again only when the Python changes, its venv or CACE in it is installed, or the tool, the script or the probe's files change. Where CACE imports but fails the probe, the probe's message says so and names CACE's log, and the rows run on the ngspice path as the plan asks.

`make datasheet` refuses to run when cace/puctra_resonator.yaml or a deck in benches/ differs from the one that the sizes and testbenches give, since CACE runs the testbenches of xschem/ and signoff the decks of benches/.

After that choice the chosen path alone runs the rows. Any parameter that errs or misses fails `make datasheet` and is named in its message, and the other path is never tried. tests/datasheet_crash.test holds this with a bench made to fail on purpose, whose transient stops with "Timestep too small", on the chosen path and on the ngspice path.

We drive CACE through its Python API (tool/cace_run.py) rather than its command, since the command exits 0 when it cannot read a datasheet. Every parameter of the datasheet must come back with a result. CACE swaps sys.stdout around each user script, and two parameters whose scripts overlap can leave its stand-in in place. Its console then logs into itself without end, which hung a CI run of commit 72d6978 in the datasheet after 44 minutes of processor time. The driver therefore holds CACE's console to the real stdout, and pinned-console in tests/probe.test holds that.

## Results

The probe said "CACE passed vgs of tests/cases/cace_probe/cace_probe.yaml", and every parameter passed. At commit 328d9ec `make datasheet agreement JOBS=8` took 62 s on 8 cores and 6 core-minutes, the datasheet about 4.6 of them. The whole of `.ci/run` at commit 596803a took 22 min 13 s on two cores, against 17 min 30 s before the datasheet.

| row | tt | slow_cold | fast_hot | slow_hot |
| --- | --- | --- | --- | --- |
| f0_at_100n, kHz | 105.186 | | | |
| f0_tuned, kHz | 100.063 | 99.8473 | 99.9333 | 99.9765 |
| ibias_tuned, nA | 94.7352 | 96.5342 | 96.9893 | 121.563 |
| q_100k | 9.99413 | 10.2271 | 9.82215 | 10.0215 |
| q_ringdown | 9.99552 | 10.2284 | 9.82377 | 10.0227 |
| ota_gain, dB | 66.96 | 65.397 | 66.6717 | 67.1552 |
| supply_current, uA | 2.15604 | 2.0553 | 2.18671 | 2.83387 |
| q_yield | 1 | | | |
| second_pole, MHz | 28.853 | 30.8164 | 26.3941 | 25.8735 |

`make datasheet CACE_PYTHON=/nonexistent/python JOBS=3` at commit 328d9ec made the probe choose the ngspice path, which gave the same table to every printed digit in 95 s on 3 cores.

## Against signoff

`make agreement` runs `signoff sim` for the ac bench with its 40 samples and for the ringdown and ota benches at tt on the schematic, and holds each datasheet figure at tt within 0.5% of signoff's figure for the same row. Each parameter must hold the locked row's figure, and the yield must come from as many samples as the row takes. The second pole has no row, so it is held against the p2_mhz that signoff prints for the ota bench. The yield must be equal. Every ratio was 1.00000, and the yield was 1 on both.
