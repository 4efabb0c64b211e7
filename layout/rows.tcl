array set unit_cells {}
array set unit_gates {}
array set rows {}

# unit and item spacing
set unit_gap 280
set item_gap 670
set column_reach 460

# UNIT CELLS

proc unit_size {key} {
    global device_sizes
    set size [dict get $device_sizes $key]
    list [dict get $size model] [nanometres [dict get $size w]] [nanometres [dict get $size l]]
}

# Measure the gate of each new cell: the generator centres its bounding box, not its gate,
# on the origin. It reads the box in internal units, so set those around it.
proc unit_cell {model width length style} {
    global unit_cells unit_gates
    set key [list $model $width $length $style]
    if {![info exists unit_cells($key)]} {
        set bottom_contact [expr {$style eq "finger"}]
        set saved_units [units]
        units internal
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w [microns $width] l [microns $length] nf 1 m 1 guard 0 topc 0 botc $bottom_contact]
        units {*}$saved_units

        # gate
        load $cell
        box values -50 -50 50 50
        select area [expr {[string match nfet* $model] ? "nfet" : "pfet"}]
        set unit_gates($key) [lmap value [select bbox] {nanometres $value}]
        select clear
        set unit_cells($key) $cell
    }
    return $key
}

proc gate_centre {key} {
    global unit_gates
    lassign $unit_gates($key) x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
}

# ROW STATE
# group {net side pad_edge_y unit_centres}

proc add_shape {name layer x0 y0 x1 y1} {
    upvar #0 rows($name) row
    dict lappend row shapes [list $layer $x0 $y0 $x1 $y1]
}

proc add_group {name net side edge centres} {
    upvar #0 rows($name) row
    dict lappend row groups [list $net $side $edge $centres]
}

proc widen_row {name left right bottom top} {
    upvar #0 rows($name) row
    if {[dict get $row cursor] eq {}} {
        dict set row left $left
    }
    dict set row right [expr {max([dict get $row right], $right)}]
    dict set row bottom [expr {min([dict get $row bottom], $bottom)}]
    dict set row top [expr {max([dict get $row top], $top)}]
    dict set row cursor $right
}

proc item_start {name first} {
    upvar #0 rows($name) row
    global item_gap
    set cursor [dict get $row cursor]
    expr {$cursor eq {} ? $first : $cursor + $item_gap}
}

proc band_middle {name pad_edge} {
    upvar #0 rows($name) row
    expr {[dict get $row align] eq "bottom" ? $pad_edge : 0}
}

# BAND SEGMENTS
# Turn the units a quarter and fill the poly between them into one band, contacted by a
# single column left of the first unit: a contact on every unit would double the width of
# these long-channel rows.
# units {width top bottom}

proc add_segment {name model length gate column units} {
    global unit_gap column_reach
    set start [item_start $name $column_reach]
    set half [expr {$length / 2}]
    set pad_edge [expr {$half + 260}]
    set middle [band_middle $name $pad_edge]
    set reach [expr {max($length, 330) / 2}]

    # gate column
    # Licon stands 0.24 um clear of the diffusion, for the 0.235 um that pdiff needs.
    add_shape $name poly [expr {$start - 460}] [expr {$middle - $reach}] [expr {$start - 130}] [expr {$middle + $reach}]
    foreach layer {pc mcon} {
        add_shape $name $layer [expr {$start - 410}] [expr {$middle + 80 - $reach}] \
            [expr {$start - 240}] [expr {$middle + $reach - 80}]
    }
    add_shape $name li [expr {$start - 410}] [expr {$middle - $reach}] [expr {$start - 240}] [expr {$middle + $reach}]
    add_shape $name m1 [expr {$start - 455}] [expr {$middle + 20 - $reach}] \
        [expr {$start - 195}] [expr {$middle + $reach - 20}]
    set edge [expr {$reach - 20}]
    add_group $name $gate $column [expr {$middle + ($column eq "top" ? $edge : -$edge)}] [list [expr {$start - 325}]]

    # units
    set x $start
    set placed {}
    foreach unit $units {
        lassign $unit width top bottom
        set cell [unit_cell $model $width $length band]
        lassign [gate_centre $cell] gate_x gate_y
        set centre [expr {$x + $width / 2}]
        if {$placed ne {}} {
            add_shape $name poly [expr {$x - $unit_gap}] [expr {$middle - $half}] $x [expr {$middle + $half}]
        }
        dict lappend ::rows($name) instances [list $cell [expr {$centre - $gate_y}] [expr {$middle + $gate_x}] 90]
        lappend placed [list $centre $width $top $bottom]
        set x [expr {$x + $width + $unit_gap}]
    }
    set end [expr {$x - $unit_gap}]

    # pads
    foreach side {top bottom} index {2 3} sign {1 -1} {
        set inner [expr {$middle + $sign * ($half + 30)}]
        set outer [expr {$middle + $sign * $pad_edge}]
        set run {}
        foreach unit [concat $placed {{}}] {
            if {$run ne {} && ($unit eq {} || [lindex $unit $index] ne [lindex $run 0 $index])} {
                set first [lindex $run 0]
                set last [lindex $run end]
                if {[llength $run] > 1} {
                    add_shape $name m1 [expr {[lindex $first 0] - [lindex $first 1] / 2}] [expr {min($inner, $outer)}] \
                        [expr {[lindex $last 0] + [lindex $last 1] / 2}] [expr {max($inner, $outer)}]
                }
                add_group $name [lindex $first $index] $side $outer [lmap member $run {lindex $member 0}]
                set run {}
            }
            lappend run $unit
        }
    }

    widen_row $name [expr {$start - 460}] [expr {$end + 130}] [expr {$middle - $pad_edge}] [expr {$middle + $pad_edge}]
    list $start $end
}

