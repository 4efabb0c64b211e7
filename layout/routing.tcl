# Metal2 tracks are 0.28 um wide with their via pads inside them; the margins keep stubs
# and rails 0.14 um apart and taps 0.27 um from diffusion.
set track_pitch 420
set channel_margin 320
set solid_spacing 320
set spine_pitch 700
set ring_clearance 400

array set element_y {}
array set channel_levels {}
array set spines {}

# STACK

proc element_kind {index} {
    global stack
    lindex $stack $index 0
}

proc element_name {index} {
    global stack
    lindex $stack $index 1
}

proc is_solid {index} {
    expr {[element_kind $index] in {ring strip row}}
}

proc element_region {index} {
    set inside {}
    for {set i 0} {$i <= $index} {incr i} {
        set region $inside
        if {[element_kind $i] eq "ring"} {
            set region [element_name $i]
            set inside [expr {$inside eq {} ? $region : {}}]
        }
    }
    return $region
}

# served row, side and rail
proc channel_service {index} {
    global stack regions
    foreach {neighbour side far} [list [expr {$index - 1}] top [expr {$index + 1}] \
                                      [expr {$index + 1}] bottom [expr {$index - 1}]] {
        if {[element_kind $neighbour] eq "row"} {
            set rail {}
            if {[element_kind $far] in {ring strip}} {
                set rail [dict get $regions [element_name $far] net]
            }
            return [list [element_name $neighbour] $side $rail]
        }
    }
    error "channel [element_name $index] has no row beside it"
}

proc channel_of {row side} {
    global stack
    for {set index 0} {$index < [llength $stack]} {incr index} {
        if {[element_kind $index] eq "channel"} {
            lassign [channel_service $index] served served_side
            if {$served eq $row && $served_side eq $side} {
                return $index
            }
        }
    }
    error "row $row has no channel on its $side side"
}

# PINS
# pin {net channel row side pad_edge_y unit_positions}
# A supply group leaves by a stub at every unit; another group by one stub, at the unit
# nearest its net's spine, unless its net is nowhere else.

proc collect_pins {} {
    global rows ports supplies

    # groups per net
    set counts [dict create]
    foreach name [array names rows] {
        foreach group [dict get $rows($name) groups] {
            dict incr counts [lindex $group 0]
        }
    }

    # pins
    set pins {}
    foreach name [lsort [array names rows]] {
        set shift_x [dict get $rows($name) x]
        foreach group [dict get $rows($name) groups] {
            lassign $group net side edge centres
            if {$net ni $supplies && [dict get $counts $net] == 1 && ![dict exists $ports $net]} {
                continue
            }
            set channel [channel_of $name $side]
            set positions [lmap x $centres {expr {$x + $shift_x}}]
            if {$net ni $supplies} {
                lappend pins [list $net $channel $name $side $edge $positions]
            } elseif {$net eq [lindex [channel_service $channel] 2]} {
                foreach x $positions {
                    lappend pins [list $net $channel $name $side $edge [list $x]]
                }
            } else {
                error "$net pads of row $name have no rail on their $side side"
            }
        }
    }
    return $pins
}

proc is_rail_pin {pin} {
    lassign $pin net channel
    expr {$net eq [lindex [channel_service $channel] 2]}
}

# least total distance
proc central_x {pins} {
    set spans [lmap pin $pins {
        set positions [lsort -integer [lindex $pin 5]]
        list [lindex $positions 0] [lindex $positions end]
    }]
    set best {}
    foreach candidate [lsort -integer [join $spans]] {
        set cost 0
        foreach span $spans {
            lassign $span low high
            set cost [expr {$cost + max(0, $low - $candidate, $candidate - $high)}]
        }
        if {$best eq {} || $cost < [lindex $best 1]} {
            set best [list $candidate $cost]
        }
    }
    lindex $best 0
}

proc nearest {positions target} {
    lindex [lsort -integer -command [list closer $target] $positions] 0
}

proc closer {target a b} {
    expr {abs($a - $target) - abs($b - $target)}
}

