# SPECIFICATION
# A specification needs only f0, q, delta and load. The kit, the supply and the folding node's
# wiring default to the proof case's, and ibias and the bias unit, given together or not at
# all, are chosen by the sizing when absent.
namespace eval puctra {
    variable spec_needed {f0 q delta load}
    variable spec_defaults [dict create kit sky130A nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 \
        vdd 1.8 fold_wiring 5.41e-15 fold_coupling 1.22e-15]
    variable spec_numbers {f0 q delta load vdd ibias bias_unit fold_wiring fold_coupling}
    variable spec_names {kit nfet pfet}
}

proc puctra::read_spec {path} {
    return [check_spec [read_setting $path specification resonator]]
}

proc puctra::check_spec {spec} {
    variable spec_needed
    variable spec_defaults
    variable spec_numbers
    variable spec_names
    if {[catch {dict size $spec}]} { error "the specification is not a dict" }
    foreach key $spec_needed {
        if {![dict exists $spec $key]} { error "the specification has no $key" }
    }
    set spec [dict merge $spec_defaults $spec]
    set bias [lmap key {ibias bias_unit} { dict exists $spec $key }]
    if {$bias eq {1 0} || $bias eq {0 1}} { error "the specification gives one of ibias and bias_unit, and needs both or neither" }
    foreach key $spec_numbers {
        if {![dict exists $spec $key]} { continue }
        if {![positive [dict get $spec $key]]} {
            error "the specification's $key must be a positive number, not '[dict get $spec $key]'"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) [dict get $spec kit]]
    set devices [file join $kit libs.tech combined continuous models_fet.spice]
    if {![file readable $devices]} { error "the specification's kit [dict get $spec kit] is not in $::env(PDK_ROOT)" }
    set text [read_text $devices "the kit's device models"]
    foreach key {nfet pfet} {
        set device [dict get $spec $key]
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $device]\\s" $text]} {
            error "the specification's $key $device is not a device of [dict get $spec kit]"
        }
    }
    if {[dict exists $spec ibias] && ![whole_number [expr {[dict get $spec ibias] / [dict get $spec bias_unit]}]]} {
        error "the specification's ibias is not a whole number of bias units"
    }
    return $spec
}

# A quotient of currents is whole when it lies within a millionth of an integer, since 120 nA
# over 40 nA comes out as 2.9999999999999996 in floating point.
proc puctra::whole_number {quotient} {
    return [expr {abs($quotient - round($quotient)) <= 1e-6}]
}
