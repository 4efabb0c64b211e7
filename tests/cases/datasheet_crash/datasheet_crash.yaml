name: puctra_resonator
description: "a datasheet whose one bench is made to fail on purpose"
PDK: sky130A
cace_format: 5.2

paths:
  root: ../../..
  schematic: build/views
  netlist: build/tests/datasheet_crash/netlist
  templates: build/tests/datasheet_crash/templates
  scripts: cace/scripts
  runs: build/tests/datasheet_crash/runs

default_conditions:
  corner:
    typical: tt
  temperature:
    typical: 27
  vdd:
    typical: 1.8
  ibias:
    typical: 100
  seed:
    typical: 1
  mismatch:
    typical: 0

parameters:
  crash_tt:
    display: "a bench that stops part way at tt"
    spec:
      f0_tuned_khz:
        minimum:
          value: 98
        maximum:
          value: 102
    tool:
      ngspice:
        template: crash_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_tuned_khz]
