source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $layout_dir assembly.tcl]
drc off
units microns

read_cells [file dirname $env(PUCTRA_GDS)] {puctra_ota puctra_gq puctra_bias puctra_loads}

# CHANNELS
# Levels from the face that each channel's first level is nearest, {} for a free one. Each node
# pair sits next to the OTA face it enters, with a free level between its two nodes and
# another before the bias nets, since a differential signal sees the coupling between p and n
# twice. inp and inn keep to the far side of the upper channel, away from node pair B, since
# puctra_gq's pairs take only about a ninth of the OTA's Gm.

set top_levels {outp {} outn}
set upper_levels {b_p {} b_n {} {ref_a ref_gq} vcm ibias inn inp}
set lower_levels {outp {} outn {} {vcm ref_b} ref_a ref_gq pbias}
set bottom_levels {b_n {} b_p}

# HEIGHTS
# The OTAs' input faces stand ota_y either side of the centre line. The middle cells are turned
# upside down with their own origin at middle_y, so that both vss rings lie on top.

set middle_height [tcl::mathfunc::max [lindex [ring_outline puctra_bias vdd] 3] [lindex [ring_outline puctra_gq vdd] 3]]
set upper_height [channel_height $upper_levels]
set lower_height [channel_height $lower_levels]
set ota_y [expr {($upper_height + $lower_height + $middle_height + 19) / 20 * 10}]
set middle_y [expr {$ota_y - $upper_height}]

# COLUMN
# OTA1's folding axis is at x = 0. The gap between the middle cells carries ref_a and ref_gq
# from the lower channel to the upper one, right of every OTA input.

set gap {6625 9925}
set gap_x [dict create ref_a 7900 ref_gq 8900]
set bias_x [expr {[lindex $gap 0] - [lindex [ring_outline puctra_bias vss] 2]}]
set gq_x [expr {[lindex $gap 1] - [lindex [ring_outline puctra_gq vss] 0]}]

# NODE TRUNKS
# Pair A's trunks stand nearest the column and pair B's further out, 2.5 um apart.

set trunk_base [expr {[lindex [ring_outline puctra_ota vss] 2] + 1510}]
set trunk_x [dict create outp $trunk_base outn [expr {$trunk_base + 2500}] \
    b_p [expr {$trunk_base + 5000}] b_n [expr {$trunk_base + 7500}]]
set loads_x [expr {[dict get $trunk_x b_n] + 1500}]

# LEFT SIDE
# From the left edge: the vss strap, the vdd strap and the vcm vertical.

set ota_left [lindex [ring_outline puctra_ota vss] 0]
set vcm_x [expr {$ota_left - 1200}]
set vdd_strap [list [expr {$ota_left - 3900}] [expr {$ota_left - 1900}]]
set vss_strap [list [expr {$ota_left - 6500}] [expr {$ota_left - 4500}]]
set left [lindex $vss_strap 0]

# PLACEMENT

cellname create puctra_resonator
load puctra_resonator
place_cell ota1 puctra_ota 0 $ota_y 0
place_cell ota2 puctra_ota 0 [expr {-$ota_y}] v
place_cell bias puctra_bias $bias_x $middle_y v
place_cell gq puctra_gq $gq_x $middle_y v
place_cell loads puctra_loads [expr {$loads_x - [lindex [ring_outline puctra_loads vss] 1]}] 0 90

# EDGES
# The array sets the block's height unless the column's outer channels reach further.

lassign [ring_of loads vss] - loads_bottom right loads_top
set output_face [lindex [port_of ota1 outp] 4]
set top [expr {max($loads_top, $output_face + [channel_height $top_levels])}]
set bottom [expr {min($loads_bottom, -$output_face - [channel_height $bottom_levels])}]

# ROUTES

set upper [draw_channel upper [expr {$ota_y - $channel_margin}] -$track_step $upper_levels [dict create \
    b_p [list {port ota1 inp} [list vertical [dict get $trunk_x b_p]]] \
    b_n [list {port ota1 inn} [list vertical [dict get $trunk_x b_n]]] \
    ref_a [list {port ota1 ibias} [list vertical [dict get $gap_x ref_a]]] \
    ref_gq [list [list vertical [dict get $gap_x ref_gq]] {port gq ref}] \
    vcm [list [list edge $left] [list vertical $vcm_x] {port ota1 vcm}] \
    ibias [list [list edge $left] {port bias ibias}] \
    inn [list [list edge $left] {port gq inn}] \
    inp [list [list edge $left] {port gq inp}]]]

set lower [draw_channel lower [expr {$channel_margin - $ota_y}] $track_step $lower_levels [dict create \
    outp [list {port ota2 inp} {port gq outp} [list vertical [dict get $trunk_x outp]]] \
    outn [list {port ota2 inn} {port gq outn} [list vertical [dict get $trunk_x outn]]] \
    vcm [list [list vertical $vcm_x] {port ota2 vcm}] \
    ref_b [list {port bias ref_b} {port ota2 ibias}] \
    ref_a [list {port bias ref_a} [list vertical [dict get $gap_x ref_a]]] \
    ref_gq [list {port bias ref_gq} [list vertical [dict get $gap_x ref_gq]]] \
    pbias [list {port bias pbias} {port gq pbias}]]]

draw_channel top [expr {$output_face + $channel_margin}] $track_step $top_levels [dict create \
    outp [list {port ota1 outp} [list vertical [dict get $trunk_x outp]]] \
    outn [list {port ota1 outn} [list vertical [dict get $trunk_x outn]]]]
