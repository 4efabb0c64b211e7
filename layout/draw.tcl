# Hold geometry in integer nanometres and turn it into microns only to paint it, so that
# every edge stays on the 5 nm grid.

proc microns {nanometres} {
    format %.3f [expr {$nanometres / 1000.0}]
}

proc nanometres {value} {
    expr {int(round($value * 1000.0))}
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
    paint $layer
}

proc paint_shapes {shapes shift_x shift_y} {
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        paint_box $layer [expr {$x0 + $shift_x}] [expr {$y0 + $shift_y}] [expr {$x1 + $shift_x}] [expr {$y1 + $shift_y}]
    }
}

# VIAS
# Via areas are Magic contact areas; the GDS writer cuts them into squares.

proc via1_at {x y} {
    paint_box via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

proc via2_at {x y} {
    paint_box via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

# TAPS
# A tap line is 410 nm of tap diffusion contacted up to metal1. Its contacts stop 600 nm
# short of each end, so that lines can cross at ring corners without crowding them.

set tap_width 410

proc tap_line {tap contact x0 y0 x1 y1} {
    paint_box $tap $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set middle [expr {($y0 + $y1) / 2}]
        paint_box li $x0 [expr {$middle - 165}] $x1 [expr {$middle + 165}]
        paint_box m1 $x0 [expr {$y0 + 5}] $x1 [expr {$y1 - 5}]
        foreach layer [list $contact mcon] {
            paint_box $layer [expr {$x0 + 600}] [expr {$middle - 85}] [expr {$x1 - 600}] [expr {$middle + 85}]
        }
    } else {
        set middle [expr {($x0 + $x1) / 2}]
        paint_box li [expr {$middle - 165}] $y0 [expr {$middle + 165}] $y1
        paint_box m1 [expr {$x0 + 5}] $y0 [expr {$x1 - 5}] $y1
        foreach layer [list $contact mcon] {
            paint_box $layer [expr {$middle - 85}] [expr {$y0 + 600}] [expr {$middle + 85}] [expr {$y1 - 600}]
        }
    }
}

proc tap_ring {tap contact x0 y0 x1 y1} {
    global tap_width
    tap_line $tap $contact $x0 $y0 $x1 [expr {$y0 + $tap_width}]
    tap_line $tap $contact $x0 [expr {$y1 - $tap_width}] $x1 $y1
    tap_line $tap $contact $x0 $y0 [expr {$x0 + $tap_width}] $y1
    tap_line $tap $contact [expr {$x1 - $tap_width}] $y0 $x1 $y1
}

# LABELS
# Every port and ring goes into a record beside the GDS, so that the top cell can reach them
# without asking Magic, which finds labels only in a window.

set drawn_ports [dict create]
set drawn_rings [dict create]

proc port_label {name layer x0 y0 x1 y1} {
    global drawn_ports
    box values [microns $x0] [microns $y0] [microns $x1] [microns $y1]
    label $name c $layer
    port make
    dict set drawn_ports $name [list $layer $x0 $y0 $x1 $y1]
}

# outline: the ring's outer edges
proc record_ring {net x0 y0 x1 y1} {
    global drawn_rings
    dict set drawn_rings $net [list $x0 $y0 $x1 $y1]
}

proc write_ports {cell gds} {
    global drawn_ports drawn_rings
    set record [open [file rootname $gds].ports.tcl w]
    puts $record "# written by layout/$cell.tcl: ports as {layer x0 y0 x1 y1} and ring outlines, in nm"
    puts $record [list dict set cell_ports $cell [dict create ports $drawn_ports rings $drawn_rings]]
    close $record
}

# SUPPLY STRAPS
# A strap stacks its metals, lowest first, over one rectangle, with a via area between each
# pair, inset by the larger enclosure of the two metals. The GDS writer cuts the via areas into
# arrays.

array set strap_vias {
    {m1 m2} {via1 30}
    {m2 m3} {via2 45}
    {m3 m4} {via3 30}
    {m4 m5} {via4 120}
}

proc supply_strap {layers x0 y0 x1 y1} {
    global strap_vias
    foreach layer $layers {
        paint_box $layer $x0 $y0 $x1 $y1
    }
    foreach lower [lrange $layers 0 end-1] upper [lrange $layers 1 end] {
        if {![info exists strap_vias([list $lower $upper])]} {
            error "a strap has no via from $lower to $upper"
        }
        lassign $strap_vias([list $lower $upper]) via inset
        paint_box $via [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
