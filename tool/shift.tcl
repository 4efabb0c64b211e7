# RESONANCE SHIFT FROM THE LAYOUT'S WIRING
# f0 = Gm / (2 pi sqrt(C_A C_B)), so the wiring W_A and W_B that the layout adds to a node of
# each pair scales f0 at ibias 100 nA by sqrt(C_A C_B / ((C_A + W_A)(C_B + W_B))).
namespace eval puctra {
    variable shift_tolerance 0.01
    variable shift_pairs {A {outp outn} B {b_p b_n}}
}

# EXTRACTED NETLIST
# The capacitors of one subcircuit as {net net farads}. The kit's devices are subcircuits, so
# every device is an X line. Resistors are passed over, and any other line fails.
proc puctra::extracted_capacitors {path cell} {
    set capacitors {}
    foreach words [lindex [subcircuit_statements $path $cell "extracted netlist"] 1] {
        set line [join $words]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            x* {}
            c* - r* {
                if {[llength $words] != 4 || [catch {spice_number [lindex $words 3]} value] || !($value > 0)} {
                    error "$path: '$line' does not parse"
                }
                if {[string match c* $first]} { lappend capacitors [list {*}[lrange $words 1 2] $value] }
            }
            default { error "$path: '$line' is neither a device instance, a capacitor nor a resistor" }
        }
    }
    return $capacitors
}

# WIRING OF A PAIR
# A node's wiring is every capacitor on it. The partner node moves the other way, so the
# capacitor between the two nodes counts a second time. The pair's wiring is the mean of its
# two nodes.
proc puctra::pair_wiring {capacitors plus minus path} {
    set totals [dict create $plus 0.0 $minus 0.0]
    set between 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        if {$a eq $b} { continue }
        foreach node [list $plus $minus] {
            if {$node in [list $a $b]} { dict set totals $node [expr {[dict get $totals $node] + $value}] }
        }
        if {[lsort [list $a $b]] eq [lsort [list $plus $minus]]} { set between [expr {$between + $value}] }
    }
    dict for {node total} $totals {
        if {$total == 0} { error "$path hangs no capacitor on $node" }
    }
    return [expr {([dict get $totals $plus] + [dict get $totals $minus]) / 2 + $between}]
}

# LOCKED CORNERS
# Each corner's capacitor file, nom where the corner gives no cap.
proc puctra::shift_corners {path} {
    dict map {name corner} [dict get [read_limits $path] corners] {
        string map {typical nom} [dict get $corner cap]
    }
}

# MIM AT A CORNER
proc puctra::corner_mim {cap unit count} {
    set path [file join [kit_root] libs.tech combined continuous parameters_cap_$cap.spice]
    set parameters [parse_mim [read_text $path "the kit's $cap capacitor parameters"] $path]
    return [mim_formula $parameters $unit $count]
}

# DEVICES ON THE NODES
# The block's prediction of the devices on a node, puctra::load_node, cannot run without the
# gm/ID tables and the sized OTA. So we read it from the predictions that puctra size writes
# beside the sizes, each pair's node less its MiM, as puctra node compares it. The devices are
# predicted at tt and serve every corner.
proc puctra::shift_devices {sizes_path mim} {
    set path [file join [file dirname $sizes_path] predictions.tcl]
    set block [read_setting $path predictions block_predictions]
    foreach key {mim_pf node_a_pf node_b_pf} {
        if {![dict exists $block $key]} { error "$path gives no $key in its block predictions" }
        if {![positive [dict get $block $key]]} { error "$path gives $key '[dict get $block $key]', which is not a positive number" }
    }
    set predicted [expr {[dict get $block mim_pf] * 1e-12}]
    if {abs($predicted / $mim - 1) > 1e-4} {
        error [format "%s was written for a MiM of %.2f fF a node, and the sizes give %.2f fF" \
            $path [expr {$predicted * 1e15}] [expr {$mim * 1e15}]]
    }
    set devices {}
    foreach pair {A B} {
        set value [expr {([dict get $block node_[string tolower $pair]_pf] - [dict get $block mim_pf]) * 1e-12}]
        if {$value <= 0} { error [format "%s leaves %.4g fF of devices on pair %s" $path [expr {$value * 1e15}] $pair] }
        dict set devices $pair $value
    }
    return $devices
}

