# LOAD CAPACITORS AFTER EXTRACTION
# Each load node of puctra_loads is measured by an AC run of its extracted netlist and held
# to the kit's formula for its units plus its wiring worked out by hand from the drawn metal.
namespace eval puctra {
    variable loads_tolerance 0.02
    variable loads_frequency 1e6
}

# EXTRACTED NETLIST
# The ports, the MiM units as {top bottom w l} and the capacitors as {net net farads} of one
# subcircuit. Resistors are taken as they come, since signoff ties an untied substrate to
# ground through one. Any other line fails.
proc puctra::extracted_loads {path cell} {
    set units {}
    set capacitors {}
    lassign [subcircuit_statements $path $cell "extracted netlist"] ports statements
    foreach words $statements {
        set line [join $words]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            x* {
                if {[llength $words] != 6 || [string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} {
                    error "$path: '$line' is not a MiM unit"
                }
                set size {}
                foreach word [lrange $words 4 end] {
                    if {![regexp {^([wWlL])=(\S+)$} $word -> key text] || [catch {spice_number $text} value]} {
                        error "$path: '$line' is not a MiM unit"
                    }
                    dict set size [string tolower $key] $value
                }
                if {[dict size $size] != 2} { error "$path: '$line' is not a MiM unit" }
                lappend units [list [lindex $words 1] [lindex $words 2] [dict get $size w] [dict get $size l]]
            }
            c* - r* {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} value]} {
                    error "$path: '$line' does not parse"
                }
                if {[string match c* $first]} { lappend capacitors [list {*}[lrange $words 1 2] $value] }
            }
            default { error "$path: '$line' is neither a MiM unit nor a wire" }
        }
    }
    return [dict create ports $ports units $units capacitors $capacitors]
}

# KIT FORMULA
# The units of a node in the netlist must be those of the sizes, count and size, and the node
# then holds count ca (W + dw)(L + dw).
proc puctra::node_units {extracted node unit count path} {
    set found [lmap device [dict get $extracted units] {
        expr {[lindex $device 0] eq $node ? $device : [continue]}
    }]
    if {[llength $found] != $count} {
        error "$path has [llength $found] MiM units on $node where the sizes have $count"
    }
    foreach device $found {
        lassign $device top bottom w l
        if {$bottom ne "vss"} { error "$path has a MiM unit of $node with its bottom plate on $bottom, not vss" }
        foreach {key value} [list w $w l $l] {
            if {abs($value - [dict get $unit $key]) > 1e-6 * [dict get $unit $key]} {
                error "$path has a MiM unit of $node with $key $value where the sizes have [dict get $unit $key]"
            }
        }
    }
}

proc puctra::mim_formula {mim unit count} {
    expr {$count * [dict get $mim area] * ([dict get $unit w] + [dict get $mim edge]) \
        * ([dict get $unit l] + [dict get $mim edge])}
}

# MEASUREMENT
# One instance of the cell for each node, with that node driven by a unit AC source and every
# other port on ground, so that the node's current at one frequency gives all of its
# capacitance to the rest of the cell.
proc puctra::loads_deck {netlist ports nodes} {
    variable loads_frequency
    set deck [list "* puctra loads: the capacitance of each load node of puctra_loads" \
        ".lib [kit_models] tt" ".include [file normalize $netlist]"]
    set names {}
    foreach node $nodes {
        set pins [lmap port $ports { expr {$port eq $node ? "drive_$node" : 0} }]
        lappend deck "Xnode_$node $pins puctra_loads" "Vnode_$node drive_$node 0 dc 0 ac 1"
        lappend names c_$node
    }
    lappend deck .control "set num_threads=1" "ac lin 1 $loads_frequency $loads_frequency"
    foreach node $nodes {
        lappend deck "let c_$node = -imag(i(vnode_$node)) / (2 * pi * $loads_frequency)"
    }
    lappend deck "print [join $names]" .endc .end
    return $deck
}

# The capacitance of each node from ngspice's printed values, each of which must be there and
# be a capacitance.
proc puctra::node_capacitances {values nodes} {
    set capacitances {}
    foreach node $nodes {
        set value [printed $values c_$node]
        if {$value <= 0} { error "ngspice measured $value F on $node, which is not a capacitance" }
        dict set capacitances $node $value
    }
    return $capacitances
}

