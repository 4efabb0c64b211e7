namespace eval point_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]

    proc folder {name} {
        variable root
        set folder [file join $root build tests point $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # LIMITS
    # Predictions of 100 kHz and Q 10 at 100 nA, against simulated figures with one changed.
    variable block {ibias_na 100 f0_khz 100 f0_at_ibias_khz 100 q_at_f0 10 ibias_tuned_na 100 idd_ua 2}

    proc comparison {changes} {
        variable block
        set figures [dict merge {f0_at_100n_khz 100 q_100k 10 ibias_tuned_na 100 idd_ua 2 q_decay 10 f_ring_khz 99.875} $changes]
        return [puctra::point_comparison $block $figures]
    }

    proc misses {changes} {
        return [lindex [comparison $changes] 1]
    }

    test limit-f0-inside {f0 14.9% over the simulated figure passes} -body {
        llength [misses {f0_at_100n_khz 87.032}]
    } -result 0

    test limit-f0-outside {f0 15.1% over the simulated figure misses} -body {
        misses {f0_at_100n_khz 86.88}
    } -result {{f0 at 100 nA, kHz predicted 100 is 1.151 times the simulated 86.88, outside 15%}}

    test limit-q-inside {Q 14.9% under the simulated figure passes} -body {
        llength [misses {q_100k 11.751}]
    } -result 0

    test limit-q-outside {Q 15.1% under the simulated figure misses} -body {
        misses {q_100k 11.779}
    } -result {{Q at 100 kHz predicted 10 is 0.849 times the simulated 11.78, outside 15%}}

    test no-limit {the tuned ibias and the supply current at twice the prediction are reported and pass} -body {
        lassign [comparison {ibias_tuned_na 50 idd_ua 1}] lines misses
        list [lrange $lines 2 3] $misses
    } -result {{{ibias tuned to 100 kHz, nA: predicted 100, simulated 50, ratio 2.000, no limit} {supply current at the tuned ibias, uA: predicted 2, simulated 1, ratio 2.000, no limit}} {}}

    test growing {a ringdown that grows misses} -body {
        misses {q_decay -10}
    } -result {{the ringdown's envelope does not decay, q_decay -10}}

    test garbled {a simulated figure that is not a number fails} -body {
        misses {q_100k nan}
    } -returnCodes error -result {Q at 100 kHz simulated 'nan' is not a positive number}

    # INPUTS
    # Each of these fails before ngspice runs.
    proc predictions {folder block} {
        set path [file join $folder predictions.tcl]
        puctra::write_text $path [puctra::settings_text tests/point.test [dict create block_predictions $block]]
        return $path
    }

    # A copy of a committed bench without its .param line for f0.
    proc without_f0 {folder bench} {
        variable root
        set lines [split [puctra::read_text [file join $root benches $bench] bench] \n]
        set path [file join $folder $bench]
        puctra::write_text $path [join [lsearch -all -inline -not -regexp $lines {^\.param f0_hz=}] \n]
        return $path
    }

    proc point {folder predictions ac ringdown} {
        variable root
        return [puctra::point_report $predictions [file join $root build netlist puctra_resonator.spice] \
            $ac $ringdown $folder]
    }

    test predictions-missing {a missing predictions file fails} -body {
        variable root
        set folder [folder missing]
        point $folder [file join $folder absent.tcl] [file join $root benches ac.spice] [file join $root benches ringdown.spice]
    } -returnCodes error -match glob -result {cannot read predictions *absent.tcl}

    test predictions-older {predictions without f0_khz fail} -body {
        variable root
        variable block
        set folder [folder older]
        point $folder [predictions $folder [dict remove [dict merge $block {vdd_v 1.8}] f0_khz]] \
            [file join $root benches ac.spice] [file join $root benches ringdown.spice]
    } -returnCodes error -match glob -result {*predictions.tcl gives no f0_khz in its block predictions}

    test ac-without-parameter {an ac bench without .param f0_hz fails} -body {
        variable root
        variable block
        set folder [folder ac_without]
        point $folder [predictions $folder [dict merge $block {vdd_v 1.8}]] [without_f0 $folder ac.spice] \
            [file join $root benches ringdown.spice]
    } -returnCodes error -match glob -result {bench *ac.spice sets no .param f0_hz}

    test ringdown-without-parameter {a ringdown bench without .param f0_hz fails before the ac bench runs} -body {
        variable root
        variable block
        set folder [folder ringdown_without]
        set code [catch {point $folder [predictions $folder [dict merge $block {vdd_v 1.8}]] \
            [file join $root benches ac.spice] [without_f0 $folder ringdown.spice]} message]
        list $code [string match {bench *ringdown.spice sets no .param f0_hz} $message] [file exists [file join $folder ac.spice]]
    } -result {1 1 0}

    # PROOF CASE
    # The sized schematic gives f0 of 105.2 kHz at 100 nA and Q of 9.99 at 100 kHz (doc/resonator.md).
    test proof-case {the proof case's figures at 100 kHz} -body {
        variable root
        set folder [folder proof_case]
        set lines [point $folder [file join $root build sizing predictions.tcl] [file join $root benches ac.spice] \
            [file join $root benches ringdown.spice]]
        set figures [puctra::read_setting [file join $folder point.tcl] figures point]
        list [llength $lines] [expr {abs([dict get $figures f0_at_100n_khz] / 105.2 - 1) < 0.002}] \
            [expr {abs([dict get $figures q_100k] / 10.0 - 1) < 0.01}] \
            [expr {abs([dict get $figures q_decay] / [dict get $figures q_100k] - 1) < 0.01}]
    } -result {6 1 1 1}

    test command-usage {the command with four arguments prints its usage} -body {
        variable root
        exec [file join $root tool puctra] point a b c d
    } -returnCodes error -match glob -result {*puctra point PREDICTIONS NETLIST AC_BENCH RINGDOWN_BENCH FOLDER*}
}
