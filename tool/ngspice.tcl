# PRINTED VALUES
# Tcl reads NaN and Inf as doubles, so only a plain decimal form counts as a number.
proc puctra::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc puctra::positive {value} {
    return [expr {[decimal $value] && $value > 0}]
}

# Values printed by ngspice as "name = number", the last one of each name.
proc puctra::printed_values {text} {
    set values {}
    dict for {name series} [printed_series $text] {
        dict set values $name [lindex $series end]
    }
    return $values
}

# Every value of each name, in the order printed.
proc puctra::printed_series {text} {
    set series {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![decimal $value]} { error "ngspice printed '$line', which does not parse" }
            dict lappend series [string tolower $name] $value
        }
    }
    return $series
}

proc puctra::printed {values name} {
    if {![dict exists $values $name]} { error "ngspice printed no value for $name" }
    return [dict get $values $name]
}

# Poles printed by pz as "pole(1) = real,imaginary".
proc puctra::printed_poles {text} {
    set poles {}
    foreach line [split $text \n] {
        if {![regexp {^\s*pole\(([0-9]+)\)\s*=\s*(.*)$} $line -> index value]} { continue }
        set parts [split [string map {" " ""} $value] ,]
        if {[llength $parts] != 2 || ![decimal [lindex $parts 0]] || ![decimal [lindex $parts 1]]} {
            error "ngspice printed '$line', which does not parse"
        }
        lappend poles $parts
    }
    return $poles
}

# RUNS
proc puctra::run_ngspice {deck lines} {
    write_text $deck [join $lines \n]
    return [printed_values [lindex [run_batch [list $deck] 1] 0 0]]
}

proc puctra::checked_output {deck output} {
    write_text [file rootname $deck].out $output
    set notes [read_text [file rootname $deck].err "ngspice messages"]
    foreach line [split "$output\n$notes" \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} { error "ngspice on $deck: $line" }
    }
    return $output
}

# Each deck runs in its own folder, at most jobs at once, one thread each. Returns the checked
# output of every deck in order and the sum of the run times in seconds.
proc puctra::run_batch {decks jobs} {
    variable batch
    variable output
    run_all $decks $jobs
    if {[dict size $batch(failures)]} { error [lindex [dict values $batch(failures)] 0] }

    set outputs [lmap deck $decks { checked_output $deck $output($deck) }]
    return [list $outputs $batch(seconds)]
}

# Every deck runs, and each failure is kept under its deck in batch(failures).
proc puctra::run_all {decks jobs} {
    variable batch
    variable output
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs '$jobs' is not a count" }
    array unset output
    array set batch [list decks $decks next 0 running 0 failures {} seconds 0.0]
    while {$batch(running) < $jobs && $batch(next) < [llength $decks]} {
        start_run
    }
    while {$batch(running) > 0} {
        vwait puctra::batch(running)
    }
}

# A deck that cannot start, in a folder that is gone, fails on its own and the next one starts in
# its place, so that the count of running decks always comes back to zero. stderr goes to its own
# file, since its notes would otherwise break printed lines apart.
proc puctra::start_run {} {
    variable batch
    variable output
    while {$batch(next) < [llength $batch(decks)]} {
        set deck [lindex $batch(decks) $batch(next)]
        incr batch(next)
        set output($deck) ""

        set here [pwd]
        set name [file tail $deck]
        set started [catch {
            cd [file dirname $deck]
            spice_init
            set pipe [open |[list ngspice -b $name 2> [file rootname $name].err] r]
        } message]
        cd $here
        if {$started} {
            dict set batch(failures) $deck "ngspice failed on $deck: $message"
            continue
        }

        incr batch(running)
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list puctra::read_run $pipe $deck [clock milliseconds]]
        return
    }
}

# Without ng_nomodcheck, ngspice checks the kit's model parameters as it loads them and rewrites
# some, such as A2 of the ff pfet bin at L 0.15 um. signoff's runs set it, so ours set it too. A
# folder that already holds a .spiceinit keeps it.
proc puctra::spice_init {} {
    if {![file exists .spiceinit]} { write_text .spiceinit "set ng_nomodcheck" }
}

proc puctra::read_run {pipe deck started} {
    variable batch
    variable output
    append output($deck) [read $pipe]
    if {![eof $pipe]} { return }

    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        dict set batch(failures) $deck "ngspice failed on $deck: [lindex [split $message \n] end]"
    }
    set batch(seconds) [expr {$batch(seconds) + ([clock milliseconds] - $started) / 1000.0}]
    if {$batch(next) < [llength $batch(decks)]} {
        start_run
    }
    incr batch(running) -1
}
