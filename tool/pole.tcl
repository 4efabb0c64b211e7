# FOLDING NODE IN A NETLIST
# Transistors of a subcircuit with a drain or source on a node, and the capacitance from the node
# to each other net.
proc puctra::node_elements {path cell node} {
    set inside 0
    set found 0
    set devices {}
    set couplings {}
    foreach line [spice_lines $path] {
        set words [split [regsub -all {\s+} $line " "] " "]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside} { continue }

        switch -glob -- $first {
            c* {
                if {[llength $words] < 4} { error "$path: capacitor line '$line' is short" }
                lassign $words name plus minus value
                if {$plus eq $node || $minus eq $node} {
                    set other [expr {$plus eq $node ? $minus : $plus}]
                    dict set couplings $other [expr {[spice_number $value] \
                        + ([dict exists $couplings $other] ? [dict get $couplings $other] : 0)}]
                }
            }
            x* {
                set model [lindex $words 5]
                if {![string match sky130_fd_pr__?fet_* $model]} { continue }
                lassign $words name drain gate source body
                set terminals {}
                if {$drain eq $node} { lappend terminals d }
                if {$source eq $node} { lappend terminals s }
                if {[llength $terminals]} {
                    lappend devices [dict create name [string tolower $name] model $model \
                        gate $gate terminals $terminals]
                }
            }
        }
    }
    if {!$found} { error "$path has no subcircuit $cell" }
    if {![llength $devices]} { error "$path: no transistor of $cell has a drain or source on $node" }
    return [dict create devices $devices couplings $couplings]
}

# OPERATING POINT
proc puctra::device_path {instance device} {
    set model [dict get $device model]
    return "@m.$instance.[dict get $device name].m$model"
}

# ngspice lines that copy each device's small-signal values into plain names.
proc puctra::operating_point_script {instance devices} {
    set parameters {vds gm gmbs gds cdd css cdg capbd capbs cgdo cgso}
    set script {}
    set index 0
    foreach device $devices {
        set path [device_path $instance $device]
        set names {}
        foreach parameter $parameters {
            lappend script "let device${index}_$parameter = $path\[$parameter\]"
            lappend names device${index}_$parameter
        }
        lappend script "print [join $names]"
        incr index
    }
    return $script
}

# SECOND POLE BY HAND
# The folding node's own pole, from the cascode's source conductance over everything on the node,
# and the input pair's drain transcapacitance, which adds a right half-plane zero near that pole.
# Magic draws drain and source either way round. ngspice then reports the intrinsic capacitances
# by the terminals' roles in the device (a negative vds means reversed), and the junction and
# overlap capacitances by the terminals as netlisted.
proc puctra::node_capacitance {prefix values terminal} {
    set reversed [expr {[printed $values ${prefix}_vds] < 0}]
    set role [expr {($terminal eq "d") != $reversed ? "d" : "s"}]
    set intrinsic [printed $values ${prefix}_c$role$role]
    if {$terminal eq "d"} {
        set outer [expr {[printed $values ${prefix}_capbd] + [printed $values ${prefix}_cgdo]}]
    } else {
        set outer [expr {[printed $values ${prefix}_capbs] + [printed $values ${prefix}_cgso]}]
    }
    return [dict create role $role capacitance [expr {$intrinsic + $outer}] \
        overlap [printed $values ${prefix}_cg${terminal}o]]
}