draw_channel bottom [expr {-$output_face - $channel_margin}] -$track_step $bottom_levels [dict create \
    b_n [list {port ota2 outp} [list vertical [dict get $trunk_x b_n]]] \
    b_p [list {port ota2 outn} [list vertical [dict get $trunk_x b_p]]]]

# Pair A's trunks run up to the top edge, where outp and outn are labelled, and pair B's
# down to the bottom edge, so that the two pairs have the same shape.
foreach node {outp outn} {
    vertical $node [dict get $trunk_x $node] [expr {[dict get $lower $node] - $wire_width / 2}] $top
}
foreach node {b_p b_n} {
    vertical $node [dict get $trunk_x $node] $bottom [expr {[dict get $upper $node] + $wire_width / 2}]
}
foreach net {ref_a ref_gq} {
    vertical $net [dict get $gap_x $net] [expr {[dict get $lower $net] - $wire_width / 2}] \
        [expr {[dict get $upper $net] + $wire_width / 2}]
}
vertical vcm $vcm_x [expr {[dict get $lower vcm] - $wire_width / 2}] [expr {[dict get $upper vcm] + $wire_width / 2}]

foreach node {outp outn b_p b_n} {
    join_edge_stub $node loads $node [dict get $trunk_x $node]
}

# SUPPLIES
# vss and vdd come down metal2 straps on the left and reach each ring's left side on metal1
# at the height of its label. puctra_gq takes both from puctra_bias across the gap, and the
# load array's vss ring from a metal2 strap along the bottom edge.

set strap_ends [dict create vss [list $bottom $bottom] vdd {}]
foreach instance {ota1 ota2 bias} {
    foreach net {vss vdd} {
        lassign [port_of $instance $net] layer x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2}]
        supply_branch [set ${net}_strap] $y [expr {[lindex [ring_of $instance $net] 0] + 300}]
        dict lappend strap_ends $net $y
    }
}
foreach net {vss vdd} {
    lassign [port_of bias $net] layer x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    paint_box m1 [expr {[lindex [ring_of bias $net] 2] - 300}] [expr {$y - 200}] \
        [expr {[lindex [ring_of gq $net] 0] + 300}] [expr {$y + 200}]
}
foreach net {vss vdd} {
    set ends [dict get $strap_ends $net]
    lassign [set ${net}_strap] x0 x1
    paint_box m2 $x0 [expr {[tcl::mathfunc::min {*}$ends] - 400}] $x1 [expr {[tcl::mathfunc::max {*}$ends] + 400}]
}
paint_box m2 $left $bottom [expr {$loads_x + 20000}] [expr {$bottom + 1500}]
supply_strap {m2 m3} [expr {$loads_x + 2000}] $bottom [expr {$loads_x + 20000}] [expr {$bottom + 1500}]
paint_box m3 [expr {$loads_x + 2000}] $bottom [expr {$loads_x + 20000}] [expr {$loads_bottom + 1500}]

# PORTS
# In the order of the block's interface. b_p and b_n are named on their trunks for the benches'
# probes, which reach only nets labelled in the top cell.

foreach net {vss vdd} {
    lassign [set ${net}_strap] x0 x1
    port_label $net m2 $x0 -1000 $x1 1000
}
foreach net {ibias vcm inp inn} {
    set y [dict get $upper $net]
    port_label $net m4 $left [expr {$y - 200}] [expr {$left + 400}] [expr {$y + 200}]
}
foreach node {outp outn} {
    set x [dict get $trunk_x $node]
    port_label $node m3 [expr {$x - 200}] [expr {$top - 400}] [expr {$x + 200}] $top
}
foreach node {b_p b_n} {
    set x [dict get $trunk_x $node]
    net_label $node m3 [expr {$x - 200}] $bottom [expr {$x + 200}] [expr {$bottom + 400}]
}

# The LEF takes each pin's DIRECTION and USE from these, and a place-and-route flow finds the
# supplies by their use.
foreach {net class use} {vss inout ground vdd inout power ibias input signal vcm input signal
        inp input signal inn input signal outp output signal outn output signal} {
    port $net class $class
    port $net use $use
}

# WRITING

select top cell
gds write $env(PUCTRA_GDS)
set lef [file join [file dirname [file dirname $env(PUCTRA_GDS)]] lef]
file mkdir $lef
set lef_path [file join $lef puctra_resonator.lef]
lef write $lef_path

# Magic's LEF names no generator, so one comment line goes in front.
set handle [open $lef_path]
set lef_text [read $handle]
close $handle
set handle [open $lef_path w]
puts -nonewline $handle "# written by layout/puctra_resonator.tcl, run by make\n$lef_text"
close $handle

set width [expr {$right - $left}]
set height [expr {$top - $bottom}]
puts [format "puctra_resonator: %s x %s um, %.1f um2" [microns $width] [microns $height] [expr {$width * $height / 1e6}]]
foreach {p n} {outp outn b_p b_n} {
    set length_p [dict get $wire_lengths $p]
    set length_n [dict get $wire_lengths $n]
    puts [format "%s %.2f um and %s %.2f um of wire in the top cell, ratio %.4f" $p [expr {$length_p / 1000.0}] \
        $n [expr {$length_n / 1000.0}] [expr {double($length_p) / $length_n}]]
}
quit -noprompt