# SIMULATED FIGURES
proc puctra::shift_figures {folder view corner} {
    set path [file join $folder ${view}_$corner.txt]
    set found {}
    foreach line [split [read_text $path "figures"] \n] {
        if {[regexp {^ac (\S+): (.*)$} $line -> name figures] && $name eq $corner} { lappend found $figures }
    }
    if {[llength $found] != 1} { error "$path holds [llength $found] lines 'ac $corner: ...' where it should hold one" }

    set values [printed_figures [lindex $found 0] $path]
    set figures {}
    foreach {key name} {f0 f0_at_100n_khz q q_100k} {
        if {![dict exists $values $name]} { error "$path gives no $name at $corner" }
        if {![positive [dict get $values $name]]} {
            error "$path gives $name '[dict get $values $name]' at $corner, which is not a positive number"
        }
        dict set figures $key [dict get $values $name]
    }
    return $figures
}

# ONE CORNER
# The error is the predicted extracted f0, the schematic's f0 times the ratio, over the
# simulated one, less one.
proc puctra::shift_row {mim wiring devices schematic layout} {
    set node_a [expr {$mim + [dict get $devices A]}]
    set node_b [expr {$mim + [dict get $devices B]}]
    set ratio [expr {sqrt($node_a * $node_b / (($node_a + [dict get $wiring A]) * ($node_b + [dict get $wiring B])))}]
    set f0 [dict get $schematic f0]
    set extracted [dict get $layout f0]
    return [dict create simulated [expr {$extracted / $f0 - 1}] predicted [expr {$ratio - 1}] \
        error [expr {$f0 * $ratio / $extracted - 1}] q_shift [expr {[dict get $layout q] / [dict get $schematic q] - 1}]]
}

# VERDICT
proc puctra::shift_verdict {errors tolerance} {
    set worst [worst_key $errors]
    if {$worst eq ""} { error "no corner was compared" }
    set error [dict get $errors $worst]
    if {abs($error) > $tolerance} {
        error [format "worst %s, whose predicted f0 lies %+.3f%% from the simulated one, outside %.0f%%" \
            $worst [expr {$error * 100}] [expr {$tolerance * 100}]]
    }
    return [list $worst $error]
}

# REPORT
proc puctra::shift_report {extracted_path sizes_path limits_path figures_folder} {
    variable shift_tolerance
    variable shift_pairs

    # wiring, units and devices
    set capacitors [extracted_capacitors $extracted_path puctra_resonator]
    set wiring [dict map {pair nodes} $shift_pairs { pair_wiring $capacitors {*}$nodes $extracted_path }]
    lassign [load_size [read_sizes $sizes_path puctra_load]] unit count
    set corners [shift_corners $limits_path]
    set devices [shift_devices $sizes_path [corner_mim nom $unit $count]]

    # heading
    set lines [list [format "devices on a node from the predictions at tt: %.2f fF on pair A, %.2f fF on pair B" \
        [expr {[dict get $devices A] * 1e15}] [expr {[dict get $devices B] * 1e15}]]]
    lappend lines [format "%-10s %8s %17s %21s %31s %31s" "" "" "wiring, fF" "f0 at 100 nA, kHz" "f0 shift" "Q at 100 kHz"] \
        [format "%-10s %8s %8s %8s %10s %10s %10s %10s %9s %10s %10s %9s" corner "MiM, fF" A B schematic extracted \
            simulated predicted error schematic extracted shift]

    # one row a corner
    set errors {}
    dict for {corner cap} $corners {
        set mim [corner_mim $cap $unit $count]
        set schematic [shift_figures $figures_folder schematic $corner]
        set layout [shift_figures $figures_folder layout $corner]
        set row [shift_row $mim $wiring $devices $schematic $layout]
        dict set errors $corner [dict get $row error]
        lappend lines [format "%-10s %8.2f %8.2f %8.2f %10.3f %10.3f %+9.2f%% %+9.2f%% %+8.3f%% %10.3f %10.3f %+8.2f%%" \
            $corner [expr {$mim * 1e15}] [expr {[dict get $wiring A] * 1e15}] [expr {[dict get $wiring B] * 1e15}] \
            [dict get $schematic f0] [dict get $layout f0] [expr {[dict get $row simulated] * 100}] \
            [expr {[dict get $row predicted] * 100}] [expr {[dict get $row error] * 100}] \
            [dict get $schematic q] [dict get $layout q] [expr {[dict get $row q_shift] * 100}]]
    }

    # worst corner
    if {[catch {shift_verdict $errors $shift_tolerance} verdict]} { error "[join $lines \n]\n$verdict" }
    lassign $verdict worst error
    lappend lines [format "worst %s, whose predicted f0 lies %+.3f%% from the simulated one, within %.0f%%" \
        $worst [expr {$error * 100}] [expr {$shift_tolerance * 100}]]
    return $lines
}
