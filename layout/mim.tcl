# GRID PLAN
# The plan is plain Tcl with no Magic call, so that tclsh tests can run it. It holds the whole
# grid, bottom row first, with the ring of dummies as the word dummy. The active array is
# active_rows by active_columns inside that ring.

proc mim_grid_plan {nodes count} {
    if {[catch {llength $nodes} size] || $size == 0} { error "nodes '$nodes' are not a list of nets" }
    foreach node $nodes {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $node]} { error "node '$node' is not a net name" }
        if {$node eq "dummy"} { error "node 'dummy' takes the name of the plan's dummy units" }
    }
    if {[llength [lsort -unique $nodes]] != $size} { error "nodes '$nodes' name a node twice" }
    if {![regexp {^[0-9]+$} $count] || [scan $count %d] == 0} { error "count '$count' is not a count of units" }
    set count [scan $count %d]
    if {$count % 2} { error "count $count is odd, and a node closed under point reflection needs its units in pairs" }

    # shape
    # The columns are a whole number of node cycles, the least that makes the array at least
    # as wide as it is high.
    set cycles 1
    while {$count % $cycles || $size * $cycles * $cycles < $count} {
        incr cycles
    }
    set columns [expr {$size * $cycles}]
    set rows [expr {$count / $cycles}]

    # lower half and its reflection
    # Each row of the lower half shifts the cycle by half the nodes, so that a column holds
    # other nodes from row to row. Every place of the upper half takes the node of its point
    # reflection. With an even count of nodes, the nth node from either end of the list is
    # then the other's mirror image about the vertical centre line.
    set shift [expr {$size / 2}]
    set total [expr {$rows * $columns}]
    set active [lrepeat $rows [lrepeat $columns {}]]
    for {set index 0} {$index < $total / 2} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set node [lindex $nodes [expr {($column + $row * $shift) % $size}]]
        lset active $row $column $node
        lset active [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $node
    }

    # dummy ring
    set ring [lrepeat [expr {$columns + 2}] dummy]
    set places [list $ring]
    foreach row $active {
        lappend places [concat dummy $row dummy]
    }
    lappend places $ring
    return [dict create nodes $nodes count $count active_rows $rows active_columns $columns \
        rows [expr {$rows + 2}] columns [expr {$columns + 2}] places $places]
}

# Each place of a node as {row column}, counted over the whole grid.
proc mim_places {plan node} {
    set found {}
    set row 0
    foreach names [dict get $plan places] {
        foreach column [lsearch -all -exact $names $node] {
            lappend found [list $row $column]
        }
        incr row
    }
    return $found
}

# A node's centroid in places from the grid's centre, as {column row}.
proc mim_centroid {plan node} {
    set places [mim_places $plan $node]
    if {![llength $places]} { error "the plan has no unit of $node" }
    set middle_row [expr {([dict get $plan rows] - 1) / 2.0}]
    set middle_column [expr {([dict get $plan columns] - 1) / 2.0}]
    set x 0.0
    set y 0.0
    foreach place $places {
        lassign $place row column
        set x [expr {$x + $column - $middle_column}]
        set y [expr {$y + $row - $middle_row}]
    }
    list [expr {$x / [llength $places]}] [expr {$y / [llength $places]}]
}

# UNIT CELL
# The kit's generator draws one unit: the MiM on metal3, the top plate of metal4 over its
# contact, and a column of via3 right of the plate that brings the bottom plate up to metal4.
# Each shape is measured in the generated cell, relative to the centre of its outline.

proc mim_unit {unit} {
    set saved_units [units]
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__[dict get $unit model] \
        w [dict get $unit w] l [dict get $unit l] nx 1 ny 1]
    units microns
    load $cell
    select top cell
    set outline [lmap value [box values] {nanometres $value}]
    lassign $outline x0 y0 x1 y1
    set capacitor [mim_measure mimcap $outline]
    set shapes [dict create outline $outline capacitor $capacitor plate [mim_measure metal4 $capacitor] \
        bottom_contact [mim_measure metal4 [list [lindex $capacitor 2] $y0 $x1 $y1]]]
    units {*}$saved_units

    set centre_x [expr {($x0 + $x1) / 2}]
    set centre_y [expr {($y0 + $y1) / 2}]
    set relative [dict create cell $cell]
    dict for {name rectangle} $shapes {
        lassign $rectangle x0 y0 x1 y1
        dict set relative $name [list [expr {$x0 - $centre_x}] [expr {$y0 - $centre_y}] \
            [expr {$x1 - $centre_x}] [expr {$y1 - $centre_y}]]
    }
    return $relative
}

# The bounding box in nm of one layer's paint inside an area of the loaded cell.
proc mim_measure {layer area} {
    box values {*}[lmap value $area {microns $value}]
    select area $layer
    set found [lmap value [select bbox] {nanometres $value}]
    select clear
    return $found
}

