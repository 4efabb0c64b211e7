name: cace_probe
description: "diode-connected nfet_01v8 of 1 um by 1 um, which tells whether CACE runs here"
PDK: sky130A
cace_format: 5.2

paths:
  root: ../../..
  schematic: tests/cases/cace_probe
  templates: tests/cases/cace_probe/templates
  scripts: cace/scripts
  netlist: build/datasheet/probe/netlist
  runs: build/datasheet/probe/runs

pins:
  d:
    description: "drain and gate"
    type: signal
    direction: inout
  s:
    description: "source and body"
    type: ground
    direction: inout

default_conditions:
  corner:
    description: "process corner of the kit's models"
    typical: tt
  temperature:
    description: "temperature in C"
    typical: 27

# 10 uA gives 0.886 V at tt and 27 C, and between 0.84 V and 0.92 V from ff at 125 C to ss at
# -40 C, so the limits pass a working run and fail a run that left the node at 0 V.
parameters:
  vgs:
    display: "vgs at 10 uA"
    description: "gate-source voltage of the diode fed 10 uA (V)"
    spec:
      vgs_v:
        minimum:
          value: 0.7
        maximum:
          value: 1.1
    tool:
      ngspice:
        template: cace_probe_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [vgs_v]
