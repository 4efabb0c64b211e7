# RINGDOWN BENCH
# The file is the one that benches/ringdown.spice writes with wrdata.
namespace eval puctra {
    variable ringdown_file ringdown.txt
    variable ringdown_cycles 20
}

# WAVEFORM
# Lines of time and differential output, as ngspice's wrdata writes them.
proc puctra::read_waveform {path} {
    set times {}
    set values {}
    set row 0
    foreach line [split [read_text $path waveform] \n] {
        incr row
        if {[string trim $line] eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![decimal [lindex $words 0]] || ![decimal [lindex $words 1]]} {
            error "$path line $row is not a time and a value: '[string trim $line]'"
        }
        lassign $words time value
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path line $row goes back in time, to $time"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {![llength $times]} { error "$path holds no samples" }
    return [list $times $values]
}

# ENVELOPE FIT
# Each cycle runs from one rising zero crossing to the next, and its amplitude is half the swing
# from its lowest to its highest sample, so a small offset cancels. ln(amplitude) is fitted
# against the start of each cycle, and the envelope goes as exp(-rate t).
proc puctra::ringdown_fit {times values cycles} {
    set crossings {}
    set indices {}
    for {set index 1} {$index < [llength $values]} {incr index} {
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {$before < 0 && $after >= 0} {
            set start [lindex $times $index-1]
            set stop [lindex $times $index]
            lappend crossings [expr {$start + ($stop - $start) * $before / ($before - $after)}]
            lappend indices $index
        }
        if {[llength $crossings] > $cycles} { break }
    }
    if {[llength $crossings] <= $cycles} {
        error "the waveform holds [expr {max([llength $crossings] - 1, 0)}] whole cycles after the burst, fewer than $cycles"
    }

    # peaks of each cycle
    # A cycle under a millionth of the largest sample fails the fit. The resonator's transient
    # settles into rounding noise near 1e-9 of its burst, and a decay that reached the noise would
    # read as a higher Q.
    set largest [tcl::mathfunc::max {*}[lmap value [lrange $values 0 [lindex $indices end]] { expr {abs($value)} }]]
    set starts [lrange $crossings 0 end-1]
    set logarithms {}
    set cycle 0
    foreach first [lrange $indices 0 end-1] next [lrange $indices 1 end] {
        incr cycle
        set swing [lrange $values $first [expr {$next - 1}]]
        set amplitude [expr {([tcl::mathfunc::max {*}$swing] - [tcl::mathfunc::min {*}$swing]) / 2.0}]
        if {$amplitude < 1e-6 * $largest} {
            error [format "cycle %d after the burst swings %.3g, under a millionth of the largest sample %.3g" \
                $cycle $amplitude $largest]
        }
        lappend logarithms [expr {log($amplitude)}]
    }

    # least squares line
    set count [llength $starts]
    set mean_time [expr {[tcl::mathop::+ {*}$starts] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logarithms] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach time $starts logarithm $logarithms {
        set covariance [expr {$covariance + ($time - $mean_time) * ($logarithm - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    set rate [expr {-$covariance / $variance}]

    # frequency and Q
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    set ringing [expr {$cycles / $span}]

    # An envelope that falls by less than 0.1% over the cycles counts as flat. It is given the
    # negative Q of a growth at that rate, so that it fails a window as growth does, and never
    # reads as a large Q or as a division by zero.
    set least [expr {-log(0.999) / $span}]
    if {$rate < $least} { set rate [expr {min($rate, -$least)}] }

    # The crossings give the ringing frequency, and Q = pi f0 / rate holds for the natural frequency
    # f0, where (2 pi f0)^2 = (2 pi f_ring)^2 + rate^2.
    set natural [expr {hypot($ringing, $rate / (2 * acos(-1)))}]
    return [dict create q_decay [expr {acos(-1) * $natural / $rate}] f_ring_khz [expr {$ringing / 1e3}]]
}

# REPORT
# Without a file, the waveform is the one that the ringdown bench writes in signoff's run folder.
proc puctra::ringdown_figures {{path ""} {cycles ""}} {
    variable ringdown_file
    variable ringdown_cycles
    if {$cycles eq ""} { set cycles $ringdown_cycles }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "SIGNOFF_DIR is not set, so name the waveform file" }
        set path [file join $::env(SIGNOFF_DIR) $ringdown_file]
    }
    lassign [read_waveform $path] times values
    return [ringdown_fit $times $values $cycles]
}

proc puctra::ringdown_report {{path ""}} {
    set figures [ringdown_figures $path]
    return [list [format "q_decay = %.6g" [dict get $figures q_decay]] \
        [format "f_ring_khz = %.6g" [dict get $figures f_ring_khz]]]
}