# RUNS
# segment per model and length
# units {key top bottom}

proc add_run {name item gate column units} {
    set segment {}
    set kind {}
    set span {}
    foreach unit [concat $units {{}}] {
        if {$unit ne {}} {
            lassign $unit key top bottom
            lassign [unit_size $key] model width length
        }
        if {$segment ne {} && ($unit eq {} || [list $model $length] ne $kind)} {
            lappend span {*}[add_segment $name {*}$kind $gate $column $segment]
            set segment {}
        }
        if {$unit ne {}} {
            set kind [list $model $length]
            lappend segment [list $width $top $bottom]
        }
    }
    dict set ::rows($name) anchors $item [expr {([lindex $span 0] + [lindex $span end]) / 2}]
}

# serpentine from the bottom
proc add_stack {name item key gate column first last inner} {
    global device_sizes
    set size [dict get $device_sizes $key]
    set count [dict get $size series]
    set units {}
    for {set copy 0} {$copy < [dict get $size m]} {incr copy} {
        set below $first
        for {set step 1} {$step <= $count} {incr step} {
            set above [expr {$step == $count ? $last : "$inner$step"}]
            if {$step % 2} {
                lappend units [list $key $above $below]
            } else {
                lappend units [list $key $below $above]
            }
            set below $above
        }
    }
    add_run $name $item $gate $column $units
}

# LADDERS
# Stack the units upwards in the kit's orientation when a serpentine of them would stand
# taller than the row. The first node leaves downwards and the last upwards.

