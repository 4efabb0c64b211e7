# written by puctra views from build/sizing/sizes.tcl and signoff/resonator.limits.toml
name: puctra_resonator
description: "gyrator resonator of two folded-cascode OTAs with 2 pF MiM on each node, tuned by ibias"
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: build/views
  netlist: build/datasheet/netlist
  templates: build/datasheet/templates
  scripts: cace/scripts
  runs: build/datasheet/runs

pins:
  vdd:
    description: "supply, 1.62 V to 1.98 V"
    type: power
    direction: inout
  vss:
    description: "ground, the only net that taps the substrate"
    type: ground
    direction: inout
  ibias:
    description: "bias current from vdd, which tunes f0"
    type: signal
    direction: input
  vcm:
    description: "common-mode reference, vdd/2"
    type: signal
    direction: input
  inp:
    description: "positive input"
    type: signal
    direction: input
  inn:
    description: "negative input"
    type: signal
    direction: input
  outp:
    description: "positive output of node pair A"
    type: signal
    direction: output
  outn:
    description: "negative output of node pair A"
    type: signal
    direction: output

default_conditions:
  corner:
    description: "locked corner of the specification, which sets the models"
    typical: tt
  temperature:
    description: "temperature in C"
    typical: 27
  vdd:
    description: "supply in V"
    typical: 1.8
  ibias:
    description: "ibias in nA, the starting point of the ac and ringdown benches"
    typical: 100
  seed:
    description: "seed of the mismatch draw"
    typical: 1
  mismatch:
    description: "1 to draw device mismatch"
    typical: 0