proc nets_of {pins} {
    set nets [dict create]
    foreach pin $pins {
        if {![is_rail_pin $pin]} {
            dict lappend nets [lindex $pin 0] $pin
        }
    }
    return $nets
}

# unit nearest the spine
proc settle_pins {pins} {
    global spines
    set targets [dict create]
    dict for {net net_pins} [nets_of $pins] {
        dict set targets $net [expr {[info exists spines($net)] ? [lindex $spines($net) 0] : [central_x $net_pins]}]
    }
    lmap pin $pins {
        lassign $pin net channel row side edge positions
        set target [expr {[dict exists $targets $net] ? [dict get $targets $net] : [lindex $positions 0]}]
        list $net $channel $row $side $edge [nearest $positions $target]
    }
}

# REGIONS

proc region_ranges {} {
    global stack rows ring_clearance
    set ranges [dict create]
    for {set index 0} {$index < [llength $stack]} {incr index} {
        if {[element_kind $index] ne "row"} continue
        set row $rows([element_name $index])
        set left [expr {[dict get $row x] + [dict get $row left] - $ring_clearance}]
        set right [expr {[dict get $row x] + [dict get $row right] + $ring_clearance}]
        set region [element_region $index]
        if {[dict exists $ranges $region]} {
            lassign [dict get $ranges $region] old_left old_right
            set left [expr {min($left, $old_left)}]
            set right [expr {max($right, $old_right)}]
        }
        dict set ranges $region [list $left $right]
    }
    return $ranges
}

# SPINES
# one per shared net or port

proc place_spines {pins ranges order} {
    global spines ports spine_pitch stack

    # requests
    set requests {}
    dict for {net net_pins} [nets_of $pins] {
        set channels [lsort -unique -integer [lmap pin $net_pins {lindex $pin 1}]]
        set edge [expr {[dict exists $ports $net] ? [dict get $ports $net] : {}}]
        if {[llength $channels] < 2 && $edge eq {}} continue
        set low [lindex $channels 0]
        set high [lindex $channels end]
        if {$edge eq "bottom"} {set low 0}
        if {$edge eq "top"} {set high [expr {[llength $stack] - 1}]}
        set left -1e9
        set right 1e9
        foreach channel $channels {
            lassign [dict get $ranges [element_region $channel]] region_left region_right
            set left [expr {max($left, $region_left + 300)}]
            set right [expr {min($right, $region_right - 300)}]
        }
        set rank [lsearch $order $net]
        if {$rank < 0} {set rank [expr {[llength $order] + 1000 - ($high - $low)}]}
        lappend requests [list $rank $net $low $high [central_x $net_pins] $left $right $channels $edge]
    }

    # nearest free x, given order first
    foreach request [lsort -integer -index 0 $requests] {
        lassign $request rank net low high preferred left right channels edge
        set blocked {}
        foreach {other spine} [array get spines] {
            lassign $spine other_x other_low other_high
            if {$other_low <= $high && $low <= $other_high} {
                lappend blocked [list [expr {$other_x - $spine_pitch}] [expr {$other_x + $spine_pitch}]]
            }
        }
        set best {}
        foreach candidate [concat $preferred [join $blocked]] {
            set candidate [expr {5 * round($candidate / 5.0)}]
            if {$candidate < $left || $candidate > $right} continue
            set free 1
            foreach interval $blocked {
                lassign $interval from to
                if {$candidate > $from && $candidate < $to} {set free 0}
            }
            if {$free && ($best eq {} || abs($candidate - $preferred) < abs($best - $preferred))} {
                set best $candidate
            }
        }
        if {$best eq {}} {
            error "no room for the spine of $net"
        }
        set spines($net) [list $best $low $high $channels $edge]
    }
}

# TRACKS
# left-edge packing from the row