# WIRING COEFFICIENTS
# The nominal parasitic capacitances of Magic's extraction section for the kit, which
# signoff's extraction uses: aF/um2 of overlap, aF/um of edge over another layer, and the
# sidewall rule of one metal, aF for each um of length over the spacing plus an offset in um.
namespace eval puctra {
    variable wiring_rules {
        area_m4_m3 {defaultoverlap allm4 metal4 allm3 metal3}
        area_m5_m4 {defaultoverlap allm5 metal5 allm4 metal4}
        area_m5_m3 {defaultoverlap allm5 metal5 allm3 metal3}
        edge_m4_m3 {defaultsideoverlap allm4 metal4 allm3 metal3}
        edge_m5_m4 {defaultsideoverlap allm5 metal5 allm4 metal4}
        edge_m5_m3 {defaultsideoverlap allm5 metal5 allm3 metal3}
        edge_m4_m5 {defaultsideoverlap allm4 metal4 allm5 metal5}
        side_m4 {defaultsidewall allm4 metal4}
        side_m5 {defaultsidewall allm5 metal5}
    }
}

proc puctra::magic_tech {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
}

# Only the lines of the extraction section that the default variant () reads count, and each
# rule must be there once.
proc puctra::wiring_coefficients {path} {
    variable wiring_rules
    set section 0
    set variants {}
    set found {}
    foreach line [split [read_text $path "Magic's tech file"] \n] {
        set line [string trim $line]
        if {$line eq "extract"} { set section 1; continue }
        if {!$section} { continue }
        if {$line eq "end"} { break }
        if {[regexp {^variants\s+(\S+)$} $line -> list]} {
            set variants [split $list ,]
            continue
        }
        if {"()" ni $variants && "*" ni $variants} { continue }
        set words [regexp -all -inline {\S+} $line]
        dict for {name rule} $wiring_rules {
            if {[lrange $words 0 [llength $rule]-1] ne $rule} { continue }
            set values [lrange $words [llength $rule] end]
            set wanted [expr {[string match side_* $name] ? 2 : 1}]
            if {[llength $values] != $wanted || 0 in [lmap value $values { positive $value }]} {
                error "$path: '$line' does not parse"
            }
            if {[dict exists $found $name]} { error "$path gives '$rule' twice for the default variant" }
            dict set found $name $values
        }
    }
    if {!$section} { error "$path has no extraction section" }
    dict for {name rule} $wiring_rules {
        if {![dict exists $found $name]} { error "$path has no '$rule' for the default variant" }
    }
    return $found
}

# WIRING BY HAND
# The drawn metal is a dict of net, layer and rectangles in nm, as layout/puctra_loads.tcl
# writes it, with the vss sheet of metal3 under all of it. Between every two nets it counts:
#   overlap: metal5 over metal4, metal5 over metal3 where no metal4 lies between, metal4 over
#     metal3, each rule times the area;
#   fringe: each edge of metal5 onto the metal4 or metal3 just outside it, each edge of metal4
#     onto the metal3 below and the metal5 just outside above, each rule times the length;
#   sidewall: facing edges of one metal within 8 um, Magic's sidehalo, the rule times the
#     length over the spacing plus the rule's offset.
# A neighbour of the same metal at spacing s catches the fringe beyond it, so an edge that faces
# one keeps the share (2/pi) atan(s a/e) of its fringe, where a/e is the overlap rule over the
# fringe rule. This treats the fringe as spread over about e/a from the edge.
namespace eval puctra {
    variable wiring_halo 8000
}

proc puctra::rectangle_overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set width [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set height [expr {min($ay1, $by1) - max($ay0, $by0)}]
    expr {$width > 0 && $height > 0 ? wide($width) * $height : 0}
}

# INTERVALS AND EDGES
# An interval is {low high} along a line in nm.
proc puctra::interval_merge {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {$high <= $low} { continue }
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged [list $low $high]
        }
    }
    return $merged
}

# The parts of one interval that the covered intervals leave.
proc puctra::interval_remainder {low high covered} {
    set left {}
    set start $low
    foreach interval [interval_merge $covered] {
        lassign $interval from to
        if {$to <= $start || $from >= $high} { continue }
        if {$from > $start} { lappend left [list $start $from] }
        set start [expr {max($start, $to)}]
    }
    if {$start < $high} { lappend left [list $start $high] }
    return $left
}

