# LEF PIN TYPES
# A place-and-route flow takes a macro's supplies from USE POWER and USE GROUND, and a pin
# without USE is a signal pin by the LEF standard. Every pin's DIRECTION and USE are held to the
# block's port table.
namespace eval puctra {
    variable lef_directions {input output inout}
    variable lef_uses {signal analog power ground clock}
}

# PORT TABLE
# The first table under the heading "## Ports", as {port {direction D use U}}. A row may name
# several ports, separated by commas.
proc puctra::port_table {path} {
    variable lef_directions
    variable lef_uses
    set lines [split [read_text $path "port table"] \n]
    set heading [lsearch -exact $lines "## Ports"]
    if {$heading < 0} { error "$path has no section \"## Ports\"" }

    set rows {}
    set started 0
    foreach line [lrange $lines $heading+1 end] {
        if {[string match "#*" $line]} { break }
        if {![string match "|*" $line]} {
            if {$started} { break }
            continue
        }
        set started 1
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
    }
    if {[llength $rows] < 3} { error "$path has no port table under \"## Ports\"" }

    set columns [lindex $rows 0]
    foreach name {port direction use} {
        set column($name) [lsearch -exact $columns $name]
        if {$column($name) < 0} { error "$path: the port table has no column \"$name\"" }
    }
    if {![regexp {^[-| :]+$} [join [lindex $rows 1] |]]} { error "$path: the port table's second line is not a rule" }

    set ports {}
    foreach row [lrange $rows 2 end] {
        if {[llength $row] != [llength $columns]} { error "$path: the port table's row '[join $row { | }]' does not parse" }
        set direction [lindex $row $column(direction)]
        set use [lindex $row $column(use)]
        if {$direction ni $lef_directions} { error "$path: '$direction' is not a LEF direction" }
        if {$use ni $lef_uses} { error "$path: '$use' is not a LEF use" }
        foreach port [split [lindex $row $column(port)] ,] {
            set port [string trim $port]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} { error "$path: '$port' is not a port name" }
            if {[dict exists $ports $port]} { error "$path names $port twice in the port table" }
            dict set ports $port [dict create direction $direction use $use]
        }
    }
    return $ports
}

# LEF READING
# Each pin of the macro as {pin {direction D use U}}, a value empty where the pin has no such
# statement. Magic writes one statement a line, so a line that is neither a statement ending in a
# semicolon, nor opens or ends a block, nor is a comment, fails.
proc puctra::lef_pins {path macro} {
    set pins {}
    set blocks {}
    set found 0
    set number 0
    foreach line [split [read_text $path LEF] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} { continue }
        set first [lindex $words 0]
        set where [lindex $blocks end]
        set garbled "$path line $number: '[string trim $line]' does not parse"

        if {$first eq "END"} {
            if {![llength $blocks]} {
                if {$words ne "END LIBRARY"} { error $garbled }
                continue
            }
            lassign $where kind name
            if {[llength $words] != ($name eq "" ? 1 : 2) || [lindex $words 1] ne $name} { error $garbled }
            set blocks [lrange $blocks 0 end-1]
            continue
        }
        if {[lindex $words end] eq ";"} {
            if {[lindex $where 0] eq "PIN" && [lindex $blocks 0 1] eq $macro && $first in {DIRECTION USE}} {
                if {[llength $words] != 3} { error $garbled }
                set key [string tolower $first]
                set pin [lindex $where 1]
                if {[dict get $pins $pin $key] ne ""} { error "$path line $number: $pin has a second $first" }
                dict set pins $pin $key [string tolower [lindex $words 1]]
            }
            continue
        }

        # blocks
        switch -- $first {
            MACRO {
                if {[llength $words] != 2 || [llength $blocks]} { error $garbled }
                lappend blocks [list MACRO [lindex $words 1]]
                if {[lindex $words 1] eq $macro} { set found 1 }
            }
            PIN {
                if {[llength $words] != 2 || [lindex $where 0] ne "MACRO"} { error $garbled }
                set pin [lindex $words 1]
                lappend blocks [list PIN $pin]
                if {[lindex $where 1] ne $macro} { continue }
                if {[dict exists $pins $pin]} { error "$path line $number: $macro has a second pin $pin" }
                dict set pins $pin [dict create direction "" use ""]
            }
            PORT - OBS {
                if {[llength $words] != 1} { error $garbled }
                lappend blocks [list $first ""]
            }
            default { error $garbled }
        }
    }
    if {[llength $blocks]} { error "$path ends inside [join [lindex $blocks end]]" }
    if {!$found} { error "$path has no macro $macro" }
    return $pins
}

# VERDICT
# A pin without USE is a signal pin, as the standard reads it. A pin without DIRECTION misses,
# since the standard gives it no default.
proc puctra::lef_pin_misses {pins ports} {
    set misses {}
    dict for {port expected} $ports {
        if {![dict exists $pins $port]} {
            lappend misses "$port has no pin"
            continue
        }
        set direction [dict get $pins $port direction]
        set use [dict get $pins $port use]
        set wanted_direction [dict get $expected direction]
        set wanted_use [dict get $expected use]
        if {$direction eq ""} {
            lappend misses "$port has no DIRECTION where the port table has $wanted_direction"
        } elseif {$direction ne $wanted_direction} {
            lappend misses "$port has DIRECTION [string toupper $direction] where the port table has $wanted_direction"
        }
        if {$use eq "" && $wanted_use ne "signal"} {
            lappend misses "$port has no USE, which reads as SIGNAL, where the port table has $wanted_use"
        } elseif {$use ne "" && $use ne $wanted_use} {
            lappend misses "$port has USE [string toupper $use] where the port table has $wanted_use"
        }
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $ports $pin]} { lappend misses "$pin is a pin that the port table does not name" }
    }
    return $misses
}

proc puctra::lef_report {lef_path table_path macro} {
    set ports [port_table $table_path]
    set pins [lef_pins $lef_path $macro]
    set misses [lef_pin_misses $pins $ports]
    if {[llength $misses]} { error "$lef_path misses the port table of $table_path:\n[join $misses \n]" }
    set lines [list "$macro: every pin of $lef_path has the port table's direction and use"]
    dict for {port expected} $ports {
        lappend lines [format "%-6s DIRECTION %-6s USE %s" $port [string toupper [dict get $expected direction]] \
            [string toupper [dict get $expected use]]]
    }
    return $lines
}
