ifndef PDK_ROOT
$(error PDK_ROOT is not set, and it must name the folder that holds sky130A)
endif
PDK ?= sky130A
export PDK_ROOT PDK

TCLSH ?= tclsh
XSCHEM ?= xschem
MAGIC ?= magic
SIGNOFF ?= signoff

# The chart, the tables and signoff each run this many simulations at once. Give it a share of
# the cores when another make or signoff run goes beside this one.
JOBS ?= $(shell nproc)

build := build
spec := spec/resonator.tcl
tables_folder := $(build)/gmid
chart_folder := $(build)/chart
kit_xschemrc := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
kit_magicrc := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

placed := puctra_ota puctra_gq puctra_bias puctra_loads
cells := $(placed) puctra_resonator
benches := ota ac ringdown startup

.PHONY: all paper chart tables sizing views pictures netlist benches gds extract node cases point points test_points sweep \
  datasheet agreement shift wires checks test clean FORCE
.DELETE_ON_ERROR:

all: paper chart tables sizing netlist gds $(build)/lef/puctra_resonator.lef $(foreach b,$(benches),$(build)/benches/$(b).spice)

# TOOL
paper:
	./tool/puctra paper

# The chart gate fails the command after the chart is written, and make then deletes the chart
# so that the next run sweeps again.
chart: $(chart_folder)/chart.csv

$(chart_folder)/chart.csv: tool/chart.spice tool/chart.tcl tool/ngspice.tcl
	@mkdir -p $(@D)
	./tool/puctra chart $(@D) $(JOBS) > $(@D)/report.txt || { cat $(@D)/report.txt; exit 1; }
	cat $(@D)/report.txt

tables: $(tables_folder)/report.txt

$(tables_folder)/report.txt: tool/gmid.tcl tool/ngspice.tcl
	@mkdir -p $(@D)
	./tool/puctra tables $(@D) $(JOBS) > $@ || { cat $@; exit 1; }
	./tool/puctra tables --summary $(@D) >> $@
	cat $@

sizing: $(build)/sizing/sizes.tcl

# The block's prediction finds the devices on the load nodes in the schematics' tables, so
# sizing follows tool/views.tcl as well.
$(build)/sizing/sizes.tcl: $(spec) $(tables_folder)/report.txt $(chart_folder)/chart.csv \
    tool/specification.tcl tool/rules.tcl tool/input_pair.tcl tool/bias_unit.tcl tool/cascode.tcl tool/stacks.tcl \
    tool/ota.tcl tool/report.tcl tool/size.tcl tool/block.tcl tool/gmid.tcl tool/resonator.tcl tool/chart.tcl tool/views.tcl
	./tool/puctra size $< $(tables_folder) $(chart_folder)/chart.csv $(@D)

# PICTURES
# The layout pictures need KLayout's Python module, which the machine's PYTHON_EXE holds.
ifneq ($(filter pictures,$(MAKECMDGOALS)),)
ifndef PYTHON_EXE
$(error PYTHON_EXE is not set, and make pictures needs it to name a Python with the klayout module)
endif
endif

pictures: chart $(foreach c,$(cells),$(build)/gds/$(c).gds)
	cp $(chart_folder)/chart.png doc/chart.png
	$(foreach c,$(cells),$(PYTHON_EXE) layout/picture.py $(build)/gds/$(c).gds doc/layout_$(c).png &&) true

# XSCHEM
# xschem exits 1 without a netlist when HOME has no .xschem folder, so make one first.
$(build)/xschem/xschemrc: Makefile
	@mkdir -p $(@D) $(HOME)/.xschem
	printf 'source %s\nappend XSCHEM_LIBRARY_PATH :%s\n' $(kit_xschemrc) $(CURDIR)/xschem > $@

# VIEWS
# puctra_resonator has no layout yet, so the schematics cover one cell more than the layout does.
view_cells := puctra_ota puctra_gq puctra_bias puctra_loads puctra_resonator
schematics := $(foreach c,$(view_cells),$(build)/views/$(c).sch)

limits := signoff/resonator.limits.toml
built_datasheet := $(build)/views/puctra_resonator.yaml

# One run of puctra views writes every cell and the datasheet, and the resonator takes its pin
# points from the symbols.
$(schematics) $(built_datasheet) &: $(build)/sizing/sizes.tcl tool/views.tcl tool/datasheet.tcl $(limits) \
    $(foreach c,$(view_cells),xschem/$(c).sym)
	./tool/puctra views $< $(build)/views $(limits)

views: $(schematics) $(built_datasheet)
	cp $(schematics) xschem/
	cp $(built_datasheet) cace/