# The nets named in roles: cascode and input gates, the other input, and the mirror folding node,
# which moves against this one in differential mode and so doubles the coupling to it.
proc puctra::second_pole {devices values couplings roles} {
    dict with roles {}
    set coupling [expr {[llength $couplings] ? [tcl::mathop::+ {*}[dict values $couplings]] : 0.0}]
    set conductance 0.0
    set transconductance 0.0
    set capacitance $coupling
    set input_gm 0.0
    set feedforward 0.0
    set index 0
    foreach device $devices {
        set prefix device$index
        set gate [dict get $device gate]
        foreach terminal [dict get $device terminals] {
            set seen [node_capacitance $prefix $values $terminal]
            set capacitance [expr {$capacitance + [dict get $seen capacitance]}]
            if {$gate eq $input_gate && [dict get $seen role] eq "d"} {
                set input_gm [expr {$input_gm + [printed $values ${prefix}_gm]}]
                set feedforward [expr {$feedforward + abs([printed $values ${prefix}_cdg]) \
                    + [dict get $seen overlap]}]
            }
        }
        if {$gate eq $cascode_gate} {
            set gm [printed $values ${prefix}_gm]
            set transconductance [expr {$transconductance + $gm}]
            set conductance [expr {$conductance + $gm + [printed $values ${prefix}_gmbs] \
                + [printed $values ${prefix}_gds]}]
        }
        incr index
    }
    if {$conductance <= 0} { error "no cascode with gate $cascode_gate conducts on the folding node" }
    if {$input_gm <= 0 || $feedforward <= 0} { error "no input device with gate $input_gate drains into the folding node" }
    if {$capacitance <= 0} { error "the folding node has no capacitance" }

    set coupled [expr {[dict exists $couplings $mirror] ? [dict get $couplings $mirror] : 0.0}]
    set differential [expr {$capacitance + $coupled}]
    foreach {net sign} [list $input_gate 1 $other_input -1] {
        if {[dict exists $couplings $net]} {
            set feedforward [expr {$feedforward + $sign * [dict get $couplings $net]}]
        }
    }

    set pi [expr {acos(-1)}]
    set pole [expr {$conductance / (2 * $pi * $capacitance) / 1e6}]
    set differential_pole [expr {$conductance / (2 * $pi * $differential) / 1e6}]
    set zero [expr {$input_gm / (2 * $pi * $feedforward) / 1e6}]
    return [dict create \
        cn1_ff [expr {$capacitance * 1e15}] \
        wiring_ff [expr {$coupling * 1e15}] \
        differential_ff [expr {$differential * 1e15}] \
        gm4_us [expr {$transconductance * 1e6}] \
        g4_us [expr {$conductance * 1e6}] \
        gm1_us [expr {$input_gm * 1e6}] \
        feedforward_ff [expr {$feedforward * 1e15}] \
        fold_pole_mhz $pole \
        zero_mhz $zero \
        p2_hand_mhz [expr {1 / (1 / $differential_pole + 1 / $zero)}] \
        p2_paper_mhz [expr {$transconductance / (4 * $pi * $capacitance) / 1e6}]]
}

# A simulated frequency must lie within a tolerance of the hand value, as a ratio.
proc puctra::compare_frequency {what simulated hand {tolerance 0.15}} {
    if {![positive $simulated]} { error "$what simulated '$simulated' is not a frequency" }
    if {![positive $hand]} { error "$what by hand '$hand' is not a frequency" }
    set ratio [expr {double($simulated) / $hand}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "%s simulated %.3f MHz is %.3f times the hand value %.3f MHz, outside %.0f%%" \
            $what $simulated $ratio $hand [expr {$tolerance * 100}]]
    }
    return $ratio
}

# RUN
# The bench's circuit without its control block, so the runs see the same sources and loads.
proc puctra::bench_circuit {bench} {
    set lines [split [read_text $bench bench] \n]
    set circuit {}
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase .control* [string trim $line]]} { break }
        if {[string match -nocase .end [string trim $line]]} { continue }
        lappend circuit $line
    }
    if {![llength [lsearch -all -regexp $circuit {^xdut }]]} { error "bench $bench has no instance xdut" }
    return $circuit
}

# The deck with the AC part of every voltage source taken out, so that only a probe drives the
# run. An AC source of another form fails rather than drive it too.
proc puctra::without_ac {deck bench} {
    set held [lmap line $deck { regsub -nocase {^(V\S*\s+\S+\s+\S+\s+dc\s+\S+)\s+ac\s+\S+$} $line {\1} }]
    if {[llength [lsearch -all -regexp -nocase $held {\sac\s}]]} {
        error "bench $bench keeps an AC source that a probed run cannot hold"
    }
    return $held
}

# A copy of the cell netlist with probe lines, such as a unit AC current into a node, placed
# inside the cell so that they reach its inner nets.
proc puctra::probed_netlist {netlist cell probes copy} {
    set lines [split [read_text $netlist netlist] \n]
    set inside 0
    set placed 0
    set probed {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $cell}] }
        if {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            lappend probed {*}$probes
            set inside 0
            set placed 1
        }
        lappend probed $line
    }
    if {!$placed} { error "$netlist has no subcircuit $cell to probe" }
    write_text $copy [join $probed \n]
}