proc assign_tracks {pins order} {
    global channel_levels spines stack

    # spans cover the via pads
    set intervals [dict create]
    foreach pin $pins {
        if {[is_rail_pin $pin]} continue
        lassign $pin net channel row side edge x
        dict lappend intervals $channel $net [list [expr {$x - 170}] [expr {$x + 170}]]
    }
    foreach {net spine} [array get spines] {
        lassign $spine x low high channels
        foreach channel $channels {
            dict lappend intervals $channel $net [list [expr {$x - 190}] [expr {$x + 190}]]
        }
    }

    # spans per net
    for {set index 0} {$index < [llength $stack]} {incr index} {
        if {[element_kind $index] ne "channel"} continue
        set spans {}
        if {[dict exists $intervals $index]} {
            set nets [dict create]
            foreach {net interval} [dict get $intervals $index] {
                dict lappend nets $net {*}$interval
            }
            dict for {net ends} $nets {
                set rank [lsearch $order $net]
                lappend spans [list $net [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] \
                    [expr {$rank < 0 ? [llength $order] : $rank}]]
            }
        }

        # packing
        set levels {}
        set spans [lsort -integer -index 3 [lsort -integer -index 1 $spans]]
        while {$spans ne {}} {
            set level {}
            set rest {}
            foreach span $spans {
                lassign $span net from to
                set fits 1
                foreach placed $level {
                    if {$from < [lindex $placed 2] + 140 && [lindex $placed 1] < $to + 140} {
                        set fits 0
                    }
                }
                if {$fits} {
                    lappend level $span
                } else {
                    lappend rest $span
                }
            }
            lappend levels $level
            set spans $rest
        }
        set channel_levels($index) $levels
    }
}

proc track_y {channel net} {
    global channel_levels element_y channel_margin track_pitch
    lassign $element_y($channel) y0 y1
    set side [lindex [channel_service $channel] 1]
    set level 0
    foreach spans $channel_levels($channel) {
        if {[lsearch -index 0 $spans $net] >= 0} {
            if {$side eq "top"} {
                return [expr {$y0 + $channel_margin + $level * $track_pitch}]
            }
            return [expr {$y1 - $channel_margin - $level * $track_pitch}]
        }
        incr level
    }
    error "net $net has no track in channel [element_name $channel]"
}

# HEIGHTS

proc place_stack {} {
    global stack rows element_y channel_levels tap_width
    global channel_margin track_pitch solid_spacing
    set y 0
    set solid_top {}
    for {set index 0} {$index < [llength $stack]} {incr index} {
        set name [element_name $index]
        if {[is_solid $index] && $solid_top ne {}} {
            set y [expr {max($y, $solid_top + $solid_spacing)}]
        }
        switch [element_kind $index] {
            ring - strip {
                set height $tap_width
            }
            channel {
                set count [llength $channel_levels($index)]
                set height [expr {$count ? 2 * $channel_margin + ($count - 1) * $track_pitch : 0}]
            }
            row {
                set row $rows($name)
                set height [expr {[dict get $row top] - [dict get $row bottom]}]
                dict set rows($name) y [expr {$y - [dict get $row bottom]}]
            }
        }
        set element_y($index) [list $y [expr {$y + $height}]]
        set y [expr {$y + $height}]
        if {[is_solid $index]} {
            set solid_top $y
        }
    }
}

# DRAWING

proc draw_pins {pins} {
    global rows element_y
    foreach pin $pins {
        lassign $pin net channel row side edge x
        set pad_y [expr {[dict get $rows($row) y] + $edge}]
        set rail [lindex [channel_service $channel] 2]

        # rail or track end
        if {$net eq $rail} {
            if {$side eq "top"} {
                set end [expr {[lindex $element_y([expr {$channel + 1}]) 0] + 100}]
            } else {
                set end [expr {[lindex $element_y([expr {$channel - 1}]) 1] - 100}]
            }
        } else {
            set track [track_y $channel $net]
            set end [expr {$side eq "top" ? $track + 130 : $track - 130}]
            via1_at $x $track
        }

        # stub
        if {$side eq "top"} {
            paint_box m1 [expr {$x - 160}] [expr {$pad_y - 230}] [expr {$x + 160}] $end
        } else {
            paint_box m1 [expr {$x - 160}] $end [expr {$x + 160}] [expr {$pad_y + 230}]
        }
    }
}