$(build)/views/%.sym: xschem/%.sym
	@mkdir -p $(@D)
	cp $< $@

netlist: $(foreach c,$(view_cells),$(build)/netlist/$(c).spice)

# xschem writes every child into the parent's netlist, so a netlist follows the schematics of the
# cells it embeds at any depth, read from the built schematic. Before the first run of puctra
# views there is no schematic to read, and the netlist is made after the views all the same.
children = $(filter $(view_cells),$(shell sed -n 's/^C {\([^/}]*\)\.sym}.*/\1/p' $(build)/views/$(1).sch 2>/dev/null))
embedded = $(sort $(foreach c,$(call children,$(1)),$(c) $(call embedded,$(c))))

# xschem orders a subcircuit's ports by the cell's symbol only when the symbol sits beside the
# schematic, and it takes a child's schematic from beside the child's symbol. So every symbol is
# copied into build/views, and that folder is searched before xschem/, whose schematics may be
# older than the build's. A child without a schematic becomes an empty subcircuit, which fails.
# A child that xschem finds in xschem/ instead is a cell of another build, and puctra devices
# fails on it, since its devices differ from the sizes.
.SECONDEXPANSION:
$(build)/netlist/%.spice: $(build)/views/%.sch $$(foreach c,$$(call embedded,$$*),$(build)/views/$$(c).sch) \
    $(foreach c,$(view_cells),$(build)/views/$(c).sym) $(build)/xschem/xschemrc $(build)/sizing/sizes.tcl tool/devices.tcl
	@mkdir -p $(@D)
	$(XSCHEM) -n -s -q -x --rcfile $(build)/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set XSCHEM_LIBRARY_PATH $(abspath $(<D)):$$XSCHEM_LIBRARY_PATH' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }
	@awk '/^\.subckt/ { cell = $$2; empty = 1 } /^[^*.]/ { empty = 0 } \
	  /^\.ends/ && empty { print "xschem wrote an empty subcircuit " cell " into $@"; failed = 1 } \
	  END { exit failed }' $@ || { rm -f $@; exit 1; }
	./tool/puctra devices $@ $(build)/sizing/sizes.tcl

