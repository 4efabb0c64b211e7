# THE NGSPICE PATH
# Each run is the bench deck that signoff runs, closed by the block that CACE adds to its
# template, in a folder of its own as CACE keeps its runs. A run that fails marks only its own
# parameter, and every other run still goes.
proc puctra::ngspice_datasheet {sheet decks netlist folder jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs '$jobs' is not a count" }
    set templates [file normalize [file join $folder templates]]
    set library [file join $templates corners.lib]
    if {![file isfile $library]} { error "$library is missing; the datasheet sources are written first" }
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} { error "the design netlist $netlist is missing" }
    set spinit [kit_spinit]
    set may_fail [read_may_fail $templates]

    # decks of every run
    # The runs of an earlier call are cleared first, since a waveform left in a run folder would
    # be read as this run's.
    set root [file join $folder ngspice]
    file delete -force $root
    set benches {}
    set runs {}
    dict for {name parameter} [dict get $sheet parameters] {
        set template [dict get $parameter template]
        if {![dict exists $benches $template]} { dict set benches $template [bench_lines $decks $template] }
        if {![dict exists $may_fail [file rootname $template]]} {
            error "$templates/may_fail.txt has no line for [file rootname $template]"
        }
        set index 0
        foreach conditions [dict get $parameter condition_sets] {
            set run [file join $root $name run_$index]
            file mkdir $run
            file copy $spinit [file join $run .spiceinit]
            set block [filled_block [dict merge $conditions [dict create templates $templates DUT_path $netlist]]]
            set deck [file join $run [file rootname $template].spice]
            write_text $deck [join [concat [dict get $benches $template] $block .end] \n]
            lappend runs [list $name $run $deck]
            incr index
        }
    }

    # figures of every run
    set ran [run_decks [lmap run $runs { lindex $run 2 }] $jobs]
    set values {}
    set errors {}
    foreach run $runs {
        lassign $run name path deck
        lassign [dict get $ran $deck] failure output
        write_text [file rootname $deck].out $output
        if {$failure ne ""} {
            dict lappend errors $name $failure
        } elseif {[catch {run_figures $path "$output\n[read_text [file rootname $deck].err {ngspice messages}]" \
            [dict get $sheet parameters $name figure] [dict get $may_fail [file rootname [file tail $deck]]]} found]} {
            dict lappend errors $name $found
        } else {
            dict set values $name [concat [dict_value $values $name {}] $found]
        }
    }

    # verdicts
    set outcome {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $errors $name] && ![dict exists $values $name]} {
            dict set errors $name [list "$name has no condition set, so nothing ran"]
        }
        if {[dict exists $errors $name]} {
            dict set outcome $name [dict create result ERROR figures {} errors [dict get $errors $name]]
            continue
        }
        set found [dict get $values $name]
        dict set outcome $name [dict create result [limits_verdict [dict get $parameter limits] $found] \
            figures [dict create [dict get $parameter figure] $found]]
    }
    return $outcome
}

proc puctra::kit_spinit {} {
    set path [file join [kit_root] libs.tech ngspice spinit]
    if {![file isfile $path]} { error "the kit has no ngspice init file at $path" }
    return $path
}

# ngspice sets up every circuit on two threads unless num_threads says otherwise, and
# OMP_NUM_THREADS does not change that, so a deck that does not ask for one thread is refused.
proc puctra::bench_lines {decks template} {
    if {![regexp {^(.+)_tb\.sch$} $template -> bench]} { error "template $template is not named BENCH_tb.sch" }
    set path [file join $decks $bench.spice]
    if {![file isfile $path]} { error "template $template has no deck $path" }
    set lines [split [string trimright [read_text $path "bench deck"]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} { error "$path does not end with .end" }
    if {[lsearch -regexp $lines {^\s*set\s+num_threads\s*=\s*1\s*$}] < 0} { error "$path does not set num_threads=1" }
    return [lrange $lines 0 end-1]
}

# RUNS
# Each deck's failure is kept beside its output instead of ending the batch. Returns
# deck -> {failure output}, the failure empty for a run that exited 0.
proc puctra::run_decks {decks jobs} {
    variable batch
    variable output
    run_all $decks $jobs
    set ran {}
    foreach deck $decks {
        dict set ran $deck [list [dict_value $batch(failures) $deck ""] $output($deck)]
    }
    return $ran
}

# A run is void as void_line says. The ringdown fit is read through the lines that puctra
# ringdown prints, so that its figures round as they do for CACE and signoff.
# Every value printed for the figure is kept, as CACE keeps all that figures.py returns, so the
# ota bench's dc_gain_db, printed by its meas and again by print, counts twice on both paths.
proc puctra::run_figures {run output figure measures} {
    variable ringdown_file
    set void [void_line $output $measures]
    if {$void ne ""} { error "$run: ngspice said '$void'" }
    if {[catch {printed_series $output} series]} { error "$run: $series" }
    set waveform [file join $run $ringdown_file]
    if {[file exists $waveform]} {
        if {[catch {printed_series [join [ringdown_report $waveform] \n]} fitted]} {
            error "$run: the ringdown fit failed: $fitted"
        }
        dict for {name found} $fitted {
            foreach value $found { dict lappend series $name $value }
        }
    }
    if {![dict exists $series $figure]} { error "$run printed no $figure" }
    return [dict get $series $figure]
}