proc puctra::interval_length {intervals} {
    set length 0
    foreach interval $intervals {
        incr length [expr {[lindex $interval 1] - [lindex $interval 0]}]
    }
    return $length
}

# The four edges of a rectangle as {position low high outward}, where outward is one of
# left right bottom top and position is the edge's x or y.
proc puctra::rectangle_edges {rectangle} {
    lassign $rectangle x0 y0 x1 y1
    list [list $x0 $y0 $y1 left] [list $x1 $y0 $y1 right] [list $y0 $x0 $x1 bottom] [list $y1 $x0 $x1 top]
}

# How a rectangle lies against an edge: the interval of the edge it spans, and its distance
# out from the edge, negative when it covers the edge's outside.
proc puctra::edge_facing {edge rectangle} {
    lassign $edge position low high outward
    lassign $rectangle x0 y0 x1 y1
    switch -- $outward {
        left { list $y0 $y1 [expr {$x1 <= $position ? $position - $x1 : ($x0 < $position ? -1 : {})}] }
        right { list $y0 $y1 [expr {$x0 >= $position ? $x0 - $position : ($x1 > $position ? -1 : {})}] }
        bottom { list $x0 $x1 [expr {$y1 <= $position ? $position - $y1 : ($y0 < $position ? -1 : {})}] }
        top { list $x0 $x1 [expr {$y0 >= $position ? $y0 - $position : ($y1 > $position ? -1 : {})}] }
    }
}

# The intervals of an edge whose outside lies on one of the rectangles.
proc puctra::edge_covered {edge rectangles} {
    lassign $edge position low high
    set covered {}
    foreach rectangle $rectangles {
        lassign [edge_facing $edge $rectangle] from to distance
        if {$distance eq "" || $distance > 0} { continue }
        lappend covered [list [expr {max($from, $low)}] [expr {min($to, $high)}]]
    }
    return [interval_merge $covered]
}

# Facing rectangles of one metal, nearest first, each taking the parts of the edge that no
# nearer one took: {net distance intervals}.
proc puctra::edge_neighbours {edge shapes} {
    variable wiring_halo
    lassign $edge position low high
    set candidates {}
    foreach shape $shapes {
        lassign $shape net rectangle
        lassign [edge_facing $edge $rectangle] from to distance
        if {$distance eq "" || $distance <= 0 || $distance > $wiring_halo} { continue }
        if {$to <= $low || $from >= $high} { continue }
        lappend candidates [list $net $distance [expr {max($from, $low)}] [expr {min($to, $high)}]]
    }
    set free [list [list $low $high]]
    set neighbours {}
    foreach candidate [lsort -integer -index 1 $candidates] {
        lassign $candidate net distance from to
        set taken {}
        set left {}
        foreach interval $free {
            lassign $interval a b
            if {$to <= $a || $from >= $b} { lappend left $interval; continue }
            lappend taken [list [expr {max($a, $from)}] [expr {min($b, $to)}]]
            lappend left {*}[interval_remainder $a $b [list [list $from $to]]]
        }
        set free $left
        if {[llength $taken]} { lappend neighbours [list $net $distance $taken] }
    }
    list $neighbours $free
}

proc puctra::add_coupling {couplings a b value} {
    if {$a eq $b || $value == 0} { return $couplings }
    set key [lsort [list $a $b]]
    dict set couplings $key [expr {$value + ([dict exists $couplings $key] ? [dict get $couplings $key] : 0.0)}]
    return $couplings
}