# The committed bench decks are the top level of each testbench, with a title line that names
# this rule. signoff supplies the cells and models.
$(build)/benches/%.spice: xschem/%_tb.sch $(wildcard xschem/*.sym) $(build)/xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -n -s -q -x --rcfile $(build)/xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(build)/xschem -N $*_tb.spice $<
	{ echo '* written by make benches from xschem/$*_tb.sch'; \
	  sed -n '2,/^\*\*\.ends/p' $(build)/xschem/$*_tb.spice | grep -v 'sch_path\|sym_path'; \
	  echo '.end'; } > $@

benches: $(foreach b,$(benches),$(build)/benches/$(b).spice)
	cp $^ benches/

# LAYOUT
gds: $(foreach c,$(cells),$(build)/gds/$(c).gds)

# Magic exits 0 when a generator stops on an error, so the old GDS and what it wrote beside it go
# first, and the test for a new one decides.
$(build)/gds/%.gds: layout/%.tcl layout/*.tcl $(build)/sizing/sizes.tcl
	@mkdir -p $(@D) && rm -f $@ $(@:.gds=.wiring.tcl) $(@:.gds=.ports.tcl) $(build)/lef/$*.lef
	PUCTRA_SIZES=$(abspath $(build))/sizing/sizes.tcl PUCTRA_GDS=$(abspath $@) \
	  $(MAGIC) -dnull -noconsole -rcfile $(kit_magicrc) $< > $(build)/gds/$*.magic.out 2>&1 || \
	  { tail -n 30 $(build)/gds/$*.magic.out; exit 1; }
	@test -s $@ || { tail -n 5 $(build)/gds/$*.magic.out; echo "magic wrote no $@"; exit 1; }

# The top cell reads the placed cells' GDS and their records of ports and rings, and writes its
# LEF beside the GDS folder.
$(build)/gds/puctra_resonator.gds: $(foreach c,$(placed),$(build)/gds/$(c).gds)

$(build)/lef/puctra_resonator.lef: $(build)/gds/puctra_resonator.gds
	@test -s $@ || { tail -n 5 $(build)/gds/puctra_resonator.magic.out; echo "magic wrote no $@"; exit 1; }

# CACE
# The venv is made from PYTHON_EXE only when that is Python 3.11 or later, the version that CACE
# 2.13.0 was tried on, and otherwise from python3. pip keeps no cache, so that an empty HOME does
# not matter. A CACE_PYTHON given on the command line is taken as it is.
venv := .venv
cace_version := 2.13.0
venv_python := $(CURDIR)/$(venv)/bin/python
CACE_PYTHON ?= $(venv_python)
cace_install := $(if $(filter $(venv_python),$(CACE_PYTHON)),$(venv)/cace-$(cace_version))

$(venv)/cace-$(cace_version):
	python=python3; \
	  if [ -n "$${PYTHON_EXE:-}" ] && "$$PYTHON_EXE" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null; then \
	    python=$$PYTHON_EXE; \
	  fi; \
	  "$$python" -m venv $(venv)
	$(venv)/bin/pip install -q --no-cache-dir cace==$(cace_version)
	$(venv)/bin/python -c 'import cace; print("CACE", cace.__version__, "in $(venv)")'
	touch $@

# DATASHEET
# The probe chooses the path once a build, and make datasheet then runs the rows on that path
# alone. CACE runs the committed datasheet, which must be the one that the sizes give.
datasheet_folder := $(build)/datasheet
probe := tests/cases/cace_probe/cace_probe.yaml

# The probe runs again when the Python changes, or when its venv or CACE in it is installed
# after a first choice.
$(datasheet_folder)/python.txt: FORCE
	@mkdir -p $(@D)
	@echo '$(CACE_PYTHON)' | cmp -s - $@ || echo '$(CACE_PYTHON)' > $@

$(datasheet_folder)/path.txt: $(datasheet_folder)/python.txt $(cace_install) $(wildcard $(dir $(CACE_PYTHON))../pyvenv.cfg) \
    $(wildcard $(dir $(CACE_PYTHON))../lib/python*/site-packages/cace/__version__.py) \
    tool/datasheet.tcl tool/cace_run.py cace/scripts/figures.py $(wildcard tests/cases/cace_probe/*.* tests/cases/cace_probe/templates/*)
	./tool/puctra probe $(CACE_PYTHON) $(probe) $(@D)

FORCE:

datasheet: $(datasheet_folder)/path.txt $(built_datasheet) $(schematics) $(foreach c,$(view_cells),$(build)/views/$(c).sym) \
    $(build)/netlist/puctra_resonator.spice $(foreach b,$(benches),$(build)/benches/$(b).spice)
	@cmp -s cace/puctra_resonator.yaml $(built_datasheet) || \
	  { echo "cace/puctra_resonator.yaml differs from the one that the sizes give; make views refreshes it"; exit 1; }
	@$(foreach b,$(benches),cmp -s benches/$(b).spice $(build)/benches/$(b).spice || \
	  { echo "benches/$(b).spice differs from xschem/$(b)_tb.sch, which CACE runs; make benches refreshes it"; exit 1; } &&) true
	./tool/puctra datasheet cace/puctra_resonator.yaml signoff/resonator.toml xschem benches $(build)/netlist/puctra_resonator.spice \
	  $(datasheet_folder) $(JOBS)

# signoff's own figures at tt on the same netlists, which the datasheet must give within 0.5%.
signoff_figures := $(datasheet_folder)/signoff

agreement: datasheet
	@rm -rf $(signoff_figures) && mkdir -p $(signoff_figures)
	$(SIGNOFF) sim signoff/resonator.toml ac --corner tt --schematic > $(signoff_figures)/ac.txt
	cp $(build)/signoff/resonator.sim.ac/spec/values.csv $(signoff_figures)/ac.csv
	$(foreach b,ringdown ota,$(SIGNOFF) sim signoff/resonator.toml $(b) --corner tt --schematic --samples 0 > $(signoff_figures)/$(b).txt && \
	  cp $(build)/signoff/resonator.sim.$(b)/spec/values.csv $(signoff_figures)/$(b).csv &&) true
	./tool/puctra agreement cace/puctra_resonator.yaml signoff/resonator.toml $(datasheet_folder) $(signoff_figures)

# CHECKS
extract: $(foreach c,$(cells),$(build)/extracted/$(c).spice)

$(build)/extracted/%.spice: $(build)/gds/%.gds $(build)/netlist/%.spice signoff/resonator.toml
	$(SIGNOFF) extract signoff/resonator.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

# The generator of puctra_loads writes the drawn metal of each net after the GDS, for the hand
# calculation of puctra loads.
$(build)/gds/puctra_loads.wiring.tcl: $(build)/gds/puctra_loads.gds
	@test -s $@ || { tail -n 5 $(build)/gds/puctra_loads.magic.out; echo "magic wrote no $@"; exit 1; }

# LOAD CAPACITORS
# puctra loads measures each node of the extracted puctra_loads and holds it within 2% of the
# kit's formula for its units plus its wiring by hand.
loads_report := $(build)/loads/report.txt

$(loads_report): $(build)/extracted/puctra_loads.spice $(build)/gds/puctra_loads.wiring.tcl $(build)/sizing/sizes.tcl \
    tool/loads.tcl tool/ngspice.tcl
	@mkdir -p $(@D)
	./tool/puctra loads $< $(build)/gds/puctra_loads.wiring.tcl $(build)/sizing/sizes.tcl $(@D) > $@ \
	  || { cat $@; rm -f $@; exit 1; }

# RESONANCE SHIFT
# puctra shift predicts by hand how far f0 at 100 nA falls from the schematic to the extracted
# layout at every corner of the lock, and compares it with signoff's ac bench on both.
# signoff sim exits 1 when a row misses at a corner other than its own, so only a higher status
# stops the runs, and the tool fails on a file without its figures. Each run keeps its logs in a
# folder of its own beside its figures.
shift_folder := $(build)/shift
shift_corners := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } \
  corner && sub(/^name *= *"/, "") { sub(/".*/, ""); print }' $(limits))
