# FILES
proc puctra::read_text {path what} {
    if {![file readable $path]} { error "cannot read $what $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A variable that a Tcl file sets, read in a safe interpreter so the file can run no command
# that touches the machine.
proc puctra::read_setting {path what name} {
    set text [read_text $path $what]
    set child [interp create -safe]
    try {
        if {[catch {$child eval $text} message]} { error "$path does not evaluate: $message" }
        if {![$child eval [list info exists $name]]} { error "$path does not set $name" }
        return [$child eval [list set $name]]
    } finally {
        interp delete $child
    }
}

# Dicts of numbers as a Tcl file that read_setting reads back, one variable each.
proc puctra::settings_text {writer sets} {
    set lines [list "# written by $writer"]
    dict for {name values} $sets {
        lappend lines "set $name \[dict create \\"
        dict for {key value} $values {
            if {$key eq "warnings"} { continue }
            lappend lines [format "    %-20s %.6g \\" $key $value]
        }
        lappend lines "\]"
    }
    return [join $lines \n]
}

proc puctra::write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# SPICE READING
# Logical lines of a SPICE file, continuations joined, comments and blank lines dropped.
proc puctra::spice_lines {path {what netlist}} {
    set lines {}
    foreach raw [split [read_text $path $what] \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation line before any statement" }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# The statements of one subcircuit as {ports statements}, each statement a list of its words.
proc puctra::subcircuit_statements {path cell what} {
    set inside 0
    set found 0
    set ports {}
    set statements {}
    foreach line [spice_lines $path $what] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[string match .ends* $first]} { set inside 0; continue }
        if {$inside} { lappend statements $words }
    }
    if {!$found} { error "$path has no subcircuit $cell" }
    list $ports $statements
}

# The key of the greatest magnitude in a dict of errors, or "" for an empty dict.
proc puctra::worst_key {errors} {
    set worst ""
    dict for {key error} $errors {
        if {$worst eq "" || abs($error) > abs([dict get $errors $worst])} { set worst $key }
    }
    return $worst
}

# A SPICE number with an optional scale suffix, such as 2p, 1.5e-15 or 3meg.
proc puctra::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $lower -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    foreach {name scale} $scales {
        if {[string match ${name}* $suffix]} { return [expr {$mantissa * $scale}] }
    }
    error "not a number: $text"
}

# SUBCIRCUIT HEADER
# Pin names of an xschem symbol, in the order of its pin boxes.
proc puctra::symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path symbol] \n] {
        if {[regexp {^B 5 .*\{.*\mname=([^ \}]+)} $line -> name]} { lappend pins $name }
    }
    if {![llength $pins]} { error "symbol $path has no pins" }
    return $pins
}

# The first statement of a cell netlist must be its .subckt line, with the symbol's pins in order.
proc puctra::check_subckt {netlist symbol} {
    set cell [file rootname [file tail $symbol]]
    set pins [symbol_pins $symbol]
    set lines [spice_lines $netlist]
    if {![llength $lines]} { error "$netlist has no statements" }

    set first [lindex $lines 0]
    if {[string tolower [lindex $first 0]] ne ".subckt"} {
        error "$netlist opens with '[string range $first 0 40]', not .subckt $cell"
    }
    if {[lindex $first 1] ne $cell} {
        error "$netlist opens subcircuit [lindex $first 1], not $cell"
    }
    set ports [lsearch -all -inline -not -glob [lrange $first 2 end] *=*]
    if {$ports ne $pins} {
        error "$netlist ports are '$ports', the symbol's pins are '$pins'"
    }
    return "$cell: .subckt with ports $ports"
}