# ARRAY
# Units stand 1.2 um apart both ways, the bottom-plate spacing of capm.2b, so that the array
# stays legal without the metal3 sheet that joins the bottom plates. The pitch is kept on a
# 10 nm step so that a place centre, half a pitch from the grid's middle, is on the 5 nm grid.
# The grid's centre is the cell's origin.
#
# The units right of the centre line are mirrored, so that the array is its own mirror image
# and the bottom contacts face the centre line on both sides.

set mim_unit_gap 1200

proc mim_pitch {unit_shape} {
    global mim_unit_gap
    lassign [dict get $unit_shape outline] x0 y0 x1 y1
    set step {{length} { expr {($length + 9) / 10 * 10} }}
    list [apply $step [expr {$x1 - $x0 + $mim_unit_gap}]] [apply $step [expr {$y1 - $y0 + $mim_unit_gap}]]
}

proc mim_place_centre {plan pitch row column} {
    lassign $pitch pitch_x pitch_y
    list [expr {(2 * $column - [dict get $plan columns] + 1) * $pitch_x / 2}] \
        [expr {(2 * $row - [dict get $plan rows] + 1) * $pitch_y / 2}]
}

proc mim_mirrored {plan column} {
    expr {2 * $column >= [dict get $plan columns]}
}

# A rectangle of the unit, in the cell, for the unit at a place.
proc mim_unit_rectangle {plan unit_shape name row column} {
    lassign [mim_place_centre $plan [mim_pitch $unit_shape] $row $column] x y
    lassign [dict get $unit_shape $name] x0 y0 x1 y1
    if {[mim_mirrored $plan $column]} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]
}

# The drawn metal of every net, as {net {layer {rectangles}}} in nm, for the hand calculation.
proc mim_record {wiring net layer rectangle} {
    set rectangles [expr {[dict exists $wiring $net $layer] ? [dict get $wiring $net $layer] : {}}]
    dict set wiring $net $layer [linsert $rectangles end $rectangle]
    return $wiring
}

# Place every unit of the plan and tie each dummy's top plate to its own bottom contact. The
# top plates and bottom contacts enter the wiring record.
proc mim_array {plan unit_shape wiring tie_net} {
    set pitch [mim_pitch $unit_shape]
    set row 0
    foreach names [dict get $plan places] {
        set column 0
        foreach node $names {
            lassign [mim_place_centre $plan $pitch $row $column] x y
            set orientation [expr {[mim_mirrored $plan $column] ? "h" : "0"}]
            getcell [dict get $unit_shape cell] child 0 0 parent [microns $x] [microns $y] $orientation

            set plate [mim_unit_rectangle $plan $unit_shape plate $row $column]
            set contact [mim_unit_rectangle $plan $unit_shape bottom_contact $row $column]
            set wiring [mim_record $wiring [expr {$node eq "dummy" ? $tie_net : $node}] m4 $plate]
            set wiring [mim_record $wiring $tie_net m4 $contact]
            if {$node eq "dummy"} {
                set tie [list [expr {min([lindex $plate 2], [lindex $contact 2])}] [lindex $plate 1] \
                    [expr {max([lindex $plate 0], [lindex $contact 0])}] [lindex $plate 3]]
                paint_box m4 {*}$tie
                set wiring [mim_record $wiring $tie_net m4 $tie]
            }
            incr column
        }
        incr row
    }
    return $wiring
}

# NODE ROUTING
# Each unit's top plate leaves downwards on a metal5 track over its column to the node's
# metal4 bus below the grid. Over a unit of active row r the tracks of rows r and above run
# side by side, so the track of row r takes slot r of the column, and every node has one track
# in each slot when each row holds each node once. Via4 lands on a metal4 tab below the plate,
# since Magic cannot stack it on the MiM contact under the plate.
#
# Every bus spans all tracks and every track runs down to the farthest bus, so that each node
# has the same metal and the same crossings whatever its bus's place in the stack.
#
# A via4 area is 1.18 um long, the least Magic takes, 0.12 um inside the metal5 and 20 nm clear
# of the plate's MiM contact.

set mim_track_width 1600
set mim_track_pitch 3200
set mim_bus_width 1600
set mim_bus_pitch 3200
set mim_via_length 1180
set mim_via_enclosure 120

proc mim_track_x {plan unit_shape column slot} {
    global mim_track_pitch
    lassign [mim_unit_rectangle $plan $unit_shape plate 0 $column] x0 y0 x1 y1
    set offset [expr {(2 * $slot - [dict get $plan active_rows] + 1) * $mim_track_pitch / 2}]
    expr {($x0 + $x1) / 2 + ([mim_mirrored $plan $column] ? -$offset : $offset)}
}

