namespace eval make_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable cells {puctra_ota puctra_gq puctra_bias puctra_loads puctra_resonator}

    # The make under test runs without the caller's MAKEFLAGS, so that a flag such as -B given to
    # the make that runs this suite does not change its answer.
    proc run_make {args} {
        variable root
        set saved {}
        foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
            if {[info exists ::env($name)]} {
                dict set saved $name $::env($name)
                unset ::env($name)
            }
        }
        try {
            set status [catch {exec make -C $root --no-print-directory {*}$args 2>@1} output options]
        } finally {
            array set ::env $saved
        }
        if {!$status} { return [list 0 $output] }
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} { error $output }
        return [list $code $output]
    }

    # The cells whose netlist the xschem command of make netlist would write, sorted.
    proc netlisted {output} {
        set commands [split [string map [list \\\n { }] $output] \n]
        set written {}
        foreach command $commands {
            if {[regexp { -o build/netlist -N (\w+)\.spice } $command -> cell]} {
                lappend written $cell
            }
        }
        return [lsort $written]
    }

    proc touched {cell} {
        lassign [run_make -n -W build/views/$cell.sch netlist] status output
        list $status [netlisted $output]
    }

    # UP TO DATE
    test make-current {after make, every cell netlist is up to date} -body {
        lmap cell $cells { lindex [run_make -q build/netlist/$cell.spice] 0 }
    } -result {0 0 0 0 0}

    test make-netlist-idle {right after make, make netlist runs xschem for no cell} -body {
        lassign [run_make -n netlist] status output
        list $status [netlisted $output]
    } -result {0 {}}

    # CHILD SCHEMATICS
    test make-touch-ota {an edit to the OTA's schematic netlists the OTA and the resonator again} -body {
        touched puctra_ota
    } -result {0 {puctra_ota puctra_resonator}}

    test make-touch-gq {an edit to the damping cell's schematic leaves the OTA's netlist alone} -body {
        touched puctra_gq
    } -result {0 {puctra_gq puctra_resonator}}

    test make-touch-bias {an edit to the bias cell's schematic netlists the resonator again} -body {
        touched puctra_bias
    } -result {0 {puctra_bias puctra_resonator}}

    test make-touch-loads {an edit to the loads' schematic netlists the loads and the resonator again} -body {
        touched puctra_loads
    } -result {0 {puctra_loads puctra_resonator}}

    test make-touch-resonator {an edit to the resonator's schematic netlists no child} -body {
        touched puctra_resonator
    } -result {0 puctra_resonator}

    # FULL BUILD PATH
    test make-full-path {a build folder given as a full path comes first on xschem's path as it is, and the netlist is held to its sizes} -body {
        set build [file join $root build]
        lassign [run_make -n -W $build/views/puctra_ota.sch build=$build $build/netlist/puctra_ota.spice] status output
        list $status [regexp -all -inline {XSCHEM_LIBRARY_PATH [^:]+:} $output] [regexp -all -inline {tool/puctra devices \S+ \S+} $output]
    } -result [list 0 [list "XSCHEM_LIBRARY_PATH [file join $root build views]:"] \
        [list "tool/puctra devices $root/build/netlist/puctra_ota.spice $root/build/sizing/sizes.tcl"]]

    test make-gds-path {a generator gets the sizes and the GDS of the build folder it is given} -body {
        set build [file join $root build]
        lassign [run_make -n -W $build/sizing/sizes.tcl build=$build $build/gds/puctra_gq.gds] status output
        list $status [regexp -all -inline {PUCTRA_SIZES=\S+ PUCTRA_GDS=\S+} $output]
    } -result [list 0 [list "PUCTRA_SIZES=$root/build/sizing/sizes.tcl PUCTRA_GDS=$root/build/gds/puctra_gq.gds"]]

    test make-relative-path {a relative build folder comes first on xschem's path in full} -body {
        lassign [run_make -n -W build/views/puctra_ota.sch build/netlist/puctra_ota.spice] status output
        list $status [regexp -all -inline {XSCHEM_LIBRARY_PATH [^:]+:} $output]
    } -result [list 0 [list "XSCHEM_LIBRARY_PATH [file join $root build views]:"]]
}