parameters:
  f0_at_100n_tt:
    display: "f0_at_100n at tt"
    description: "resonance frequency at ibias = 100 nA (kHz)"
    spec:
      f0_at_100n_khz:
        minimum:
          value: 90
        maximum:
          value: 110
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_at_100n_khz]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  f0_tuned_tt:
    display: "f0_tuned at tt"
    description: "resonance frequency after retuning ibias for 100 kHz (kHz)"
    spec:
      f0_tuned_khz:
        minimum:
          value: 98
        maximum:
          value: 102
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_tuned_khz]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  f0_tuned_slow_cold:
    display: "f0_tuned at slow_cold"
    description: "resonance frequency after retuning ibias for 100 kHz (kHz)"
    spec:
      f0_tuned_khz:
        minimum:
          value: 98
        maximum:
          value: 102
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_tuned_khz]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  f0_tuned_fast_hot:
    display: "f0_tuned at fast_hot"
    description: "resonance frequency after retuning ibias for 100 kHz (kHz)"
    spec:
      f0_tuned_khz:
        minimum:
          value: 98
        maximum:
          value: 102
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_tuned_khz]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  f0_tuned_slow_hot:
    display: "f0_tuned at slow_hot"
    description: "resonance frequency after retuning ibias for 100 kHz (kHz)"
    spec:
      f0_tuned_khz:
        minimum:
          value: 98
        maximum:
          value: 102
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [f0_tuned_khz]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  ibias_tuned_tt:
    display: "ibias_tuned at tt"
    description: "ibias that retunes the resonance to 100 kHz (nA)"
    spec:
      ibias_tuned_na:
        minimum:
          value: 30
        maximum:
          value: 300
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [ibias_tuned_na]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  ibias_tuned_slow_cold:
    display: "ibias_tuned at slow_cold"
    description: "ibias that retunes the resonance to 100 kHz (nA)"
    spec:
      ibias_tuned_na:
        minimum:
          value: 30
        maximum:
          value: 300
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [ibias_tuned_na]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  ibias_tuned_fast_hot:
    display: "ibias_tuned at fast_hot"
    description: "ibias that retunes the resonance to 100 kHz (nA)"
    spec:
      ibias_tuned_na:
        minimum:
          value: 30
        maximum:
          value: 300
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [ibias_tuned_na]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  ibias_tuned_slow_hot:
    display: "ibias_tuned at slow_hot"
    description: "ibias that retunes the resonance to 100 kHz (nA)"
    spec:
      ibias_tuned_na:
        minimum:
          value: 30
        maximum:
          value: 300
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [ibias_tuned_na]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  q_100k_tt:
    display: "q_100k at tt"
    description: "quality factor at 100 kHz"
    spec:
      q_100k:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_100k]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  q_100k_slow_cold:
    display: "q_100k at slow_cold"
    description: "quality factor at 100 kHz"
    spec:
      q_100k:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_100k]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  q_100k_fast_hot:
    display: "q_100k at fast_hot"
    description: "quality factor at 100 kHz"
    spec:
      q_100k:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_100k]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  q_100k_slow_hot:
    display: "q_100k at slow_hot"
    description: "quality factor at 100 kHz"
    spec:
      q_100k:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_100k]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  q_ringdown_tt:
    display: "q_ringdown at tt"
    description: "quality factor at 100 kHz from the envelope decay, which also fails a growing oscillation"
    spec:
      q_decay:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ringdown_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_decay]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  q_ringdown_slow_cold:
    display: "q_ringdown at slow_cold"
    description: "quality factor at 100 kHz from the envelope decay, which also fails a growing oscillation"
    spec:
      q_decay:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ringdown_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_decay]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  q_ringdown_fast_hot:
    display: "q_ringdown at fast_hot"
    description: "quality factor at 100 kHz from the envelope decay, which also fails a growing oscillation"
    spec:
      q_decay:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ringdown_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_decay]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  q_ringdown_slow_hot:
    display: "q_ringdown at slow_hot"
    description: "quality factor at 100 kHz from the envelope decay, which also fails a growing oscillation"
    spec:
      q_decay:
        minimum:
          value: 8
        maximum:
          value: 12.5
    tool:
      ngspice:
        template: ringdown_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_decay]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  ota_gain_tt:
    display: "ota_gain at tt"
    description: "OTA open-loop DC gain (dB)"
    spec:
      dc_gain_db:
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [dc_gain_db]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  ota_gain_slow_cold:
    display: "ota_gain at slow_cold"
    description: "OTA open-loop DC gain (dB)"
    spec:
      dc_gain_db:
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [dc_gain_db]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  ota_gain_fast_hot:
    display: "ota_gain at fast_hot"
    description: "OTA open-loop DC gain (dB)"
    spec:
      dc_gain_db:
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [dc_gain_db]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  ota_gain_slow_hot:
    display: "ota_gain at slow_hot"
    description: "OTA open-loop DC gain (dB)"
    spec:
      dc_gain_db:
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [dc_gain_db]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  supply_current_tt:
    display: "supply_current at tt"
    description: "current from the 1.8 V supply at 100 kHz, ibias included (uA)"
    spec:
      idd_ua:
        maximum:
          value: 3
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [idd_ua]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  supply_current_slow_cold:
    display: "supply_current at slow_cold"
    description: "current from the 1.8 V supply at 100 kHz, ibias included (uA)"
    spec:
      idd_ua:
        maximum:
          value: 3
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [idd_ua]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  supply_current_fast_hot:
    display: "supply_current at fast_hot"
    description: "current from the 1.8 V supply at 100 kHz, ibias included (uA)"
    spec:
      idd_ua:
        maximum:
          value: 3
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [idd_ua]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  supply_current_slow_hot:
    display: "supply_current at slow_hot"
    description: "current from the 1.8 V supply at 100 kHz, ibias included (uA)"
    spec:
      idd_ua:
        maximum:
          value: 3
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [idd_ua]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
  q_yield_tt:
    display: "q_yield at tt"
    description: "share of mismatch samples with Q from 8 to 12.5 (38 of 40)"
    spec:
      q_in_window:
        minimum:
          value: 0.95
          calculation: average
    tool:
      ngspice:
        template: ac_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [q_in_window]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
      mismatch:
        typical: 1
  second_pole_tt:
    display: "second_pole at tt"
    description: "second pole of the OTA, held at the pole target f1 = x Qi f0 of the sizing (MHz)"
    spec:
      p2_mhz:
        minimum:
          value: 19.9891
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [p2_mhz]
    conditions:
      corner:
        typical: tt
      temperature:
        typical: 27
      vdd:
        typical: 1.8
  second_pole_slow_cold:
    display: "second_pole at slow_cold"
    description: "second pole of the OTA, held at the pole target f1 = x Qi f0 of the sizing (MHz)"
    spec:
      p2_mhz:
        minimum:
          value: 19.9891
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [p2_mhz]
    conditions:
      corner:
        typical: slow_cold
      temperature:
        typical: -40
      vdd:
        typical: 1.62
  second_pole_fast_hot:
    display: "second_pole at fast_hot"
    description: "second pole of the OTA, held at the pole target f1 = x Qi f0 of the sizing (MHz)"
    spec:
      p2_mhz:
        minimum:
          value: 19.9891
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [p2_mhz]
    conditions:
      corner:
        typical: fast_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.62
  second_pole_slow_hot:
    display: "second_pole at slow_hot"
    description: "second pole of the OTA, held at the pole target f1 = x Qi f0 of the sizing (MHz)"
    spec:
      p2_mhz:
        minimum:
          value: 19.9891
    tool:
      ngspice:
        template: ota_tb.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: figures.py
        script_variables: [p2_mhz]
    conditions:
      corner:
        typical: slow_hot
      temperature:
        typical: 85
      vdd:
        typical: 1.98
