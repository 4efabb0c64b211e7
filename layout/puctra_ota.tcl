set layout_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $layout_dir]
source $project_dir/build/sizing/sizes.tcl
source $layout_dir/draw.tcl
source $layout_dir/rows.tcl
source $layout_dir/routing.tcl

set device_sizes $puctra_ota_sizes
drc off
units microns

# UNIT PATTERNS

proc count {key} {
    global device_sizes
    dict get $device_sizes $key m
}

proc copies {unit} {
    lrepeat [count [lindex $unit 0]] $unit
}

proc copies_of {devices} {
    concat {*}[lmap device $devices {copies $device}]
}

# common centroid, A B B A
proc interleave {first second} {
    set counts [list [count [lindex $first 0]] [count [lindex $second 0]]]
    set units [list $first $second]
    set order {}
    for {set step 0} {[lindex $counts 0] + [lindex $counts 1] > 0} {incr step} {
        set pick [lindex {0 1 1 0} [expr {$step % 4}]]
        if {[lindex $counts $pick] == 0} {
            set pick [expr {1 - $pick}]
        }
        lappend order [lindex $units $pick]
        lset counts $pick [expr {[lindex $counts $pick] - 1}]
    }
    return $order
}

# flanks over both ends
proc mirrored {centre flanks} {
    set left {}
    set right {}
    foreach unit $flanks {
        set total [count [lindex $unit 0]]
        set outer [expr {$total / 2}]
        set left [concat [lrepeat $outer $unit] $left]
        set right [concat $right [lrepeat [expr {$total - $outer}] $unit]]
    }
    concat $left $centre $right
}

# Turn every other finger unit, so that the drains of a common centroid row are mirrored
# about its middle and both folding nodes see the same track length.
proc fingers_of {devices} {
    set units {}
    foreach device $devices {
        lassign $device key gate drain source
        lappend units [expr {[llength $units] % 2 ? [list $key $gate $drain $source] : [list $key $gate $source $drain]}]
    }
    return $units
}

# NMOS ROWS
# band unit {key top bottom}
# finger device {key gate drain source}

build_row n_bias [list \
    [list run mirrors ibias top [mirrored \
        [interleave {reference ibias vss} {tail tail vss}] \
        {{vcasp_feed vcasp vss} {vbp_feed vbp vss} {cmfb_tail cm_tail_a vss} {cmfb_tail cm_tail_b vss}}]] \
    [list stack level level_n vcasn top vss replica_n stack_n]]

build_row n_sink [list \
    [list run control vcmfb top [mirrored \
        [interleave {cm_control sink_a vss} {cm_control sink_b vss}] {{cmfb_diode vcmfb vss}}]] \
    [list run sinks ibias top [interleave {sink sink_a vss} {sink sink_b vss}]]]

build_row n_input [list \
    [list fingers cmfb_pair [fingers_of [copies_of {
        {cmfb_input outp cm_sense cm_tail_a} {cmfb_input vcm cm_ref cm_tail_a}
        {cmfb_input vcm cm_ref cm_tail_b} {cmfb_input outn cm_sense cm_tail_b}}]]] \
    [list fingers input [concat {{input tie vss vss}} \
        [fingers_of [interleave {input inp fold_a tail} {input inn fold_b tail}]] \
        {{input tie vss vss}}]] \
    [list run cascodes vcasn top [concat \
        [interleave {cascode_n outn sink_a} {cascode_n outp sink_b}] [copies {replica_n vcasn replica_n}]]]]

# PMOS ROW
# The cascodes stand between the two halves of the folding sources, so that each folding
# node is one short track below them, right above the input pair.

build_row p_fold [list \
    [list run load_ref cm_ref bottom [copies {cmfb_load vdd cm_ref}]] \
    [list run load_sense cm_sense bottom [copies_of {{cmfb_load vdd cm_sense} {cmfb_mirror vdd vcmfb}}]] \
    [list run folds_a vbp bottom [copies_of {{fold_diode vdd vbp} {fold vdd fold_a}}]] \
    [list run cascodes vcasp bottom [copies_of {{cascode_p outn fold_a} {cascode_p outp fold_b}}]] \
    [list run folds_b vbp bottom [copies_of {{fold vdd fold_b} {vcasn_feed vdd vcasn}}]] \
    [list run replica vcasp bottom [copies {replica_p replica_p vcasp}]] \
    [list ladder level level_p vcasp vdd replica_p stack_p]] bottom

# PLACEMENT

proc place_row {name x} {
    global rows
    dict set rows($name) x $x
}

# folding axis at x = 0
foreach {name item} {n_input input p_fold cascodes} {
    place_row $name [expr {-[anchor_x $name $item]}]
}

# bias rows under the PMOS row
set pmos_middle [expr {[dict get $rows(p_fold) x] + ([dict get $rows(p_fold) left] + [dict get $rows(p_fold) right]) / 2}]
foreach name {n_bias n_sink} {
    place_row $name [expr {$pmos_middle - ([dict get $rows($name) left] + [dict get $rows($name) right]) / 2}]
}

# FLOORPLAN

set supplies {vdd vss}
set regions {
    nmos {net vss tap psd contact psc}
    pmos {net vdd tap nsd contact nsc well nwell}
}

# ring label or metal3 edge
set ports {
    vdd ring vss ring ibias bottom vcm bottom inp bottom inn bottom outp top outn top
}

# bottom to top, a channel per row side
set stack {
    {ring nmos} {channel below_bias} {row n_bias} {channel above_bias}
    {strip nmos} {channel below_sink} {row n_sink} {channel above_sink}
    {channel below_input} {row n_input} {channel above_input} {ring nmos}
    {ring pmos} {channel below_fold} {row p_fold} {channel above_fold} {ring pmos}
}

# WRITING
# The folding nodes route first and nearest their rows, because their capacitance sets the
# second pole.

cellname create puctra_ota
load puctra_ota
route_and_draw {fold_a fold_b}
select top cell
puts "puctra_ota: [box width] x [box height] um"
gds write [file join $project_dir build gds puctra_ota.gds]
quit -noprompt