proc puctra::deck_head {bench corner title} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    dict with corner {}
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [list "* $title" ".lib $models $process" ".temp $temp" ".param vdd=$vdd" \
        {*}[bench_circuit $bench]]
}

proc puctra::pole_figures {netlist bench folder} {
    set corner {process tt temp 27 vdd 1.8}
    set node [node_elements $netlist puctra_ota fold_a]
    set devices [dict get $node devices]
    file mkdir $folder

    # operating point and bench response
    set deck [deck_head $bench $corner "second pole of puctra_ota, operating point and response"]
    lappend deck ".include [file normalize $netlist]" .control "set num_threads=1" op
    lappend deck {*}[operating_point_script xdut $devices]
    lappend deck "ac dec 200 1m 10g" \
        "let phase = 180 / pi * cph(v(outp) - v(outn))" \
        "meas ac phase_1meg find phase at=1e6" \
        "let p2_mhz = 1 / tan(-(phase_1meg + 90) * pi / 180)" \
        "print p2_mhz" .endc .end
    set values [run_ngspice [file join $folder response.spice] $deck]

    # folding node impedance
    set probed [file join $folder probed.spice]
    probed_netlist $netlist puctra_ota [list "Iprobe 0 fold_a dc 0 ac 1"] $probed
    set deck [deck_head $bench $corner "second pole of puctra_ota, folding node impedance"]
    set deck [without_ac $deck $bench]
    lappend deck ".include [file normalize $probed]" .control "set num_threads=1" \
        "ac dec 200 1k 10g" \
        "let impedance = mag(v(xdut.fold_a))" \
        "meas ac impedance_low find impedance at=1e4" \
        "let relative = impedance / impedance_low" \
        "meas ac fold_corner when relative=0.7071068" \
        "let fold_pole_mhz = fold_corner / 1e6" \
        "print fold_pole_mhz" .endc .end
    set impedance [run_ngspice [file join $folder impedance.spice] $deck]

    set roles {cascode_gate vcasp input_gate inp other_input inn mirror fold_b}
    set pole [second_pole $devices $values [dict get $node couplings] $roles]
    dict set pole fold_simulated_mhz [printed $impedance fold_pole_mhz]
    dict set pole p2_simulated_mhz [printed $values p2_mhz]
    return $pole
}

# The report also writes the figures to pole.tcl in the folder, for puctra compare.
proc puctra::pole_report {netlist bench folder} {
    set pole [pole_figures $netlist $bench $folder]
    write_text [file join $folder pole.tcl] [settings_text "puctra pole from $netlist" [dict create pole $pole]]
    set fold_simulated [dict get $pole fold_simulated_mhz]
    set p2_simulated [dict get $pole p2_simulated_mhz]
    set fold_ratio [compare_frequency "folding node pole" $fold_simulated [dict get $pole fold_pole_mhz]]
    set p2_ratio [compare_frequency p2 $p2_simulated [dict get $pole p2_hand_mhz]]

    return [list \
        [format "Cn1 %.2f fF, of which wiring %.2f fF, and %.2f fF in differential mode" \
            [dict get $pole cn1_ff] [dict get $pole wiring_ff] [dict get $pole differential_ff]] \
        [format "gm4 %.3f uS, gm4 + gmb4 + gds4 %.3f uS, gm1 %.3f uS, input feedforward %.2f fF" \
            [dict get $pole gm4_us] [dict get $pole g4_us] [dict get $pole gm1_us] [dict get $pole feedforward_ff]] \
        [format "folding node pole simulated %.2f MHz, by hand (gm4 + gmb4 + gds4)/(2 pi Cn1) %.2f MHz, ratio %.3f" \
            $fold_simulated [dict get $pole fold_pole_mhz] $fold_ratio] \
        [format "input pair zero by hand gm1/(2 pi Cff) %.2f MHz" [dict get $pole zero_mhz]] \
        [format "p2 simulated %.2f MHz, by hand from the pole and the zero %.2f MHz, ratio %.3f" \
            $p2_simulated [dict get $pole p2_hand_mhz] $p2_ratio] \
        [format "paper's gm4/(4 pi Cn1) %.2f MHz, %.2f times below the folding node pole" \
            [dict get $pole p2_paper_mhz] [expr {[dict get $pole fold_pole_mhz] / [dict get $pole p2_paper_mhz]}]]]
}
