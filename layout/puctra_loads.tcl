source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join $layout_dir mim.tcl]
start_cell puctra_load_sizes

# PLAN
# Pair A is outp with outn, pair B is b_p with b_n. Each node is closed under point reflection
# about the grid's centre, so the two nodes of a pair share that centroid. The list puts the
# nodes of a pair at equal distances from its two ends, which makes each node the mirror image
# of the other in the plan. A ring of dummies with both plates on vss surrounds the units.

set nodes {outp b_p b_n outn}
set plan [mim_grid_plan $nodes [dict get $puctra_load_sizes count]]
set unit_shape [mim_unit [dict get $puctra_load_sizes unit]]
lassign [mim_pitch $unit_shape] pitch_x pitch_y

# FLOORPLAN
# From the top: the grid, a vss strap, the node buses in the order of the list, and the ring's
# lower side. The strap above the buses is the image of the ring below them, so that pair A's
# buses at either end of the stack see the same vss.

set strap_width 2000
set clearance 1000
set grid_x [expr {[dict get $plan columns] * $pitch_x / 2}]
set grid_y [expr {[dict get $plan rows] * $pitch_y / 2}]
set inner_x [expr {$grid_x + $clearance}]
set inner_top [expr {$grid_y + $clearance}]
set shield_top [expr {-$grid_y - $clearance}]
set bus_top [expr {$shield_top - $strap_width - $clearance}]
set inner_bottom [expr {$bus_top - [llength $nodes] * $mim_bus_pitch + ($mim_bus_pitch - $mim_bus_width) - $clearance}]
set outer_x [expr {$inner_x + $strap_width}]
set outer_top [expr {$inner_top + $strap_width}]
set outer_bottom [expr {$inner_bottom - $strap_width}]

# ARRAY AND NODE ROUTES
# Bottom plates are on vss and top plates on the nodes.

cellname create puctra_loads
load puctra_loads
set wiring [mim_array $plan $unit_shape {} vss]
lassign [mim_routes $plan $unit_shape $wiring $bus_top] wiring buses

# EDGE STUBS
# Pair A leaves left of the buses and pair B right of them, each pair's stubs the mirror image
# of the other's, so that a quarter turn in the top cell brings each pair out at one end of the
# bus stack. The first stub stands one track width clear of the outermost track, the least
# metal5 spacing.

set stub_pitch 3200
set first_stub [expr {[lindex [dict get $buses outp] 2] + 3 * $mim_track_width / 2}]
lassign [mim_edge_stubs $wiring $buses [list \
    [list outp [expr {-$first_stub - $stub_pitch}]] [list outn [expr {-$first_stub}]] \
    [list b_p $first_stub] [list b_n [expr {$first_stub + $stub_pitch}]]] $outer_bottom] wiring buses stubs

# VSS
# A metal3 sheet joins every bottom plate under the whole cell, and straps of metal3 and
# metal4 ring it and cross it above the buses.

set sheet [list [expr {-$outer_x}] $outer_bottom $outer_x $outer_top]
paint_box m3 {*}$sheet
set wiring [mim_record $wiring vss m3 $sheet]

foreach strap [list \
    [list [expr {-$outer_x}] $outer_bottom $outer_x $inner_bottom] \
    [list [expr {-$outer_x}] $inner_top $outer_x $outer_top] \
    [list [expr {-$outer_x}] $inner_bottom [expr {-$inner_x}] $inner_top] \
    [list $inner_x $inner_bottom $outer_x $inner_top] \
    [list [expr {-$inner_x}] [expr {$shield_top - $strap_width}] $inner_x $shield_top]] {
    supply_strap {m3 m4} {*}$strap
    set wiring [mim_record $wiring vss m4 $strap]
}

# PORTS
# In the order of the cell's interface: vss on the ring's left side, each node at the lower end
# of its stub.

port_label vss m4 [expr {-$outer_x}] [expr {-$strap_width}] [expr {-$inner_x}] $strap_width
record_ring vss [expr {-$outer_x}] $outer_bottom $outer_x $outer_top
foreach node {outp outn b_p b_n} {
    lassign [dict get $stubs $node] x0 y0 x1 y1
    port_label $node m5 $x0 $y0 $x1 [expr {$y0 + ($x1 - $x0)}]
}

# WRITING
# The drawn metal of every net goes beside the GDS for puctra loads, which works out each
# node's wiring capacitance by hand.

gds write $env(PUCTRA_GDS)
write_ports puctra_loads $env(PUCTRA_GDS)
set record [open [file rootname $env(PUCTRA_GDS)].wiring.tcl w]
puts $record "# written by layout/puctra_loads.tcl: the drawn metal of each net, rectangles in nm"
puts $record [list set puctra_loads_wiring $wiring]
close $record

set width [expr {2 * $outer_x}]
set height [expr {$outer_top - $outer_bottom}]
puts [format "puctra_loads: %s x %s um, %.1f um2" [microns $width] [microns $height] [expr {$width * $height / 1e6}]]
puts [format "unit pitch %s x %s um, grid %d x %d units of %s x %s um" [microns $pitch_x] [microns $pitch_y] \
    [dict get $plan columns] [dict get $plan rows] \
    [microns [expr {[dict get $plan columns] * $pitch_x}]] [microns [expr {[dict get $plan rows] * $pitch_y}]]]
foreach node $nodes {
    lassign [mim_centroid $plan $node] column row
    puts [format "%s centroid %.3f %.3f um from the grid's centre" $node \
        [expr {$column * $pitch_x / 1000.0}] [expr {$row * $pitch_y / 1000.0}]]
}
quit -noprompt
