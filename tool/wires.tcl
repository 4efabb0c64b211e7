# WIRING RESISTANCE OF THE LOAD NODES
# A resistance R in series with Cnode adds the loss conductance omega^2 Cnode^2 R at f0, against
# the node's damping omega Cnode / Q, so the wiring to a MiM plate can lower Q by at most
# Q omega Cnode R. This stands in for a simulation of the rc extraction, which ngspice cannot
# bring to an operating point with the MiM array's metal3 sheet cut into resistors.
namespace eval puctra {
    variable wires_tolerance 0.01
}

# RC-EXTRACTED NETLIST
# The resistors as {piece piece ohms}, the top plates of the MiM units and the terminals of the
# transistors of one subcircuit. A piece of a net is the net itself or NET__something. Any line
# of the subcircuit that is none of these or a capacitor fails.
proc puctra::extracted_wires {path cell} {
    set resistors {}
    set plates {}
    set terminals {}
    foreach words [lindex [subcircuit_statements $path $cell "rc-extracted netlist"] 1] {
        set line [join $words]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            r* - c* {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} value] || !($value > 0)} {
                    error "$path: '$line' does not parse"
                }
                if {[string match r* $first]} { lappend resistors [list {*}[lrange $words 1 2] $value] }
            }
            x* {
                set model [string tolower [lindex $words 3]]
                if {$model eq "sky130_fd_pr__cap_mim_m3_1" && [llength $words] == 6} {
                    set ends [lrange $words 1 2]
                    set parameters [lrange $words 4 end]
                } elseif {[string match {sky130_fd_pr__[np]fet_*} [string tolower [lindex $words 5]]]} {
                    set ends [lrange $words 1 4]
                    set parameters [lrange $words 6 end]
                } else {
                    error "$path: '$line' is neither a MiM unit nor a transistor"
                }
                foreach parameter $parameters {
                    if {![regexp {^[a-zA-Z_]+=(\S+)$} $parameter -> text] || [catch {spice_number $text}]} {
                        error "$path: '$line' does not parse"
                    }
                }
                if {[llength $ends] == 2} {
                    lappend plates [lindex $ends 0]
                } else {
                    lappend terminals {*}$ends
                }
            }
            default { error "$path: '$line' is neither a resistor, a capacitor, a MiM unit nor a transistor" }
        }
    }
    return [dict create resistors $resistors plates $plates terminals $terminals]
}

proc puctra::piece_of {piece node} {
    expr {$piece eq $node || [string first ${node}__ $piece] == 0}
}

# NETWORK OF A NODE
# The resistors with both ends on the node, the top plate of each of its MiM units and its
# transistor terminals, each terminal's piece once. Every piece must reach the port, the bare
# name, through those resistors.
proc puctra::node_network {extracted node path} {
    set resistors [lmap resistor [dict get $extracted resistors] {
        lassign $resistor a b
        expr {[piece_of $a $node] && [piece_of $b $node] ? $resistor : [continue]}
    }]
    if {![llength $resistors]} { error "$path has no resistor on $node, which an rc extraction would have" }
    set plates [lmap piece [dict get $extracted plates] { expr {[piece_of $piece $node] ? $piece : [continue]} }]
    if {![llength $plates]} { error "$path has no MiM plate on $node" }
    set terminals [lsort -unique [lmap piece [dict get $extracted terminals] { expr {[piece_of $piece $node] ? $piece : [continue]} }]]

    # pieces joined to the port
    set neighbours {}
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    if {![dict exists $neighbours $node]} { error "$path has no resistor on the port $node itself" }
    set reached [dict create $node 1]
    set front [list $node]
    while {[llength $front]} {
        set next {}
        foreach piece $front {
            foreach other [dict get $neighbours $piece] {
                if {[dict exists $reached $other]} { continue }
                dict set reached $other 1
                lappend next $other
            }
        }
        set front $next
    }
    set pieces [lsort -unique [concat [dict keys $neighbours] $plates $terminals]]
    foreach piece $pieces {
        if {![dict exists $reached $piece]} { error "$path leaves $piece open, joined to $node by no resistor" }
    }
    return [dict create pieces $pieces resistors $resistors plates $plates terminals $terminals]
}