# The capacitance between every two nets in F, as {{net net} farads}.
proc puctra::hand_couplings {wiring coefficients} {
    set aF 1e-18
    dict with coefficients {}
    set sheets {}
    set shapes [dict create m4 {} m5 {}]
    dict for {net layers} $wiring {
        dict for {layer rectangles} $layers {
            if {$layer ni {m3 m4 m5}} { error "the drawn metal of $net has a layer $layer" }
            foreach rectangle $rectangles {
                if {[llength $rectangle] != 4 || 0 in [lmap value $rectangle { string is integer -strict $value }]} {
                    error "the drawn metal of $net has a rectangle '$rectangle' that is not four nm"
                }
                lassign $rectangle x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} { error "the drawn metal of $net has an empty rectangle '$rectangle'" }
                if {$layer eq "m3"} {
                    if {$net ne "vss"} { error "the hand calculation takes metal3 as the vss sheet, and $net has some" }
                    lappend sheets $rectangle
                } else {
                    dict lappend shapes $layer [list $net $rectangle]
                }
            }
        }
    }
    if {![llength $sheets]} { error "the drawn metal has no vss sheet of metal3" }
    foreach layer {m4 m5} {
        foreach shape [dict get $shapes $layer] {
            lassign $shape net rectangle
            set inside [lmap sheet $sheets { expr {[rectangle_overlap $sheet $rectangle] == [rectangle_overlap $rectangle $rectangle]} }]
            if {1 ni $inside} { error "$net has metal $layer '$rectangle' off the vss sheet" }
        }
    }

    set couplings {}

    # overlap
    foreach shape [dict get $shapes m4] {
        lassign $shape net rectangle
        set couplings [add_coupling $couplings $net vss [expr {$area_m4_m3 * $aF * [rectangle_overlap $rectangle $rectangle] / 1e6}]]
    }
    foreach shape [dict get $shapes m5] {
        lassign $shape net rectangle
        set open [rectangle_overlap $rectangle $rectangle]
        foreach below [dict get $shapes m4] {
            lassign $below other lower
            set area [rectangle_overlap $rectangle $lower]
            set open [expr {$open - $area}]
            set couplings [add_coupling $couplings $net $other [expr {$area_m5_m4 * $aF * $area / 1e6}]]
        }
        set couplings [add_coupling $couplings $net vss [expr {$area_m5_m3 * $aF * $open / 1e6}]]
    }

    # fringe and sidewall
    foreach layer {m4 m5} {
        lassign [dict get $coefficients side_$layer] side offset
        foreach shape [dict get $shapes $layer] {
            lassign $shape net rectangle
            set own [lmap other [dict get $shapes $layer] { expr {[lindex $other 0] eq $net ? [lindex $other 1] : [continue]} }]
            foreach edge [rectangle_edges $rectangle] {
                lassign $edge position low high outward
                foreach outer [interval_remainder $low $high [edge_covered $edge $own]] {
                    set part [lreplace $edge 1 2 {*}$outer]
                    lassign [edge_neighbours $part [dict get $shapes $layer]] neighbours free
                    foreach interval $free {
                        set couplings [edge_fringe $couplings $layer $net [lreplace $edge 1 2 {*}$interval] {} $shapes $coefficients]
                    }
                    # Each facing pair is met again from the other edge, so each side counts half.
                    foreach neighbour $neighbours {
                        lassign $neighbour other distance taken
                        foreach interval $taken {
                            set length [expr {[lindex $interval 1] - [lindex $interval 0]}]
                            set couplings [add_coupling $couplings $net $other \
                                [expr {$side * $aF * $length / 1e3 / ($distance / 1e3 + $offset) / 2}]]
                            set couplings [edge_fringe $couplings $layer $net [lreplace $edge 1 2 {*}$interval] $distance \
                                $shapes $coefficients]
                        }
                    }
                }
            }
        }
    }
    return $couplings
}

# The fringe of one part of an edge, onto each net of the layers below it and, from metal4, of
# metal5 above, kept to its share when a neighbour of the same metal faces it at a distance.
proc puctra::edge_fringe {couplings layer net edge distance shapes coefficients} {
    set aF 1e-18
    set share {{rule area distance} {
        expr {$distance eq "" ? 1.0 : 2 / acos(-1) * atan($distance / 1e3 * $area / $rule)}
    }}
    dict with coefficients {}
    lassign $edge position low high
    if {$layer eq "m4"} {
        set couplings [add_coupling $couplings $net vss \
            [expr {$edge_m4_m3 * $aF * ($high - $low) / 1e3 * [apply $share $edge_m4_m3 $area_m4_m3 $distance]}]]
        set rule $edge_m4_m5
        set area $area_m5_m4
        set others m5
    } else {
        set rule $edge_m5_m4
        set area $area_m5_m4
        set others m4
    }

    set covered {}
    foreach shape [dict get $shapes $others] {
        lassign $shape other rectangle
        set pieces [edge_covered $edge [list $rectangle]]
        lappend covered {*}$pieces
        if {$other eq $net} { continue }
        set couplings [add_coupling $couplings $net $other \
            [expr {$rule * $aF * [interval_length $pieces] / 1e3 * [apply $share $rule $area $distance]}]]
    }
    if {$layer eq "m5"} {
        set open [interval_length [interval_remainder $low $high $covered]]
        set couplings [add_coupling $couplings $net vss \
            [expr {$edge_m5_m3 * $aF * $open / 1e3 * [apply $share $edge_m5_m3 $area_m5_m3 $distance]}]]
    }
    return $couplings
}

