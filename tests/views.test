namespace eval views_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests views]

    proc spec_sizes {} {
        variable cases
        return [puctra::read_sizes [file join $cases sizes_hand.tcl]]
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

    # The level devices of a written schematic as xschem netlists them, name and terminals.
    # xschem orders the subcircuit's ports by the symbol only when it sits next to the schematic.
    proc netlisted_levels {sizes name} {
        variable root
        variable work
        set rcfile [file join $root build xschem xschemrc]
        if {![file readable $rcfile]} { error "cannot read $rcfile, which make netlist writes" }
        set folder [file join $work $name]
        file mkdir $folder
        puctra::write_text [file join $folder puctra_ota.sch] [puctra::ota_schematic $sizes]
        file copy -force [file join $root xschem puctra_ota.sym] $folder
        file delete [file join $folder puctra_ota.spice]
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $folder -N puctra_ota.spice [file join $folder puctra_ota.sch]
        set levels {}
        foreach line [puctra::spice_lines [file join $folder puctra_ota.spice]] {
            if {[string match XMlevel_* $line]} { lappend levels [lrange $line 0 4] }
        }
        return $levels
    }

    # WRITING
    test views-hand {the schematic from the hand sizes equals its stored copy} -body {
        set written [file join $work spec]
        puctra::views_report [file join $cases sizes_hand.tcl] $written
        expr {[puctra::read_text [file join $written puctra_ota.sch] schematic]
            eq [puctra::read_text [file join $cases puctra_ota_hand.sch] schematic]}
    } -result 1

    test views-first-line {the first line names the command} -body {
        lindex [split [puctra::ota_schematic [spec_sizes]] \n] 0
    } -result {v {xschem version=3.4.5 file_version=1.2 written by puctra views}}

    test views-report {the command reports the devices and stacks} -body {
        puctra::views_report [file join $cases sizes_hand.tcl] [file join $work spec]
    } -match glob -result {*puctra_ota.sch: 42 devices, level_p 7 and level_n 5 in series}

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
        puctra::read_sizes [file join $cases sizes_exec.tcl]
    } -returnCodes error -match glob -result {*sizes_exec.tcl does not evaluate: invalid command name "exec"}

    # SIZES DICT
    test dict-every-key {each key left out fails and is named} -body {
        set sizes [spec_sizes]
        set misses {}
        dict for {key size} $sizes {
            set message [failure { puctra::ota_schematic [dict remove $sizes $key] }]
            if {$message ne "puctra_ota_sizes has no $key"} { lappend misses $key $message }
        }
        list [dict size $sizes] $misses
    } -result {20 {}}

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

    test dict-polarity {a pfet where the circuit has an nfet fails} -body {
        set sizes [spec_sizes]
        dict set sizes tail model pfet_01v8
        puctra::ota_schematic $sizes
    } -returnCodes error -result {Mtail has its body on vss, so its model must be nfet_*, not pfet_01v8}

    # COMMAND LINE
    test command-usage {views takes a sizes file and a folder} -body {
        puctra::main [list views [file join $cases sizes_hand.tcl]]
    } -returnCodes error -match glob -result {*puctra views SIZES FOLDER*}
}