proc add_ladder {name item key gate first last inner} {
    global device_sizes unit_gap
    lassign [unit_size $key] model width length
    set size [dict get $device_sizes $key]
    set count [dict get $size series]
    if {[dict get $size m] != 1} {
        error "ladder $item draws one series stack; $key has m [dict get $size m]"
    }
    set half [expr {$length / 2}]
    set reach [expr {max($length, 330) / 2}]
    set pitch [expr {$width + $unit_gap}]
    set height [expr {460 + $count * $pitch - $unit_gap}]
    set start [item_start $name 0]
    set centre [expr {$start + $half + 305}]
    set floor [expr {[band_middle $name [expr {$height / 2}]] - $height / 2}]
    set base [expr {$floor + 460}]

    # gate strip
    add_shape $name poly [expr {$centre - $reach}] $floor [expr {$centre + $reach}] [expr {$base - 130}]
    add_shape $name pc [expr {$centre - $reach + 80}] [expr {$base - 410}] [expr {$centre + $reach - 80}] [expr {$base - 240}]
    add_shape $name li [expr {$centre - $reach}] [expr {$base - 410}] [expr {$centre + $reach}] [expr {$base - 240}]
    add_shape $name mcon [expr {$centre - $half + 215}] [expr {$base - 410}] [expr {$centre + $half - 215}] [expr {$base - 240}]
    add_shape $name m1 [expr {$centre - $half + 155}] [expr {$base - 455}] [expr {$centre + $half - 155}] [expr {$base - 195}]
    set points {}
    for {set x [expr {$centre - $half + 315}]} {$x <= $centre + $half - 315} {incr x 500} {
        lappend points $x
    }
    add_group $name $gate bottom [expr {$base - 455}] $points

    # units
    set cell [unit_cell $model $width $length band]
    lassign [gate_centre $cell] gate_x gate_y
    set nets [list $first]
    for {set step 1} {$step < $count} {incr step} {
        lappend nets $inner$step
    }
    lappend nets $last
    for {set step 0} {$step < $count} {incr step} {
        set bottom [expr {$base + $step * $pitch}]
        set top [expr {$bottom + $width}]
        dict lappend ::rows($name) instances [list $cell [expr {$centre - $gate_x}] [expr {($bottom + $top) / 2 - $gate_y}] 0]
        if {$step > 0} {
            add_shape $name poly [expr {$centre - $half}] [expr {$bottom - $unit_gap}] [expr {$centre + $half}] $bottom
        }
        set entry [lindex $nets $step]
        set exit [lindex $nets [expr {$step + 1}]]
        set sides [expr {$step % 2 ? [list $exit $entry] : [list $entry $exit]}]
        foreach net $sides sign {-1 1} {
            set pad [expr {$centre + $sign * ($half + 145)}]
            if {$net eq $first || $net eq $last} {
                add_group $name $net [expr {$step == 0 ? "bottom" : "top"}] [expr {$step == 0 ? $bottom : $top}] [list $pad]
            } elseif {$net eq $entry} {
                add_shape $name m1 [expr {$pad - 115}] [expr {$bottom - $pitch}] [expr {$pad + 115}] $top
            }
        }
    }

    widen_row $name $start [expr {$centre + $half + 305}] $floor [expr {$floor + $height}]
    dict set ::rows($name) anchors $item $centre
}

# FINGERS
# kit orientation, gate below
# units {key gate left right}
# A gate of "tie" makes the unit a dummy, tied to its left net.

proc add_fingers {name item units} {
    global unit_gap
    set start [item_start $name 0]
    set x $start
    foreach unit $units {
        lassign $unit key gate left right
        lassign [unit_size $key] model width length
        if {$length < 330} {
            error "finger unit $key needs a length of at least 0.33 um for its gate contact"
        }
        set cell [unit_cell $model $width $length finger]
        lassign [gate_centre $cell] gate_x gate_y
        set centre [expr {$x + $length / 2 + 290}]
        set pad [expr {$length / 2 + 145}]
        set contact_y [expr {-$width / 2 - ([string match nfet* $model] ? 275 : 320)}]
        dict lappend ::rows($name) instances [list $cell [expr {$centre - $gate_x}] [expr {-$gate_y}] 0]

        if {$gate eq "tie"} {
            add_shape $name m1 [expr {$centre - $pad - 115}] [expr {$contact_y - 115}] \
                [expr {$centre + $pad + 115}] [expr {230 - $width / 2}]
            set right $left
        } else {
            add_group $name $gate bottom [expr {$contact_y - 115}] [list $centre]
        }
        add_group $name $left top [expr {$width / 2}] [list [expr {$centre - $pad}]]
        add_group $name $right top [expr {$width / 2}] [list [expr {$centre + $pad}]]

        widen_row $name $x [expr {$x + $length + 580}] [expr {$contact_y - 115}] [expr {$width / 2}]
        set x [expr {$x + $length + 580 + $unit_gap}]
    }
    dict set ::rows($name) anchors $item [expr {($start + $x - $unit_gap) / 2}]
}

# BUILDING
# align centre or bottom

proc build_row {name items {align centre}} {
    global rows
    set rows($name) [dict create align $align instances {} shapes {} groups {} anchors {} \
        cursor {} left 0 right 0 bottom 0 top 0]
    foreach item $items {
        add_[lindex $item 0] $name {*}[lrange $item 1 end]
    }
}

proc anchor_x {name item} {
    global rows
    dict get $rows($name) anchors $item
}

proc draw_row {name} {
    global rows unit_cells
    set row $rows($name)
    set shift_x [dict get $row x]
    set shift_y [dict get $row y]
    foreach instance [dict get $row instances] {
        lassign $instance key x y orientation
        getcell $unit_cells($key) child 0 0 parent \
            [microns [expr {$x + $shift_x}]] [microns [expr {$y + $shift_y}]] $orientation
    }
    paint_shapes [dict get $row shapes] $shift_x $shift_y
}