# A node's wiring capacitance is the sum of its couplings to every other net.
proc puctra::node_wiring {couplings node} {
    set total 0.0
    dict for {pair value} $couplings {
        if {$node in $pair} { set total [expr {$total + $value}] }
    }
    return $total
}

# COMPARISON
# Every node's error is its measured capacitance over the formula and wiring, less one. The
# worst node, the greatest error either way, must lie within the tolerance.
proc puctra::loads_verdict {errors tolerance} {
    set worst [worst_key $errors]
    if {$worst eq ""} { error "no load node was measured" }
    set error [dict get $errors $worst]
    if {abs($error) > $tolerance} {
        error [format "%s measures %+.2f%% from the formula and its wiring, outside %.0f%%" \
            $worst [expr {$error * 100}] [expr {$tolerance * 100}]]
    }
    return [list $worst $error]
}

# REPORT
proc puctra::loads_report {netlist wiring_path sizes_path folder} {
    variable load_nodes
    variable loads_tolerance
    set extracted [extracted_loads $netlist puctra_loads]
    foreach node [concat vss $load_nodes] {
        if {$node ni [dict get $extracted ports]} { error "$netlist has no port $node on puctra_loads" }
    }
    lassign [load_size [read_sizes $sizes_path puctra_load]] unit count
    foreach node $load_nodes {
        node_units $extracted $node $unit $count $netlist
    }
    set formula [mim_formula [mim_parameters {kit sky130A}] $unit $count]
    set couplings [hand_couplings [read_setting $wiring_path "drawn metal" puctra_loads_wiring] \
        [wiring_coefficients [magic_tech]]]

    file mkdir $folder
    set deck [loads_deck $netlist [dict get $extracted ports] $load_nodes]
    set measured [node_capacitances [run_ngspice [file join $folder loads.spice] $deck] $load_nodes]

    # The netlist's own wiring of each node is shown beside the hand figure, and only the
    # measured total is judged.
    set netlisted {}
    foreach capacitor [dict get $extracted capacitors] {
        lassign $capacitor a b value
        foreach node [list $a $b] {
            dict set netlisted $node [expr {$value + ([dict exists $netlisted $node] ? [dict get $netlisted $node] : 0)}]
        }
    }

    set lines [list [format "%-6s %13s %11s %17s %18s %8s" node "extracted fF" "formula fF" \
        "wiring by hand fF" "netlist wiring fF" error]]
    set errors {}
    foreach node $load_nodes {
        set wiring [node_wiring $couplings $node]
        set value [dict get $measured $node]
        set listed [expr {[dict exists $netlisted $node] ? [dict get $netlisted $node] : 0}]
        dict set errors $node [expr {$value / ($formula + $wiring) - 1}]
        lappend lines [format "%-6s %13.2f %11.2f %17.2f %18.2f %+7.2f%%" $node [expr {$value * 1e15}] \
            [expr {$formula * 1e15}] [expr {$wiring * 1e15}] [expr {$listed * 1e15}] [expr {[dict get $errors $node] * 100}]]
    }
    foreach {pair p n} {A outp outn B b_p b_n} {
        lappend lines [format "pair %s %s/%s %.4f" $pair $p $n [expr {[dict get $measured $p] / [dict get $measured $n]}]]
    }
    lassign [loads_verdict $errors $loads_tolerance] worst error
    lappend lines [format "worst %s at %+.2f%%, within %.0f%%" $worst [expr {$error * 100}] [expr {$loads_tolerance * 100}]]
    return $lines
}