shift_figures := $(foreach v,layout schematic,$(foreach c,$(shift_corners),$(shift_folder)/$(v)_$(c).txt))
shift_run = { $(SIGNOFF) sim signoff/resonator.toml ac --corner $(2) $(if $(filter schematic,$(1)),--schematic )--samples 0 -j 1 \
  --out $(shift_folder)/$(1)_$(2) > $(shift_folder)/$(1)_$(2).txt || test $$? -eq 1; }

$(shift_figures) &: $(build)/extracted/puctra_resonator.spice $(build)/netlist/puctra_resonator.spice benches/ac.spice \
    signoff/resonator.toml $(limits)
	@mkdir -p $(shift_folder)
	$(foreach c,$(shift_corners),$(call shift_run,layout,$(c)) && $(call shift_run,schematic,$(c)) &&) true

$(shift_folder)/report.txt: $(shift_figures) $(build)/extracted/puctra_resonator.spice $(build)/sizing/sizes.tcl $(limits) \
    tool/shift.tcl tool/loads.tcl tool/datasheet.tcl tool/netlist.tcl
	./tool/puctra shift $(build)/extracted/puctra_resonator.spice $(build)/sizing/sizes.tcl $(limits) $(@D) > $@ \
	  || { cat $@; rm -f $@; exit 1; }

shift: $(shift_folder)/report.txt
	cat $<

# WIRING RESISTANCE
# puctra wires bounds the Q change that each load node's wiring to its MiM plates can cause,
# from an rc extraction of puctra_resonator. The benches run on the c extraction, so the rc one
# goes to a folder of its own through a copy of signoff's configuration with that one cell's
# parasitics changed, and the awk fails when the copy would be unchanged.
wires_folder := $(build)/wires

$(wires_folder)/puctra_resonator.spice: $(build)/gds/puctra_resonator.gds $(build)/netlist/puctra_resonator.spice \
    signoff/resonator.toml
	@mkdir -p $(@D)
	awk '/^\[/ { cell = 0 } $$0 == "name = \"puctra_resonator\"" { cell = 1 } \
	  cell && /^parasitics *=/ { $$0 = "parasitics = \"rc\""; changed = 1 } 1; END { exit !changed }' \
	  signoff/resonator.toml > $(@D)/resonator_rc.toml
	$(SIGNOFF) extract $(@D)/resonator_rc.toml puctra_resonator --to $(@D) --out $(@D)/extract
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

$(wires_folder)/report.txt: $(wires_folder)/puctra_resonator.spice $(spec) tool/wires.tcl tool/specification.tcl tool/netlist.tcl
	./tool/puctra wires $< $(spec) > $@ || { cat $@; rm -f $@; exit 1; }

wires: $(wires_folder)/report.txt
	cat $<

# LOAD NODES
# puctra node measures the load nodes and the response on the sized schematic at the
# predictions' ibias and compares them with the block's prediction.
node: $(build)/node/report.txt
	cat $<

$(build)/node/report.txt: $(build)/sizing/sizes.tcl $(build)/netlist/puctra_resonator.spice benches/ac.spice \
    tool/compare.tcl tool/pole.tcl tool/ngspice.tcl
	@mkdir -p $(@D)
	./tool/puctra node $(build)/sizing/predictions.tcl $(build)/netlist/puctra_resonator.spice benches/ac.spice \
	  $(@D) > $@ || { cat $@; rm -f $@; exit 1; }