# EFFECTIVE RESISTANCE
# The far piece is grounded and 1 A goes into the port, so the port's voltage is the resistance
# between them.
proc puctra::effective_resistance {resistors port far} {
    if {$port eq $far} { return 0.0 }
    set index {}
    foreach resistor $resistors {
        foreach piece [lrange $resistor 0 1] {
            if {$piece ne $far && ![dict exists $index $piece]} { dict set index $piece [dict size $index] }
        }
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set currents [lrepeat $size 0.0]
    lset currents [dict get $index $port] 1.0

    # conductance stamps
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a eq $b} { continue }
        set conductance [expr {1.0 / $ohms}]
        set ends [lmap piece [list $a $b] { expr {$piece eq $far ? [continue] : [dict get $index $piece]} }]
        foreach i $ends {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
        }
        if {[llength $ends] == 2} {
            lassign $ends i j
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $conductance}]
        }
    }
    set voltages [solve_linear $matrix $currents]
    return [lindex $voltages [dict get $index $port]]
}

# Gaussian elimination with partial pivoting
proc puctra::solve_linear {matrix vector} {
    set size [llength $vector]
    set rows [lmap row $matrix value $vector { linsert $row end $value }]

    # elimination
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $best $k])} { set best $i }
        }
        if {[lindex $rows $best $k] == 0} { error "the nodal equations are singular" }
        if {$best != $k} {
            set swapped [lindex $rows $best]
            lset rows $best [lindex $rows $k]
            lset rows $k $swapped
        }
        set pivot [lindex $rows $k]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $rows $i $k] / [lindex $pivot $k]}]
            if {$factor == 0} { continue }
            set row [lindex $rows $i]
            for {set j $k} {$j <= $size} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $pivot $j]}]
            }
            lset rows $i $row
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $row $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $row $i]}]
    }
    return $solution
}

# The largest resistance from the port to any of the pieces, or an empty string for none.
proc puctra::largest_resistance {network node pieces} {
    set largest ""
    foreach piece [lsort -unique $pieces] {
        set value [effective_resistance [dict get $network resistors] $node $piece]
        if {$largest eq "" || $value > $largest} { set largest $value }
    }
    return $largest
}

# VERDICT
proc puctra::wires_verdict {changes tolerance} {
    set worst [worst_key $changes]
    if {$worst eq ""} { error "no load node was measured" }
    set change [dict get $changes $worst]
    if {$change > $tolerance} {
        error [format "worst %s, whose wiring to a MiM plate bounds the Q change at %.3f%%, past %.0f%%" \
            $worst [expr {$change * 100}] [expr {$tolerance * 100}]]
    }
    return [list $worst $change]
}

# REPORT
proc puctra::wires_report {netlist spec_path} {
    variable load_nodes
    variable wires_tolerance
    set spec [read_spec $spec_path]
    set extracted [extracted_wires $netlist puctra_resonator]
    set omega [expr {2 * acos(-1) * [dict get $spec f0]}]
    set cnode [expr {2 * [dict get $spec load]}]
    set q [dict get $spec q]
    set limit [expr {$wires_tolerance / ($q * $omega * $cnode)}]

    # heading
    set lines [list [format "a node of %.3g pF at f0 %.4g kHz and Q %.4g allows %.1f ohm to a MiM plate for %.0f%% of Q" \
        [expr {$cnode * 1e12}] [expr {[dict get $spec f0] / 1e3}] $q $limit [expr {$wires_tolerance * 100}]]]
    lappend lines [format "%-6s %7s %10s %11s %18s %18s %19s" node pieces resistors "MiM plates" \
        "to MiM plate, ohm" "Q change, at most" "to transistor, ohm"]

    # one row a node
    set changes {}
    foreach node $load_nodes {
        set network [node_network $extracted $node $netlist]
        set mim [largest_resistance $network $node [dict get $network plates]]
        set transistor [largest_resistance $network $node [dict get $network terminals]]
        if {$transistor eq ""} { set transistor none } else { set transistor [format %.2f $transistor] }
        dict set changes $node [expr {$q * $omega * $cnode * $mim}]
        lappend lines [format "%-6s %7d %10d %11d %18.2f %17.3f%% %19s" $node [llength [dict get $network pieces]] \
            [llength [dict get $network resistors]] [llength [dict get $network plates]] $mim \
            [expr {[dict get $changes $node] * 100}] $transistor]
    }

    # worst node
    if {[catch {wires_verdict $changes $wires_tolerance} verdict]} { error "[join $lines \n]\n$verdict" }
    lassign $verdict worst change
    lappend lines [format "worst %s, whose wiring to a MiM plate bounds the Q change at %.3f%%, within %.0f%%" \
        $worst [expr {$change * 100}] [expr {$wires_tolerance * 100}]]
    return $lines
}