# Returns the wiring record and each node's bus. The first bus has its upper edge at top.
proc mim_routes {plan unit_shape wiring top} {
    global mim_track_width mim_track_pitch mim_bus_width mim_bus_pitch mim_via_length mim_via_enclosure
    set slots [dict get $plan active_rows]
    lassign [dict get $unit_shape plate] plate_x0 plate_y0 plate_x1 plate_y1
    if {$slots * $mim_track_pitch - ($mim_track_pitch - $mim_track_width) > $plate_x1 - $plate_x0} {
        error "$slots tracks do not fit over a top plate [microns [expr {$plate_x1 - $plate_x0}]] um wide"
    }
    set half [expr {$mim_track_width / 2}]
    set via_half [expr {$half - $mim_via_enclosure}]
    set nodes [dict get $plan nodes]
    set floor [expr {$top - [llength $nodes] * $mim_bus_pitch + ($mim_bus_pitch - $mim_bus_width)}]

    # tracks
    set tracks {}
    foreach node $nodes {
        foreach place [mim_places $plan $node] {
            lassign $place row column
            lassign [mim_unit_rectangle $plan $unit_shape plate $row $column] x0 y0 x1 y1
            lappend tracks [list $node [mim_track_x $plan $unit_shape $column [expr {$row - 1}]] $y0]
        }
    }
    set xs [lmap track $tracks { lindex $track 1 }]
    set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $half}]

    set buses {}
    set index 0
    foreach node $nodes {
        set bus_y [expr {$top - $index * $mim_bus_pitch - $mim_bus_width / 2}]
        foreach track $tracks {
            lassign $track owner x plate_bottom
            if {$owner ne $node} { continue }

            # tab and via below the plate
            set via_top [expr {$plate_bottom - 20}]
            set via_bottom [expr {$via_top - $mim_via_length}]
            set tab [list [expr {$x - $half}] $via_bottom [expr {$x + $half}] $plate_bottom]
            paint_box m4 {*}$tab
            paint_box via4 [expr {$x - $via_half}] $via_bottom [expr {$x + $via_half}] $via_top
            set wiring [mim_record $wiring $node m4 $tab]

            # track and via to the bus
            set wire [list [expr {$x - $half}] $floor [expr {$x + $half}] [expr {$via_top + $mim_via_enclosure}]]
            paint_box m5 {*}$wire
            paint_box via4 [expr {$x - $via_half}] [expr {$bus_y - $mim_via_length / 2}] \
                [expr {$x + $via_half}] [expr {$bus_y + $mim_via_length / 2}]
            set wiring [mim_record $wiring $node m5 $wire]
        }

        set bus [list $left [expr {$bus_y - $mim_bus_width / 2}] $right [expr {$bus_y + $mim_bus_width / 2}]]
        paint_box m4 {*}$bus
        set wiring [mim_record $wiring $node m4 $bus]
        dict set buses $node $bus
        incr index
    }
    list $wiring $buses
}

# EDGE STUBS
# Each node leaves the cell on a metal5 stub that runs from the upper edge of the bus stack
# down to the cell's edge, beyond the ends of the buses. Every stub crosses every bus and every
# bus is lengthened to the outermost stub on both sides, so that each node keeps the same metal
# and the same crossings as the others.
# stubs {node x}; returns the wiring record, the buses and each node's stub.

proc mim_edge_stubs {wiring buses stubs edge} {
    global mim_track_width mim_via_length mim_via_enclosure
    set half [expr {$mim_track_width / 2}]
    set via_half [expr {$half - $mim_via_enclosure}]
    set reach [expr {[tcl::mathfunc::max {*}[lmap stub $stubs {expr {abs([lindex $stub 1])}}]] + $half}]
    set top [tcl::mathfunc::max {*}[lmap {node bus} $buses {lindex $bus 3}]]

    # lengthened buses
    set wider {}
    dict for {node bus} $buses {
        lassign $bus x0 y0 x1 y1
        if {$x0 < -$reach || $x1 > $reach} { error "the bus of $node already reaches past the stubs" }
        foreach piece [list [list [expr {-$reach}] $y0 $x0 $y1] [list $x1 $y0 $reach $y1]] {
            paint_box m4 {*}$piece
            set wiring [mim_record $wiring $node m4 $piece]
        }
        dict set wider $node [list [expr {-$reach}] $y0 $reach $y1]
    }

    # stubs and their vias
    set ends {}
    foreach stub $stubs {
        lassign $stub node x
        if {![dict exists $buses $node]} { error "node $node has no bus for its stub" }
        set wire [list [expr {$x - $half}] $edge [expr {$x + $half}] $top]
        paint_box m5 {*}$wire
        set wiring [mim_record $wiring $node m5 $wire]
        lassign [dict get $buses $node] x0 y0 x1 y1
        set bus_y [expr {($y0 + $y1) / 2}]
        paint_box via4 [expr {$x - $via_half}] [expr {$bus_y - $mim_via_length / 2}] \
            [expr {$x + $via_half}] [expr {$bus_y + $mim_via_length / 2}]
        dict set ends $node $wire
    }
    list $wiring $wider $ends
}
