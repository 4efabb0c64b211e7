package require Tcl 8.6
package provide puctra 0.1

namespace eval puctra {
    variable root [file dirname [file normalize [info script]]]
}

source [file join $puctra::root netlist.tcl]
source [file join $puctra::root pole.tcl]

# COMMAND LINE
proc puctra::usage {} {
    return "usage: puctra subckt NETLIST SYMBOL\n       puctra pole NETLIST BENCH FOLDER"
}

proc puctra::main {argv} {
    set command [lindex $argv 0]
    set arguments [lrange $argv 1 end]
    switch -- $command {
        subckt {
            if {[llength $arguments] != 2} { error [usage] }
            lassign $arguments netlist symbol
            puts [check_subckt $netlist $symbol]
        }
        pole {
            if {[llength $arguments] != 3} { error [usage] }
            puts [join [pole_report {*}$arguments] \n]
        }
        default { error [usage] }
    }
}
