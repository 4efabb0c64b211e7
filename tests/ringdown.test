namespace eval ringdown_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable cases [file join [testsDirectory] cases]

    proc folder {name} {
        variable root
        set folder [file join $root build tests ringdown $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # The tank deck with its Q set, run by ngspice in a folder of its own, where it writes the
    # waveform as the bench does in signoff's run folder.
    proc ring_tank {name q} {
        variable cases
        set lines [split [string trimright [puctra::read_text [file join $cases ringdown_tank.spice] "tank deck"]] \n]
        set index [lsearch -regexp $lines {^\.param q=}]
        if {$index < 0} { error "the tank deck sets no q" }
        set lines [lreplace $lines $index $index ".param q=$q"]
        set lines [lreplace $lines 0 0 "* written by tests/ringdown.test from tests/cases/ringdown_tank.spice, Q $q"]

        set folder [folder $name]
        run_deck [file join $folder tank.spice] $lines
        return [file join $folder ringdown.txt]
    }

    proc measure {name q} {
        return [puctra::ringdown_figures [ring_tank $name $q]]
    }

    # ngspice runs in the deck's folder, since the deck writes its waveform there.
    proc run_deck {deck lines} {
        puctra::write_text $deck [join $lines \n]
        set here [pwd]
        cd [file dirname $deck]
        try {
            if {[catch {exec ngspice -b [file tail $deck] 2> [file rootname [file tail $deck]].err} output]} {
                error "ngspice failed on $deck: [lindex [split $output \n] end]"
            }
        } finally {
            cd $here
        }
        return [puctra::checked_output $deck $output]
    }

    # The committed ringdown bench, run on a stand-in cell with its .param lines set as given,
    # with the tuned ibias that it prints and the figures of its waveform.
    proc run_bench {name stand_in {parameters {}}} {
        variable root
        set bench [split [string trimright [puctra::read_text [file join $root benches ringdown.spice] bench]] \n]
        if {[string trim [lindex $bench end]] ne ".end"} { error "benches/ringdown.spice does not end with .end" }
        set bench [puctra::with_parameters $bench $parameters benches/ringdown.spice]

        set folder [folder $name]
        set output [run_deck [file join $folder bench.spice] [list \
            "* written by tests/ringdown.test from benches/ringdown.spice, stand-in $name" \
            {*}[lrange $bench 1 end-1] ".param vdd=1.8" \
            ".subckt puctra_resonator vdd vss ibias vcm inp inn outp outn" {*}$stand_in .ends .end]]
        set figures [puctra::ringdown_figures [file join $folder ringdown.txt]]
        dict set figures ibias_tuned_na [puctra::printed [puctra::printed_values $output] ibias_tuned_na]
        return $figures
    }

    # The ideal gyrator of tests/ac.test, with f0 proportional to the ibias current and a peak
    # gain of 1. A negative Q puts its pole pair in the right half-plane, with the same AC
    # magnitude as its mirror.
    proc gyrator {f0_khz q} {
        set gm "[expr {2 * acos(-1) * $f0_khz * 1e3 * 1e-12 / 100e-9}] * i(Vsense)"
        set drive "(V(b_p) - V(b_n) - (V(outp) - V(outn) - V(inp) + V(inn)) / $q)"
        return [list "Vsense ibias sense 0" "Rsense sense vss 1meg" \
            "Bp vss outp I = $gm * $drive" "Bn vss outn I = -$gm * $drive" \
            "Bb_p vss b_p I = -$gm * (V(outp) - V(outn))" "Bb_n vss b_n I = $gm * (V(outp) - V(outn))" \
            "Cp outp vss 2p" "Cn outn vss 2p" "Cb_p b_p vss 2p" "Cb_n b_n vss 2p" \
            "Rp outp vcm 1t" "Rn outn vcm 1t" "Rb_p b_p vcm 1t" "Rb_n b_n vcm 1t"]
    }

    # A ringing at a natural frequency of 100 kHz with the envelope exp(-rate t), sampled every
    # 50 ns over the given number of cycles.
    proc ringing {rate cycles} {
        set natural [expr {2 * acos(-1) * 100e3}]
        set angular [expr {sqrt($natural ** 2 - $rate ** 2)}]
        set times {}
        set values {}
        for {set step 0} {$step <= $cycles * 200} {incr step} {
            set time [expr {$step * 50e-9}]
            lappend times $time
            lappend values [expr {exp(-$rate * $time) * sin($angular * $time + 1.0)}]
        }
        return [list $times $values]
    }

    proc near {value expected tolerance} {
        return [expr {abs($value / $expected - 1) < $tolerance}]
    }

    proc in_window {q} {
        return [expr {$q >= 8 && $q <= 12.5}]
    }

    proc command {args} {
        variable root
        exec {*}$args [file join $root tool puctra] ringdown
    }

    # FIT ON BUILT WAVEFORMS
    # Q = pi f0 / rate, so Q 10 at 100 kHz decays at pi * 1e4 per second.
    test fit-q-ten {a built ringing of Q 10 is read within 0.2%} -body {
        set figures [puctra::ringdown_fit {*}[ringing [expr {acos(-1) * 1e4}] 25] 20]
        list [near [dict get $figures q_decay] 10 0.002] [near [dict get $figures f_ring_khz] 99.875 0.001]
    } -result {1 1}

    test fit-growing {a built growth gives a negative Q} -body {
        near [dict get [puctra::ringdown_fit {*}[ringing [expr {-acos(-1) * 1e4}] 25] 20] q_decay] -10 0.002
    } -result 1

    # A flat envelope takes the Q of a growth of 0.1% over the 20 cycles, near -62800.
    test fit-flat {a built flat envelope gives a negative Q outside the window} -body {
        set q [dict get [puctra::ringdown_fit {*}[ringing 0.0 25] 20] q_decay]
        list [expr {$q < 0}] [in_window $q] [format %.0f [expr {round($q / 100) * 100}]]
    } -result {1 0 -62800}

    test fit-short {fewer than 20 cycles fail} -body {
        puctra::ringdown_fit {*}[ringing [expr {acos(-1) * 1e4}] 15] 20
    } -returnCodes error -result {the waveform holds 14 whole cycles after the burst, fewer than 20}

    # With Q 3 the envelope falls by exp(-20 pi / 3) over 20 cycles, past a millionth.
    test fit-below-rounding {a decay that falls under a millionth of its start fails} -body {
        puctra::ringdown_fit {*}[ringing [expr {acos(-1) * 1e5 / 3}] 25] 20
    } -returnCodes error -match glob -result {cycle * after the burst swings *, under a millionth of the largest sample *}

    # TANKS IN NGSPICE
    test tank-q-ten {a tank of Q 10 is read within 1%} -body {
        set figures [measure q_10 10]
        list [near [dict get $figures q_decay] 10 0.01] [near [dict get $figures f_ring_khz] 99.875 0.001]
    } -result {1 1}

    test tank-above-8 {Q just above 8 is in the window} -body {
        in_window [dict get [measure q_8.05 8.05] q_decay]
    } -result 1

    test tank-below-8 {Q just below 8 is not} -body {
        in_window [dict get [measure q_7.95 7.95] q_decay]
    } -result 0

    test tank-below-12.5 {Q just below 12.5 is in the window} -body {
        in_window [dict get [measure q_12.45 12.45] q_decay]
    } -result 1

    test tank-above-12.5 {Q just above 12.5 is not} -body {
        in_window [dict get [measure q_12.55 12.55] q_decay]
    } -result 0

    # A negative R of Q -10 grows the oscillation at the rate that Q 10 decays.
    test tank-growing {a tank with negative resistance gives a negative Q} -body {
        near [dict get [measure growing -10] q_decay] -10 0.01
    } -result 1

    test tank-lossless {a tank without loss gives a negative Q outside the window} -body {
        set q [dict get [measure lossless 1e12] q_decay]
        list [expr {$q < 0}] [in_window $q]
    } -result {1 0}

    test tank-overdamped {a tank that does not ring fails} -body {
        measure overdamped 0.4
    } -returnCodes error -match glob -result {the waveform holds * whole cycles after the burst, fewer than 20}

    # BENCH ON AN IDEAL GYRATOR
    # At 80 kHz for 100 nA, the hand value of the tuned ibias is 125 nA.
    test bench-q-ten {the bench tunes the gyrator and reads its Q of 10 within 1%} -body {
        set figures [run_bench q_10 [gyrator 80 10]]
        list [near [dict get $figures ibias_tuned_na] 125 0.005] [near [dict get $figures q_decay] 10 0.01] \
            [near [dict get $figures f_ring_khz] 99.875 0.005]
    } -result {1 1 1}

    test bench-right-half-plane {a gyrator of Q -10 tunes as Q 10 does but gives a negative Q} -body {
        set figures [run_bench q_minus_10 [gyrator 80 -10]]
        list [near [dict get $figures ibias_tuned_na] 125 0.005] [near [dict get $figures q_decay] -10 0.01]
    } -result {1 1}

    # From 200 nA in 60 nA to 600 nA, a stand-in at 160 kHz for 100 nA is tuned to 400 kHz at the
    # hand value of 250 nA. The waveform starts five cycles of 400 kHz into the run and keeps 25
    # cycles of 200 steps. The burst at f0 leaves 3.7 mV, and one at 100 kHz leaves under a tenth
    # of that.
    test bench-point {the bench follows the parameters for its f0, starting ibias and tuning range} -body {
        variable root
        set figures [run_bench point_400k [gyrator 160 10] {ibias_na 200 f0_hz 400e3 ibias_low_na 60 ibias_high_na 600}]
        lassign [puctra::read_waveform [file join $root build tests ringdown point_400k ringdown.txt]] times values
        list [near [dict get $figures ibias_tuned_na] 250 0.005] [near [dict get $figures q_decay] 10 0.01] \
            [near [dict get $figures f_ring_khz] 399.5 0.005] [near [lindex $times 0] 12.5e-6 0.001] \
            [near [lindex $times end] 75e-6 1e-6] [llength $times] \
            [expr {[tcl::mathfunc::max {*}[lmap value $values { expr {abs($value)} }]] > 2.5e-3}]
    } -result {1 1 1 1 1 5001 1}

    # WAVEFORM FILES
    test waveform-missing {a missing waveform fails} -body {
        puctra::ringdown_figures [file join $cases absent.txt]
    } -returnCodes error -match glob -result {cannot read waveform *absent.txt}

    test waveform-nan {a value that is not a number fails} -body {
        puctra::ringdown_figures [file join $cases ringdown_nan.txt]
    } -returnCodes error -match glob -result {*ringdown_nan.txt line 3 is not a time and a value: '5.01124390e-05 -nan'}

    test waveform-cut {a line cut short fails} -body {
        puctra::ringdown_figures [file join $cases ringdown_cut.txt]
    } -returnCodes error -match glob -result {*ringdown_cut.txt line 3 is not a time and a value: '5.01124390e-05'}

    test waveform-empty {a waveform without samples fails} -body {
        set path [file join [folder empty] ringdown.txt]
        close [open $path w]
        puctra::ringdown_figures $path
    } -returnCodes error -match glob -result {*ringdown.txt holds no samples}

    test waveform-backwards {time that goes back fails} -body {
        set path [file join [folder backwards] ringdown.txt]
        puctra::write_text $path "1e-6 0.1\n2e-6 0.2\n1.5e-6 0.3"
        puctra::ringdown_figures $path
    } -returnCodes error -match glob -result {*ringdown.txt line 3 goes back in time, to 1.5e-6}

    # COMMAND
    test command-signoff-folder {the command reads the waveform in SIGNOFF_DIR and prints both figures} -body {
        set folder [file dirname [ring_tank command 10]]
        set figures [puctra::printed_values [command env SIGNOFF_DIR=$folder]]
        list [lsort [dict keys $figures]] [near [dict get $figures q_decay] 10 0.01]
    } -result {{f_ring_khz q_decay} 1}

    test command-no-folder {without a file or SIGNOFF_DIR the command fails} -body {
        command env -u SIGNOFF_DIR
    } -returnCodes error -result {puctra: SIGNOFF_DIR is not set, so name the waveform file}

    test command-exit {a garbled waveform exits non-zero} -body {
        catch {exec [file join $root tool puctra] ringdown [file join $cases ringdown_nan.txt]} message options
        set code [dict get $options -errorcode]
        list [lindex $code 0] [lindex $code end]
    } -result {CHILDSTATUS 1}
}
