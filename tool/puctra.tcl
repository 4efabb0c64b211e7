package require Tcl 8.6
package provide puctra 0.1

namespace eval puctra {
    variable root [file dirname [file normalize [info script]]]
}

source [file join $puctra::root netlist.tcl]
source [file join $puctra::root ngspice.tcl]
source [file join $puctra::root pole.tcl]
source [file join $puctra::root resonator.tcl]
source [file join $puctra::root chart.tcl]
source [file join $puctra::root gmid.tcl]
source [file join $puctra::root views.tcl]
source [file join $puctra::root specification.tcl]
source [file join $puctra::root rules.tcl]
source [file join $puctra::root input_pair.tcl]
source [file join $puctra::root bias_unit.tcl]
source [file join $puctra::root cascode.tcl]
source [file join $puctra::root stacks.tcl]
source [file join $puctra::root ota.tcl]
source [file join $puctra::root report.tcl]
source [file join $puctra::root size.tcl]
source [file join $puctra::root block.tcl]
source [file join $puctra::root compare.tcl]
source [file join $puctra::root ringdown.tcl]
source [file join $puctra::root sweep.tcl]
source [file join $puctra::root datasheet.tcl]
source [file join $puctra::root ngspice_path.tcl]
source [file join $puctra::root devices.tcl]
source [file join $puctra::root loads.tcl]
source [file join $puctra::root shift.tcl]
source [file join $puctra::root wires.tcl]
source [file join $puctra::root lef.tcl]

# COMMAND LINE
proc puctra::usage {} {
    return [join {
        "usage: puctra paper"
        "       puctra chart FOLDER ?JOBS?"
        "       puctra tables FOLDER ?JOBS?"
        "       puctra tables --summary FOLDER"
        "       puctra size SPEC TABLES CHART FOLDER"
        "       puctra sweep GRID TABLES CHART FOLDER ?JOBS?"
        "       puctra compare PREDICTIONS POLE OTA_NETLIST OTA_BENCH NETLIST AC_BENCH RINGDOWN_BENCH FOLDER"
        "       puctra node PREDICTIONS NETLIST AC_BENCH FOLDER"
        "       puctra point PREDICTIONS NETLIST AC_BENCH RINGDOWN_BENCH FOLDER"
        "       puctra subckt NETLIST SYMBOL"
        "       puctra devices NETLIST SIZES"
        "       puctra pole NETLIST BENCH FOLDER"
        "       puctra ringdown ?WAVEFORM?"
        "       puctra views SIZES FOLDER ?LIMITS?"
        "       puctra probe PYTHON DATASHEET FOLDER"
        "       puctra datasheet DATASHEET CONFIG TESTBENCHES DECKS NETLIST FOLDER ?JOBS?"
        "       puctra agreement DATASHEET CONFIG FOLDER SIGNOFF_FIGURES"
        "       puctra loads NETLIST WIRING SIZES FOLDER"
        "       puctra shift EXTRACTED SIZES LIMITS FIGURES"
        "       puctra wires NETLIST SPEC"
        "       puctra lef LEF PORT_TABLE"} \n]
}

proc puctra::main {argv} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command {
        paper {
            if {[llength $arguments] != 0} { error [usage] }
            puts [join [paper_case] \n]
        }
        chart {
            if {[llength $arguments] ni {1 2}} { error [usage] }
            lassign $arguments folder jobs
            if {$jobs eq ""} { set jobs [exec nproc] }
            puts [join [chart_report $folder $jobs] \n]
        }
        tables {
            if {[lindex $arguments 0] eq "--summary"} {
                if {[llength $arguments] != 2} { error [usage] }
                puts [join [tables_summary [lindex $arguments 1]] \n]
                return
            }
            if {[llength $arguments] ni {1 2}} { error [usage] }
            lassign $arguments folder jobs
            if {$jobs eq ""} { set jobs [exec nproc] }
            puts [join [tables_report $folder $jobs] \n]
        }
        size {
            if {[llength $arguments] != 4} { error [usage] }
            puts [join [size_command {*}$arguments] \n]
        }
        sweep {
            if {[llength $arguments] ni {4 5}} { error [usage] }
            puts [sweep_command {*}$arguments]
        }
        compare {
            if {[llength $arguments] != 8} { error [usage] }
            lassign $arguments predictions pole ota_netlist ota_bench netlist bench ringdown folder
            lassign [compare_report $predictions $pole $ota_netlist $ota_bench [file join $folder ota]] lines ota
            puts [join $lines \n]
            puts [join [compare_block $predictions $ota $netlist $bench $ringdown [file join $folder block]] \n]
        }
        node {
            if {[llength $arguments] != 4} { error [usage] }
            puts [join [node_report {*}$arguments] \n]
        }
        point {
            if {[llength $arguments] != 5} { error [usage] }
            puts [join [point_report {*}$arguments] \n]
        }
        subckt {
            if {[llength $arguments] != 2} { error [usage] }
            lassign $arguments netlist symbol
            puts [check_subckt $netlist $symbol]
        }
        devices {
            if {[llength $arguments] != 2} { error [usage] }
            puts [check_devices {*}$arguments]
        }
        pole {
            if {[llength $arguments] != 3} { error [usage] }
            puts [join [pole_report {*}$arguments] \n]
        }
        ringdown {
            if {[llength $arguments] > 1} { error [usage] }
            puts [join [ringdown_report {*}$arguments] \n]
        }
        views {
            if {[llength $arguments] ni {2 3}} { error [usage] }
            lassign $arguments sizes folder limits
            puts [views_report $sizes $folder]
            if {$limits ne ""} { puts [datasheet_report $sizes $limits $folder] }
        }
        probe {
            if {[llength $arguments] != 3} { error [usage] }
            puts [join [probe_report {*}$arguments] \n]
        }
        datasheet {
            if {[llength $arguments] ni {6 7}} { error [usage] }
            lassign $arguments datasheet config testbenches decks netlist folder jobs
            if {$jobs eq ""} { set jobs [exec nproc] }
            puts [datasheet_command $datasheet $config $testbenches $decks $netlist $folder $jobs]
        }
        agreement {
            if {[llength $arguments] != 4} { error [usage] }
            puts [join [agreement_report {*}$arguments] \n]
        }
        loads {
            if {[llength $arguments] != 4} { error [usage] }
            puts [join [loads_report {*}$arguments] \n]
        }
        shift {
            if {[llength $arguments] != 4} { error [usage] }
            puts [join [shift_report {*}$arguments] \n]
        }
        wires {
            if {[llength $arguments] != 2} { error [usage] }
            puts [join [wires_report {*}$arguments] \n]
        }
        lef {
            if {[llength $arguments] != 2} { error [usage] }
            lassign $arguments lef table
            puts [join [lef_report $lef $table [file rootname [file tail $lef]]] \n]
        }
        default { error [usage] }
    }
}
