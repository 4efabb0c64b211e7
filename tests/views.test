namespace eval views_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests views]
    variable resonator_case [file join $cases sizes_resonator.tcl]
    variable resonator_built 0

    proc spec_sizes {} {
        variable cases
        return [puctra::read_sizes [file join $cases sizes_hand.tcl] puctra_ota]
    }

    proc case_sizes {cell} {
        variable resonator_case
        return [puctra::read_sizes $resonator_case $cell]
    }

    proc stacked {series_p series_n} {
        set sizes [spec_sizes]
        dict set sizes level_p series $series_p
        dict set sizes level_n series $series_n
        return $sizes
    }

    proc failure {script} {
        if {![catch {uplevel 1 $script} message]} { return "no error" }
        return $message
    }

    # A cell of a folder netlisted as make netlist does it. xschem orders the subcircuit's ports
    # by the symbol only when it sits next to the schematic, and it takes a child's schematic from
    # beside the first symbol of that name on its path, so the folder goes first on the path.
    proc netlisted {folder cell} {
        variable root
        set rcfile [file join $root build xschem xschemrc]
        if {![file readable $rcfile]} { error "cannot read $rcfile, which make netlist writes" }
        file delete [file join $folder $cell.spice]
        set path "set XSCHEM_LIBRARY_PATH [file normalize $folder]:\$XSCHEM_LIBRARY_PATH"
        exec xschem -n -s -q -x --rcfile $rcfile --tcl "set top_is_subckt 1; set undo_type memory; $path" \
            -o $folder -N $cell.spice [file join $folder $cell.sch]
        return [puctra::spice_lines [file join $folder $cell.spice]]
    }

    # The level devices of a written schematic as xschem netlists them, name and terminals.
    proc netlisted_levels {sizes name} {
        variable root
        variable work
        set folder [file join $work $name]
        file mkdir $folder
        puctra::write_text [file join $folder puctra_ota.sch] [puctra::ota_schematic $sizes]
        file copy -force [file join $root xschem puctra_ota.sym] $folder
        set levels {}
        foreach line [netlisted $folder puctra_ota] {
            if {[string match XMlevel_* $line]} { lappend levels [lrange $line 0 4] }
        }
        return $levels
    }

    # The resonator case written by the command beside our symbols and netlisted, once a run.
    proc resonator_netlist {cell} {
        variable root
        variable work
        variable resonator_case
        variable resonator_built
        set folder [file join $work resonator]
        if {!$resonator_built} {
            file delete -force $folder
            puctra::views_report $resonator_case $folder
            foreach name {puctra_ota puctra_gq puctra_bias puctra_loads puctra_resonator} {
                file copy [file join $root xschem $name.sym] $folder
            }
            foreach name {puctra_ota puctra_gq puctra_bias puctra_loads puctra_resonator} { netlisted $folder $name }
            set resonator_built 1
        }
        return [puctra::spice_lines [file join $folder $cell.spice]]
    }

    # The statements inside one subcircuit of a netlist.
    proc subckt_body {lines cell} {
        set inside 0
        set body {}
        foreach line $lines {
            switch -- [string tolower [lindex $line 0]] {
                .subckt { set inside [expr {[lindex $line 1] eq $cell}] }
                .ends { set inside 0 }
                default { if {$inside} { lappend body $line } }
            }
        }
        return $body
    }

    # Each device as its name, terminals, model and size, sorted.
    proc device_lines {lines} {
        lsort [lmap line $lines {
            concat [lrange $line 0 5] [regexp -all -inline {\m(?:W|L|mult)=\S+} $line]
        }]
    }

    # A sizes file with the dicts of the resonator case, where a changed dict replaces its own
    # and an empty one is left out.
    proc written_case {name changes} {
        variable work
        set lines {}
        foreach cell {puctra_ota puctra_gq puctra_bias puctra_load} {
            set sizes [case_sizes $cell]
            if {[dict exists $changes $cell]} { set sizes [dict get $changes $cell] }
            if {$sizes ne ""} { lappend lines [list set ${cell}_sizes $sizes] }
        }
        file mkdir $work
        set path [file join $work $name.tcl]
        puctra::write_text $path [join $lines \n]
        return $path
    }

    # WRITING
    test views-hand {the schematic from the hand sizes equals its stored copy} -body {
        set written [file join $work hand puctra_ota.sch]
        file mkdir [file dirname $written]
        puctra::write_text $written [puctra::ota_schematic [spec_sizes]]
        expr {[puctra::read_text $written schematic]
            eq [puctra::read_text [file join $cases puctra_ota_hand.sch] schematic]}
    } -result 1

    test views-first-line {the first line of each schematic names the command} -body {
        lsort -unique [list \
            [lindex [split [puctra::ota_schematic [spec_sizes]] \n] 0] \
            [lindex [split [puctra::gq_schematic [case_sizes puctra_gq]] \n] 0] \
            [lindex [split [puctra::bias_schematic [case_sizes puctra_bias]] \n] 0] \
            [lindex [split [puctra::loads_schematic [case_sizes puctra_load]] \n] 0] \
            [lindex [split [puctra::resonator_schematic] \n] 0]]
    } -result {{v {xschem version=3.4.5 file_version=1.2 written by puctra views}}}

    test views-report {the command writes the five cells and reports each} -body {
        set folder [file join $work report]
        file delete -force $folder
        set report [puctra::views_report $resonator_case $folder]
        list [string map [list $folder/ {}] $report] [lsort [glob -tails -directory $folder *]]
    } -result {{puctra_ota.sch: 40 devices, level_p 5 and level_n 5 in series
puctra_gq.sch: 9 devices
puctra_bias.sch: 6 devices
puctra_loads.sch: 16 MiM units
puctra_resonator.sch: 5 cells} {puctra_bias.sch puctra_gq.sch puctra_loads.sch puctra_ota.sch puctra_resonator.sch}}

    # DAMPING CELL, BIAS CELL, LOADS AND RESONATOR
    test bias-devices {puctra_bias mirrors ibias into pbias and the three references} -body {
        device_lines [subckt_body [resonator_netlist puctra_bias] puctra_bias]
    } -result {{XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 mult=8} {XMmirror pbias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 mult=1} {XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=1} {XMref_a ref_a pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=8} {XMref_b ref_b pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=8} {XMref_gq ref_gq pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=1}}

    test gq-devices {puctra_gq has the input pair, the damping pair, their tails and sources} -body {
        device_lines [subckt_body [resonator_netlist puctra_gq] puctra_gq]
    } -result {{XMdamp_a outp outp tail_damp vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 mult=1} {XMdamp_b outn outn tail_damp vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 mult=1} {XMdiode ref ref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 mult=1} {XMin_a outn inp tail_in vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 mult=1} {XMin_b outp inn tail_in vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 mult=1} {XMsource_n outn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=1} {XMsource_p outp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 mult=1} {XMtail_damp tail_damp ref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 mult=1} {XMtail_in tail_in ref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 mult=1}}

    test resonator-cells {the resonator wires its cells, with OTA2's outputs crossed onto node pair B and the loads on both pairs} -body {
        lsort [lsearch -all -inline -regexp [subckt_body [resonator_netlist puctra_resonator] puctra_resonator] {puctra_\w+$}]
    } -result {{Xbias vdd vss ibias pbias ref_a ref_b ref_gq puctra_bias} {Xgq vdd vss ref_gq pbias inp inn outp outn puctra_gq} {Xloads vss outp outn b_p b_n puctra_loads} {Xota1 vdd vss ref_a vcm b_p b_n outp outn puctra_ota} {Xota2 vdd vss ref_b vcm outp outn b_n b_p puctra_ota}}

    test resonator-no-units {the resonator holds no MiM unit of its own} -body {
        lsearch -all -inline [subckt_body [resonator_netlist puctra_resonator] puctra_resonator] *cap_mim*
    } -result {}

    test loads-units {each node of both pairs has count MiM units to vss in puctra_loads} -body {
        set units {}
        set kinds {}
        foreach line [subckt_body [resonator_netlist puctra_loads] puctra_loads] {
            if {![string match *cap_mim* $line]} { continue }
            dict lappend units [lindex $line 1] [lindex $line 0]
            lappend kinds [lrange $line 2 end]
        }
        list [lsort -stride 2 $units] [lsort -unique $kinds]
    } -result {{b_n {XCload_b_n1 XCload_b_n2 XCload_b_n3 XCload_b_n4} b_p {XCload_b_p1 XCload_b_p2 XCload_b_p3 XCload_b_p4} outn {XCload_outn1 XCload_outn2 XCload_outn3 XCload_outn4} outp {XCload_outp1 XCload_outp2 XCload_outp3 XCload_outp4}} {{vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1}}}

    test loads-count {a count of 2 gives two units a node} -body {
        regexp -all -inline {Cload_\w+} [puctra::loads_schematic [dict replace [case_sizes puctra_load] count 2]]
    } -result {Cload_outp1 Cload_outp2 Cload_outn1 Cload_outn2 Cload_b_p1 Cload_b_p2 Cload_b_n1 Cload_b_n2}

    test resonator-nothing-ideal {every element is a kit device or one instance of our cells} -body {
        set lines [resonator_netlist puctra_resonator]
        set elements [lsearch -all -inline -not -glob $lines .*]
        list [lsort -unique [lmap line $elements { string index $line 0 }]] \
            [lsearch -all -inline -regexp $elements {^X(bias|gq|ota|loads).*=}]
    } -result {X {}}

    # The top is checked as make checks a cell netlist, and each child must be the cell's own netlist.
    test resonator-children {the resonator carries each child with its symbol's ports} -body {
        set lines [resonator_netlist puctra_resonator]
        set cells {}
        foreach line $lines {
            if {[lindex $line 0] ne ".subckt"} { continue }
            set cell [lindex $line 1]
            set own [resonator_netlist $cell]
            lappend cells $cell [expr {[lrange $line 2 end] eq [puctra::symbol_pins [file join $root xschem $cell.sym]]}] \
                [expr {[subckt_body $lines $cell] eq [subckt_body $own $cell]}]
        }
        list [puctra::check_subckt [file join $work resonator puctra_resonator.spice] [file join $root xschem puctra_resonator.sym]] $cells
    } -result {{puctra_resonator: .subckt with ports vdd vss ibias vcm inp inn outp outn} {puctra_resonator 1 1 puctra_bias 1 1 puctra_gq 1 1 puctra_ota 1 1 puctra_loads 1 1}}

    test symbols-pins {the new symbols have their pins in order, with directions} -body {
        lmap cell {puctra_gq puctra_bias puctra_loads puctra_resonator} {
            regexp -all -inline {name=\w+ dir=\w+} [puctra::read_text [file join $root xschem $cell.sym] symbol]
        }
    } -result {{{name=vdd dir=inout} {name=vss dir=inout} {name=ref dir=in} {name=pbias dir=in} {name=inp dir=in} {name=inn dir=in} {name=outp dir=out} {name=outn dir=out}} {{name=vdd dir=inout} {name=vss dir=inout} {name=ibias dir=in} {name=pbias dir=out} {name=ref_a dir=out} {name=ref_b dir=out} {name=ref_gq dir=out}} {{name=vss dir=inout} {name=outp dir=inout} {name=outn dir=inout} {name=b_p dir=inout} {name=b_n dir=inout}} {{name=vdd dir=inout} {name=vss dir=inout} {name=ibias dir=in} {name=vcm dir=in} {name=inp dir=in} {name=inn dir=in} {name=outp dir=out} {name=outn dir=out}}}

    test cell-pins {an instance that leaves a pin of its symbol open fails} -body {
        puctra::cell_text Xbias puctra_bias 0 0 {vdd vss ibias pbias ref_a ref_b} 0
    } -returnCodes error -result {Xbias connects pins 'vdd vss ibias pbias ref_a ref_b', and puctra_bias.sym has 'vdd vss ibias pbias ref_a ref_b ref_gq'}

    # LEVEL STACKS
    test stack-names {six and four series devices} -body {
        regexp -all -inline {Mlevel_[pn][0-9]+} [puctra::ota_schematic [stacked 6 4]]
    } -result {Mlevel_p1 Mlevel_p2 Mlevel_p3 Mlevel_p4 Mlevel_p5 Mlevel_p6 Mlevel_n1 Mlevel_n2 Mlevel_n3 Mlevel_n4}

    test stack-chain {six and four series devices chain from the rail to the replica} -body {
        netlisted_levels [stacked 6 4] stacked_6_4
    } -result {{XMlevel_p1 stack_p1 vcasp vdd vdd} {XMlevel_p2 stack_p2 vcasp stack_p1 vdd} {XMlevel_p3 stack_p3 vcasp stack_p2 vdd} {XMlevel_p4 stack_p4 vcasp stack_p3 vdd} {XMlevel_p5 stack_p5 vcasp stack_p4 vdd} {XMlevel_p6 replica_p vcasp stack_p5 vdd} {XMlevel_n1 stack_n1 vcasn vss vss} {XMlevel_n2 stack_n2 vcasn stack_n1 vss} {XMlevel_n3 stack_n3 vcasn stack_n2 vss} {XMlevel_n4 replica_n vcasn stack_n3 vss}}

    test stack-ends {a single device, and nine over three rows} -body {
        netlisted_levels [stacked 1 9] stacked_1_9
    } -result {{XMlevel_p1 replica_p vcasp vdd vdd} {XMlevel_n1 stack_n1 vcasn vss vss} {XMlevel_n2 stack_n2 vcasn stack_n1 vss} {XMlevel_n3 stack_n3 vcasn stack_n2 vss} {XMlevel_n4 stack_n4 vcasn stack_n3 vss} {XMlevel_n5 stack_n5 vcasn stack_n4 vss} {XMlevel_n6 stack_n6 vcasn stack_n5 vss} {XMlevel_n7 stack_n7 vcasn stack_n6 vss} {XMlevel_n8 stack_n8 vcasn stack_n7 vss} {XMlevel_n9 replica_n vcasn stack_n8 vss}}

    # xschem joins pins that touch, so a long stack must leave every other device's labels alone.
    test stack-apart {long stacks share no place and no label point with another device} -body {
        set text [puctra::ota_schematic [stacked 15 15]]
        set devices [regexp -all -line -inline {^C \{sky130_fd_pr/\S+\} -?\d+ -?\d+} $text]
        set labels [regexp -all -line -inline {^C \{devices/lab_pin.sym\} -?\d+ -?\d+} $text]
        list [llength $devices] [llength [lsort -unique $devices]] [llength $labels] [llength [lsort -unique $labels]]
    } -result {60 60 240 240}

    # SIZES FILES
    test sizes-missing {a missing sizes file fails} -body {
        puctra::views_report [file join $cases absent.tcl] [file join $work absent]
    } -returnCodes error -match glob -result {cannot read sizes file *absent.tcl}

    test sizes-unset {a sizes file without puctra_ota_sizes fails} -body {
        puctra::views_report [file join $cases sizes_unset.tcl] [file join $work unset]
    } -returnCodes error -match glob -result {*sizes_unset.tcl does not set puctra_ota_sizes}

    test sizes-no-key {a sizes file without level_n fails and names both} -body {
        puctra::views_report [file join $cases sizes_no_level_n.tcl] [file join $work no_level_n]
    } -returnCodes error -match glob -result {*sizes_no_level_n.tcl: puctra_ota_sizes has no level_n}

    test sizes-safe {a sizes file runs without exec or file access} -body {
        puctra::read_sizes [file join $cases sizes_exec.tcl] puctra_ota
    } -returnCodes error -match glob -result {*sizes_exec.tcl does not evaluate: invalid command name "exec"}

    test sizes-no-dict {a sizes file without one of the new dicts fails, names it and writes nothing} -body {
        lmap cell {puctra_gq puctra_bias puctra_load} {
            set folder [file join $work no_$cell]
            file delete -force $folder
            set message [failure { puctra::views_report [written_case no_$cell [list $cell {}]] $folder }]
            list [regsub {^.*/} $message {}] [file exists $folder]
        }
    } -result {{{no_puctra_gq.tcl does not set puctra_gq_sizes} 0} {{no_puctra_bias.tcl does not set puctra_bias_sizes} 0} {{no_puctra_load.tcl does not set puctra_load_sizes} 0}}

    test sizes-new-key {a sizes file without damping fails and names both} -body {
        set path [written_case no_damping [list puctra_gq [dict remove [case_sizes puctra_gq] damping]]]
        puctra::views_report $path [file join $work no_damping]
    } -returnCodes error -match glob -result {*no_damping.tcl: puctra_gq_sizes has no damping}

    # SIZES DICT
    test dict-every-key {each key left out fails and is named} -body {
        set sizes [spec_sizes]
        set misses {}
        dict for {key size} $sizes {
            set message [failure { puctra::ota_schematic [dict remove $sizes $key] }]
            if {$message ne "puctra_ota_sizes has no $key"} { lappend misses $key $message }
        }
        list [dict size $sizes] $misses
    } -result {21 {}}

    test dict-every-field {each field of level_p left out fails and is named} -body {
        set sizes [spec_sizes]
        lmap field {model w l m series} {
            failure { puctra::ota_schematic [dict replace $sizes level_p [dict remove [dict get $sizes level_p] $field]] }
        }
    } -result {{level_p in puctra_ota_sizes has no model} {level_p in puctra_ota_sizes has no w} {level_p in puctra_ota_sizes has no l} {level_p in puctra_ota_sizes has no m} {level_p in puctra_ota_sizes has no series}}

    test dict-garbled {values that are not sizes fail} -body {
        lmap {key field value} {input w 2u sink l 0 fold m 2.5 level_n series 0} {
            set sizes [spec_sizes]
            dict set sizes $key $field $value
            failure { puctra::ota_schematic $sizes }
        }
    } -result {{input in puctra_ota_sizes has w '2u', not a positive number} {sink in puctra_ota_sizes has l '0', not a positive number} {fold in puctra_ota_sizes has m '2.5', not a count} {level_n in puctra_ota_sizes has series '0', not a count}}

    test dict-new-keys {each key of the new dicts left out fails and is named} -body {
        set misses {}
        set keys 0
        foreach {cell draw} {puctra_gq gq_schematic puctra_bias bias_schematic puctra_load loads_schematic} {
            set sizes [case_sizes $cell]
            dict for {key size} $sizes {
                incr keys
                set message [failure { puctra::$draw [dict remove $sizes $key] }]
                if {$message ne "${cell}_sizes has no $key"} { lappend misses $key $message }
            }
        }
        list $keys $misses
    } -result {12 {}}

    test dict-new-fields {each field of a new device or of the MiM unit left out fails and is named} -body {
        set gq [case_sizes puctra_gq]
        set loads [case_sizes puctra_load]
        concat [lmap field {model w l m} {
            failure { puctra::gq_schematic [dict replace $gq damping [dict remove [dict get $gq damping] $field]] }
        }] [lmap field {model w l} {
            failure { puctra::loads_schematic [dict replace $loads unit [dict remove [dict get $loads unit] $field]] }
        }]
    } -result {{damping in puctra_gq_sizes has no model} {damping in puctra_gq_sizes has no w} {damping in puctra_gq_sizes has no l} {damping in puctra_gq_sizes has no m} {unit in puctra_load_sizes has no model} {unit in puctra_load_sizes has no w} {unit in puctra_load_sizes has no l}}

    test dict-loads-garbled {a load that is not a count of MiM units fails} -body {
        set loads [case_sizes puctra_load]
        list [failure { puctra::loads_schematic [dict replace $loads count 0] }] \
            [failure { puctra::loads_schematic [dict replace $loads count 2.5] }] \
            [failure { puctra::loads_schematic [dict replace $loads unit {model nfet_01v8 w 15.66 l 15.66}] }] \
            [failure { puctra::loads_schematic [dict replace $loads unit {model cap_mim_m3_1 w 15.66 l 15f}] }]
    } -result {{count in puctra_load_sizes is '0', not a count} {count in puctra_load_sizes is '2.5', not a count} {unit in puctra_load_sizes has model 'nfet_01v8', not a MiM capacitor} {unit in puctra_load_sizes has l '15f', not a positive number}}

    test dict-polarity {a pfet where the circuit has an nfet fails} -body {
        set sizes [spec_sizes]
        dict set sizes tail model pfet_01v8
        puctra::ota_schematic $sizes
    } -returnCodes error -result {Mtail has its body on vss, so its model must be nfet_*, not pfet_01v8}

    # KIT LIMITS
    proc kit_failures {key cases} {
        set failures {}
        foreach {field value} $cases {
            set sizes [spec_sizes]
            dict set sizes $key $field $value
            lappend failures [failure { puctra::ota_schematic $sizes }]
        }
        return $failures
    }

    test kit-envelope {both models cover L 0.15 to 20.2 um and W 0.42 to 1010 um} -body {
        lmap model {nfet_01v8 pfet_01v8} {
            set envelope [puctra::model_envelope [puctra::fet_models] sky130_fd_pr__$model]
            lmap {field range} $envelope { list $field [lmap edge $range { format %g $edge }] }
        }
    } -result {{{l {0.15 20.2}} {w {0.42 1010}}} {{l {0.15 20.2}} {w {0.42 1010}}}}

    test kit-inside {an nfet and a pfet at each limit are drawn} -body {
        concat [kit_failures tail {l 0.15 l 20.2 w 0.42 w 1010}] [kit_failures fold {l 0.15 l 20.2 w 0.42 w 1010}]
    } -result {{no error} {no error} {no error} {no error} {no error} {no error} {no error} {no error}}

    test kit-outside {an nfet and a pfet just past each limit fail and name the limit} -body {
        join [concat [kit_failures tail {l 0.149 l 20.21 w 0.41 w 1010.1}] [kit_failures fold {l 0.149 l 20.21 w 0.41 w 1010.1}]] \n
    } -result {puctra_ota tail has L 0.149 um, under the least L of 0.15 um in the kit's sky130_fd_pr__nfet_01v8
puctra_ota tail has L 20.21 um, over the greatest L of 20.2 um in the kit's sky130_fd_pr__nfet_01v8
puctra_ota tail has W 0.41 um, under the least W of 0.42 um in the kit's sky130_fd_pr__nfet_01v8
puctra_ota tail has W 1010.1 um, over the greatest W of 1010 um in the kit's sky130_fd_pr__nfet_01v8
puctra_ota fold has L 0.149 um, under the least L of 0.15 um in the kit's sky130_fd_pr__pfet_01v8
puctra_ota fold has L 20.21 um, over the greatest L of 20.2 um in the kit's sky130_fd_pr__pfet_01v8
puctra_ota fold has W 0.41 um, under the least W of 0.42 um in the kit's sky130_fd_pr__pfet_01v8
puctra_ota fold has W 1010.1 um, over the greatest W of 1010 um in the kit's sky130_fd_pr__pfet_01v8}

    # The resonator case with the bias cell's three pfets edited to W 0.25 um, of which the test
    # accepts any one as the device named.
    test kit-narrow-pfet {the bias cell's pfets edited to W 0.25 um fail before any file is written} -body {
        set folder [file join $work pfet_narrow]
        file delete -force $folder
        file mkdir $work
        set narrow [file join $work sizes_pfet_narrow.tcl]
        set text [puctra::read_text $resonator_case "sizes file"]
        set count [regsub -all -line {^(    (pdiode|reference|gq_reference) +\{model pfet_01v8 w )0\.5 } $text {\10.25 } text]
        puctra::write_text $narrow $text
        set message [failure { puctra::views_report $narrow $folder }]
        list $count [regexp {/sizes_pfet_narrow\.tcl: puctra_bias (pdiode|reference|gq_reference) has W 0\.25 um, under the least W of 0\.42 um in the kit's sky130_fd_pr__pfet_01v8$} $message] \
            [file exists $folder]
    } -result {3 1 0}

    test kit-mim {the MiM unit is held to no range, since the kit's model states none} -body {
        set loads [case_sizes puctra_load]
        llength [regexp -all -inline {W=40\nL=1\n} [puctra::loads_schematic [dict replace $loads unit {model cap_mim_m3_1 w 40 l 1}]]]
    } -result 16

    test kit-small-file {a models file's bins are read over continuation and comment lines} -body {
        puctra::model_envelope [file join $cases models_fet_small.spice] SKY130_FD_PR__NFET_01V8
    } -result {l {0.15 20.0} w {0.42 100.0}}

    test kit-missing-file {a missing models file fails and is named} -body {
        puctra::model_envelope [file join $cases absent.spice] sky130_fd_pr__nfet_01v8
    } -returnCodes error -match glob -result {cannot read the kit's FET models */tests/cases/absent.spice}

    test kit-absent-model {a model that the file lacks fails and names the file} -body {
        puctra::model_envelope [file join $cases models_fet_small.spice] sky130_fd_pr__pfet_01v8
    } -returnCodes error -match glob -result {*/tests/cases/models_fet_small.spice has no subcircuit sky130_fd_pr__pfet_01v8}

    test kit-garbled-bin {a bound that is not a number, and a bin without wmax, fail and name the file} -body {
        lmap model {nfet_garbled nfet_unbounded} {
            string map [list [file join $cases models_fet_small.spice] FILE] \
                [failure { puctra::model_envelope [file join $cases models_fet_small.spice] sky130_fd_pr__$model }]
        }
    } -result {{FILE: bin garbled_model.1 of sky130_fd_pr__nfet_garbled has lmin '1,5E-7', not a number} {FILE: bin unbounded_model.1 of sky130_fd_pr__nfet_unbounded has no wmax}}

    test kit-gap {bins that leave a gap in their envelope fail} -body {
        puctra::model_envelope [file join $cases models_fet_small.spice] sky130_fd_pr__nfet_gap
    } -returnCodes error -match glob -result {*/models_fet_small.spice: no bin of sky130_fd_pr__nfet_gap covers L 0.15 to 1 um at W 0.42 to 1 um}

    # COMMAND LINE
    test command-usage {views takes a sizes file and a folder} -body {
        puctra::main [list views [file join $cases sizes_hand.tcl]]
    } -returnCodes error -match glob -result {*puctra views SIZES FOLDER*}
}
