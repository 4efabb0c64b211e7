# CELLS
# Each cell comes from its signed-off GDS with the record of ports and rings that its
# generator wrote beside it. Magic keeps a cell read as readonly as it was read and copies it
# into the GDS it writes, so the top cell places the very cells that signoff passed.

set cell_ports [dict create]
array set placements {}

proc read_cells {folder names} {
    global cell_ports
    gds readonly true
    gds noduplicates true
    foreach name $names {
        set path [file join $folder $name.gds]
        set record [file join $folder $name.ports.tcl]
        foreach file [list $path $record] {
            if {![file exists $file]} { error "$file is missing, and make gds writes it" }
        }
        gds read $path
        if {[cellname list exists $name] eq 0} { error "$path holds no cell $name" }
        source $record
        if {![dict exists $cell_ports $name]} { error "$record records no ports of $name" }
    }
}

# PLACEMENT
# orientation: 0, v (mirrored about the x axis) or 90 (a quarter turn clockwise)

proc transform {orientation x y} {
    switch -- $orientation {
        0 { list $x $y }
        v { list $x [expr {-$y}] }
        90 { list $y [expr {-$x}] }
        default { error "orientation $orientation is not one that the top cell uses" }
    }
}

proc place_cell {instance cell x y orientation} {
    global placements
    getcell $cell child 0 0 parent [microns $x] [microns $y] $orientation
    identify $instance
    set placements($instance) [list $cell $x $y $orientation]
}

proc placed_rectangle {instance rectangle} {
    global placements
    lassign $placements($instance) cell shift_x shift_y orientation
    lassign $rectangle x0 y0 x1 y1
    lassign [transform $orientation $x0 $y0] ax ay
    lassign [transform $orientation $x1 $y1] bx by
    list [expr {min($ax, $bx) + $shift_x}] [expr {min($ay, $by) + $shift_y}] \
        [expr {max($ax, $bx) + $shift_x}] [expr {max($ay, $by) + $shift_y}]
}

# {layer x0 y0 x1 y1} in the top cell
proc port_of {instance port} {
    global placements cell_ports
    set cell [lindex $placements($instance) 0]
    if {![dict exists $cell_ports $cell ports $port]} { error "$cell has no port $port" }
    set label [dict get $cell_ports $cell ports $port]
    concat [lindex $label 0] [placed_rectangle $instance [lrange $label 1 end]]
}

proc ring_of {instance net} {
    global placements cell_ports
    set cell [lindex $placements($instance) 0]
    if {![dict exists $cell_ports $cell rings $net]} { error "$cell has no ring on $net" }
    placed_rectangle $instance [dict get $cell_ports $cell rings $net]
}

# A ring's outline in the cell's own space, for placement.
proc ring_outline {cell net} {
    global cell_ports
    dict get $cell_ports $cell rings $net
}

proc port_centre_x {instance port} {
    lassign [port_of $instance $port] layer x0 y0 x1 y1
    expr {($x0 + $x1) / 2}
}

# WIRES
# Tracks run on metal4 and every vertical on metal3, 0.4 um wide. A stub keeps the width of
# the port's metal3 spine. A via3 area is 0.32 um, since the GDS writer cuts a via only where
# a 0.2 um square fits 60 nm inside the area, and writes nothing for a smaller one.

set wire_width 400
set via3_size 320
set wire_lengths [dict create]

proc add_length {net length} {
    global wire_lengths
    dict incr wire_lengths $net $length
}

proc via3_at {x y} {
    global via3_size
    set half [expr {$via3_size / 2}]
    paint_box via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {net x y0 y1} {
    global wire_width
    set half [expr {$wire_width / 2}]
    paint_box m3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    add_length $net [expr {$y1 - $y0}]
}

# CHANNELS
# A channel holds its levels, the first nearest its face at first_y, one step apart. A pin is
# {port INSTANCE PORT}, {vertical X} or {edge X}; a port is reached by a metal3 stub from its
# face, a vertical by a via where it crosses its track, and an edge by the track's end.
# Returns each net's track height, for the verticals.

set track_step 900
set channel_margin 700

proc channel_height {levels} {
    global track_step channel_margin
    expr {2 * $channel_margin + ([llength $levels] - 1) * $track_step}
}

proc pin_x {pin} {
    lassign $pin kind first second
    if {$kind eq "port"} { return [port_centre_x $first $second] }
    if {$kind in {vertical edge}} { return $first }
    error "pin '$pin' is not a port, a vertical or an edge"
}

proc draw_channel {name first_y step levels pins} {
    global wire_width
    set half [expr {$wire_width / 2}]
    set heights [dict create]
    set index 0
    foreach level $levels {
        set y [expr {$first_y + $index * $step}]

        # spans of one level
        set spans {}
        foreach net $level {
            if {![dict exists $pins $net]} { error "channel $name has no pins of $net" }
            set xs [lmap pin [dict get $pins $net] {pin_x $pin}]
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}]]
        }
        foreach a $spans {
            foreach b $spans {
                if {[lindex $a 0] ne [lindex $b 0] && [lindex $a 1] < [lindex $b 2] + 300 && [lindex $b 1] < [lindex $a 2] + 300} {
                    error "[lindex $a 0] and [lindex $b 0] share a level of channel $name and overlap"
                }
            }
        }

        # track, stubs and vias
        foreach span $spans {
            lassign $span net x0 x1
            paint_box m4 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            add_length $net [expr {$x1 - $x0}]
            foreach pin [dict get $pins $net] {
                set x [pin_x $pin]
                if {[lindex $pin 0] eq "port"} {
                    lassign [port_of [lindex $pin 1] [lindex $pin 2]] layer px0 py0 px1 py1
                    if {$layer ne "m3"} { error "port [lrange $pin 1 2] is on $layer, not on a metal3 spine" }
                    if {$y > $py1} {
                        paint_box m3 $px0 $py1 $px1 [expr {$y + $half}]
                        add_length $net [expr {$y + $half - $py1}]
                    } else {
                        paint_box m3 $px0 [expr {$y - $half}] $px1 $py0
                        add_length $net [expr {$py0 - $y + $half}]
                    }
                }
                if {[lindex $pin 0] ne "edge"} {
                    via3_at $x $y
                }
            }
            dict set heights $net $y
        }
        incr index
    }
    return $heights
}

# A metal5 bar from a port on the metal5 edge stub of a turned cell to a vertical, with a
# metal4 pad and via4 and via3 at the vertical. The pad is 1.6 um, the least metal5 width.
proc join_edge_stub {net instance port x} {
    global wire_width
    lassign [port_of $instance $port] layer x0 y0 x1 y1
    if {$layer ne "m5"} { error "port $instance $port is on $layer, not on a metal5 stub" }
    set half [expr {($y1 - $y0) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    paint_box m5 [expr {$x - $half}] $y0 $x1 $y1
    add_length $net [expr {$x1 - $x + $half}]
    paint_box m4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    paint_box via4 [expr {$x - 590}] [expr {$y - 590}] [expr {$x + 590}] [expr {$y + 590}]
    via3_at $x $y
    return $y
}

# SUPPLIES
# A branch is a metal1 bar from a strap to the side of a ring, with a pad of metal1 and
# metal2 over the strap where the bar belongs to it.

proc supply_branch {strap y x_end} {
    lassign $strap x0 x1
    supply_strap {m1 m2} $x0 [expr {$y - 400}] $x1 [expr {$y + 400}]
    paint_box m1 $x1 [expr {$y - 200}] $x_end [expr {$y + 200}]
}

proc net_label {name layer x0 y0 x1 y1} {
    box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
    label $name c $layer
}