proc draw_tracks {} {
    global channel_levels
    foreach channel [array names channel_levels] {
        foreach spans $channel_levels($channel) {
            foreach span $spans {
                lassign $span net from to
                set y [track_y $channel $net]
                paint_box m2 $from [expr {$y - 140}] $to [expr {$y + 140}]
            }
        }
    }
}

proc draw_spines {bottom top} {
    global spines
    foreach net [array names spines] {
        lassign $spines($net) x low high channels edge
        set heights [lmap channel $channels {track_y $channel $net}]
        foreach y $heights {
            via2_at $x $y
        }
        set y0 [expr {$edge eq "bottom" ? $bottom : [tcl::mathfunc::min {*}$heights] - 170}]
        set y1 [expr {$edge eq "top" ? $top : [tcl::mathfunc::max {*}$heights] + 170}]
        paint_box m3 [expr {$x - 170}] $y0 [expr {$x + 170}] $y1
    }
}

proc draw_taps {ranges} {
    global stack regions element_y tap_width
    set outlines [dict create]
    for {set index 0} {$index < [llength $stack]} {incr index} {
        set kind [element_kind $index]
        if {$kind ni {ring strip}} continue
        set region [element_name $index]
        lassign [dict get $ranges $region] left right
        set x0 [expr {$left - $tap_width}]
        set x1 [expr {$right + $tap_width}]
        lassign $element_y($index) y0 y1
        set tap [dict get $regions $region tap]
        set contact [dict get $regions $region contact]

        # strip, or whole ring
        if {$kind eq "strip"} {
            tap_line $tap $contact $x0 $y0 $x1 $y1
        } elseif {![dict exists $outlines $region]} {
            dict set outlines $region [list $x0 $y0 $x1]
        } else {
            lassign [dict get $outlines $region] x0 bottom x1
            tap_ring $tap $contact $x0 $bottom $x1 $y1
            dict set outlines $region [list $x0 $bottom $x1 $y1]
            if {[dict exists $regions $region well]} {
                paint_box [dict get $regions $region well] \
                    [expr {$x0 - 180}] [expr {$bottom - 180}] [expr {$x1 + 180}] [expr {$y1 + 180}]
            }
        }
    }
    return $outlines
}

proc label_ports {outlines bottom top} {
    global ports spines regions
    dict for {net edge} $ports {
        if {$edge eq "ring"} {
            dict for {region outline} $outlines {
                if {[dict get $regions $region net] ne $net} continue
                lassign $outline x0 y0 x1 y1
                record_ring $net {*}$outline
                set middle [expr {($x0 + $x1) / 2}]
                if {$y1 == $top} {
                    port_label $net m1 [expr {$middle - 200}] [expr {$y1 - 405}] [expr {$middle + 200}] [expr {$y1 - 5}]
                } else {
                    port_label $net m1 [expr {$middle - 200}] [expr {$y0 + 5}] [expr {$middle + 200}] [expr {$y0 + 405}]
                }
            }
        } else {
            set x [lindex $spines($net) 0]
            if {$edge eq "bottom"} {
                port_label $net m3 [expr {$x - 170}] $bottom [expr {$x + 170}] [expr {$bottom + 340}]
            } else {
                port_label $net m3 [expr {$x - 170}] [expr {$top - 340}] [expr {$x + 170}] $top
            }
        }
    }
}

# ROUTE
# order: nets routed first

proc route_and_draw {order} {
    global stack rows element_y

    # plan
    set pins [collect_pins]
    set ranges [region_ranges]
    place_spines $pins $ranges $order
    set pins [settle_pins $pins]
    assign_tracks $pins $order
    place_stack

    # draw
    set bottom [lindex $element_y(0) 0]
    set top [lindex $element_y([expr {[llength $stack] - 1}]) 1]
    foreach name [array names rows] {
        draw_row $name
    }
    draw_pins $pins
    draw_tracks
    draw_spines $bottom $top
    set outlines [draw_taps $ranges]
    label_ports $outlines $bottom $top
}