# A specification of our own runs the chain up to puctra node in a folder of its own, on the
# tables and chart of this build. The sub-make judges what it must rebuild. The folder is given
# as a full path, so that the netlist rule meets a build folder outside the project.
node_cases := wide_damping

cases: tables chart
	$(foreach c,$(node_cases),$(MAKE) --no-print-directory build=$(abspath $(build))/cases/$(c) spec=tests/cases/spec_$(c).tcl \
	  tables_folder=$(tables_folder) chart_folder=$(chart_folder) node &&) true

# SPECIFICATION POINTS
# puctra point runs the ac and ringdown benches at tt on the sized schematic at the predictions'
# f0 and ibias, and holds f0 and Q against the block's prediction.
point: $(build)/point/report.txt
	cat $<

$(build)/point/report.txt: $(build)/sizing/sizes.tcl $(build)/netlist/puctra_resonator.spice benches/ac.spice \
    benches/ringdown.spice tool/compare.tcl tool/ringdown.tcl tool/pole.tcl tool/ngspice.tcl
	@mkdir -p $(@D)
	./tool/puctra point $(build)/sizing/predictions.tcl $(build)/netlist/puctra_resonator.spice benches/ac.spice \
	  benches/ringdown.spice $(@D) > $@ || { cat $@; rm -f $@; exit 1; }

# Each specification runs the chain up to puctra point in build/points/NAME, on the tables and
# chart of this build, as the node cases do. Six grid points span both ends of f0, Q and the
# load. make test runs two of them, and make points runs all six to the end and names those
# that miss.
tested_points := point_f150k_q25 point_f800k_q6
all_points := $(tested_points) point_f15k_q12 point_f15k_q6 point_f15k_q3 point_f800k_q3
point_run = $(MAKE) --no-print-directory build=$(build)/points/$(1) spec=tests/cases/spec_$(1).tcl \
  tables_folder=$(tables_folder) chart_folder=$(chart_folder) point

test_points: tables chart
	$(foreach c,$(tested_points),$(call point_run,$(c)) &&) true

points: tables chart
	@missed=""; for c in $(all_points); do $(call point_run,$$c) || missed="$$missed $$c"; done; \
	  if [ -n "$$missed" ]; then echo "points that miss:$$missed"; exit 1; fi

# SWEEP
# The sweep sizes every specification of its grid in JOBS workers. make sweep keeps its table
# and plot in doc/ beside the notes, and make test writes them into build/ alone, where signoff
# holds the committed table equal to the built one.
sweep_table := $(build)/sweep/sweep.md

$(sweep_table): tests/cases/sweep_grid.tcl $(tables_folder)/report.txt $(chart_folder)/chart.csv $(wildcard tool/*.tcl)
	./tool/puctra sweep $< $(tables_folder) $(chart_folder)/chart.csv $(@D) $(JOBS)

sweep: $(sweep_table)
	cp $(build)/sweep/supply.png doc/sweep.png
	cp $(sweep_table) doc/sweep.md

checks: netlist extract sizing node cases test_points $(sweep_table) agreement $(foreach b,$(benches),$(build)/benches/$(b).spice) \
    $(loads_report) $(shift_folder)/report.txt $(wires_folder)/report.txt
	cat $(loads_report)
	cat $(shift_folder)/report.txt
	cat $(wires_folder)/report.txt
	./tool/puctra lef lef/puctra_resonator.lef doc/resonator.md
	$(foreach c,$(view_cells),./tool/puctra subckt $(build)/netlist/$(c).spice xschem/$(c).sym &&) true
	@mkdir -p $(build)/pole
	./tool/puctra pole $(build)/extracted/puctra_ota.spice benches/ota.spice $(build)/pole > $(build)/pole/report.txt \
	  || { cat $(build)/pole/report.txt; exit 1; }
	cat $(build)/pole/report.txt
	@mkdir -p $(build)/compare
	./tool/puctra compare $(build)/sizing/predictions.tcl $(build)/pole/pole.tcl \
	  $(build)/extracted/puctra_ota.spice benches/ota.spice \
	  $(build)/netlist/puctra_resonator.spice benches/ac.spice benches/ringdown.spice $(build)/compare \
	  > $(build)/compare/report.txt \
	  || { cat $(build)/compare/report.txt; exit 1; }
	cat $(build)/compare/report.txt

# The verdict of signoff is the last line that this target prints.
# The tests take the path that the probe chose, so the probe runs before them.
test: all $(datasheet_folder)/path.txt
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory checks
	@echo "OPEN ITEMS"; grep -v '^#' signoff/pending | grep -v '^$$' || true
	$(SIGNOFF) run -j $(JOBS) signoff/resonator.toml

clean:
	rm -rf $(build)
