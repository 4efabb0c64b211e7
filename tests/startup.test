namespace eval startup_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable figures {ibias_tuned_na startup_us kick_a_mv kick_b_mv cm_a_v cm_b_v settled}

    # The startup crossing is the only measure that may find nothing, and the only one that the
    # startup bench's may_fail should list.
    variable may_fail {startup}

    # The committed startup bench, run on a stand-in cell. A run fails as signoff fails it, on any
    # ngspice error but the startup crossing, and on a figure printed twice.
    proc run_bench {name stand_in} {
        variable root
        variable figures
        variable may_fail
        set bench [split [string trimright [puctra::read_text [file join $root benches startup.spice] bench]] \n]
        if {[string trim [lindex $bench end]] ne ".end"} { error "benches/startup.spice does not end with .end" }

        set folder [file join $root build tests startup $name]
        file mkdir $folder
        set deck [file join $folder bench.spice]
        puctra::write_text $deck [join [list "* written by tests/startup.test from benches/startup.spice, stand-in $name" \
            {*}[lrange $bench 1 end-1] ".param vdd=1.8" \
            ".subckt puctra_resonator vdd vss ibias vcm inp inn outp outn" {*}$stand_in .ends .end] \n]

        set messages [file join $folder bench.err]
        if {[catch {exec ngspice -b $deck 2> $messages} output]} {
            error "ngspice failed on $deck: [lindex [split $output \n] end]"
        }
        puctra::write_text [file join $folder bench.out] $output
        foreach line [split "$output\n[puctra::read_text $messages {ngspice messages}]" \n] {
            if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> measure] && [string tolower $measure] in $may_fail} {
                continue
            }
            if {[regexp -nocase {^\s*(error|fatal)|^warning from checkvalid|^warning: (upper|lower) limit} $line]} {
                error "ngspice on $deck: $line"
            }
        }

        set values {}
        dict for {key series} [puctra::printed_series $output] {
            if {$key ni $figures} { continue }
            if {[llength $series] > 1} { error "$key was printed [llength $series] times on $deck" }
            dict set values $key [lindex $series 0]
        }
        return $values
    }

    proc near {value expected tolerance} {
        return [expr {abs($value / $expected - 1) < $tolerance}]
    }

    # STAND-INS
    # The gyrator of tests/ac.test with 2 pF on each node, f0 of 80 kHz at 100 nA and so a tuned
    # ibias of 125 nA. Its currents are purely differential. The 1 Tohm resistors keep the matrix
    # regular at the start of the ramp, where ibias and so Gm are zero.
    proc gyrator {q {pair {outp outn}} {f0_khz 80}} {
        lassign $pair p n
        set gm "[expr {2 * acos(-1) * $f0_khz * 1e3 * 1e-12 / 100e-9}] * i(Vsense)"
        set drive "(V(b_p) - V(b_n) - (V($p) - V($n) - V(inp) + V(inn)) / $q)"
        return [list "Vsense ibias sense 0" "Rsense sense vss 1meg" \
            "Bp vss $p I = $gm * $drive" "Bn vss $n I = -$gm * $drive" \
            "Bb_p vss b_p I = -$gm * (V($p) - V($n))" "Bb_n vss b_n I = $gm * (V($p) - V($n))" \
            "Cp $p vss 2p" "Cn $n vss 2p" "Cb_p b_p vss 2p" "Cb_n b_n vss 2p" \
            "Rp $p vcm 1t" "Rn $n vcm 1t" "Rb_p b_p vcm 1t" "Rb_n b_n vcm 1t"]
    }

    # A first-order common-mode loop on a pair of 2 pF nodes, which pulls the pair toward vcm plus
    # an offset with the time constant tau. The offset may be an expression in time, and scale
    # multiplies the loop's conductance.
    proc common_mode {pair tau {offset 0} {scale 1}} {
        lassign $pair p n
        set pull "[expr {2e-12 / $tau}] * $scale * (V(vcm) + $offset - (V($p) + V($n)) / 2)"
        return [list "Bcm_$p vss $p I = $pull" "Bcm_$n vss $n I = $pull"]
    }

    proc resonator {args} {
        set options [dict merge {q 10 f0_khz 80 tau_a 4e-6 tau_b 5e-6 offset_a 0 offset_b 0} $args]
        dict with options {}
        return [list {*}[gyrator $q {outp outn} $f0_khz] \
            {*}[common_mode {outp outn} $tau_a $offset_a] {*}[common_mode {b_p b_n} $tau_b $offset_b]]
    }

    # The outputs copy node pair A through series sources that add a 100 kHz differential sine.
    # Its amplitude at 600 us is given, and it changes by the factor growth over every ten cycles.
    proc ringing {amplitude growth} {
        set envelope "exp([expr {log($growth)}] * (time - 600u) / 100u)"
        set sine "$amplitude * sin(2 * pi * 100k * time) * $envelope"
        return [list {*}[gyrator 10 {a_p a_n}] \
            {*}[common_mode {a_p a_n} 4e-6] {*}[common_mode {b_p b_n} 5e-6] \
            "Bring_p outp a_p V = 0.5 * $sine" "Bring_n outn a_n V = -0.5 * $sine"]
    }

    # HAND VALUES
    # A first-order lag behind vcm, which ramps to 0.9 V in 10 us, trails it by
    # 0.09 V/us * tau * (1 - exp(-10 us / tau)) at the end of the ramp and then decays.
    proc lag_within {tau level} {
        set trail [expr {0.09e6 * $tau * (1 - exp(-10e-6 / $tau))}]
        return [expr {10 + $tau * 1e6 * log($trail / $level)}]
    }

    # A kick of 70 nA for 10 us into a loop of conductance 2 pF / tau.
    proc kick_mv {tau} {
        return [expr {70e-9 * $tau / 2e-12 * (1 - exp(-10e-6 / $tau)) * 1e3}]
    }

    # KNOWN ANSWERS
    test startup-settles {common modes that lag vcm settle, and the slower pair B sets the startup time} -body {
        set values [run_bench standard [resonator]]
        list [dict get $values settled] [near [dict get $values startup_us] [lag_within 5e-6 0.01] 0.002]
    } -result {1.000000e+00 1}

    test startup-pair-a {a slower pair A sets the startup time} -body {
        near [dict get [run_bench slow_a [resonator tau_a 6e-6]] startup_us] [lag_within 6e-6 0.01] 0.002
    } -result 1

    test startup-tuned {the bisection finds the hand value of the tuned ibias} -body {
        near [dict get [run_bench standard [resonator]] ibias_tuned_na] 125 0.005
    } -result 1

    # The loops' conductance follows ibias, so a transient at 100 nA would give a kick 18% larger.
    test startup-kick-at-tuned {the transient runs at the tuned ibias} -body {
        set stand_in [list {*}[gyrator 10] {*}[common_mode {outp outn} 4e-6 0 {i(Vsense) / 125n}] \
            {*}[common_mode {b_p b_n} 5e-6 0 {i(Vsense) / 125n}]]
        set values [run_bench ibias_loops $stand_in]
        set scale [expr {125 / [dict get $values ibias_tuned_na]}]
        list [near [dict get $values kick_a_mv] [kick_mv [expr {4e-6 * $scale}]] 0.005] \
            [near [dict get $values kick_b_mv] [kick_mv [expr {5e-6 * $scale}]] 0.005]
    } -result {1 1}

    # COMMON-MODE BAND
    test cm-inside {common modes 9.5 mV above and below vcm settle} -body {
        dict get [run_bench inside [resonator offset_a 0.0095 offset_b -0.0095]] settled
    } -result 1.000000e+00

    test cm-outside-a {pair A 10.5 mV above vcm does not settle and has no startup time} -body {
        set values [run_bench outside_a [resonator offset_a 0.0105]]
        list [dict exists $values startup_us] [dict get $values settled]
    } -result {0 0.000000e+00}

    test cm-outside-b {pair B 10.5 mV below vcm does not settle and has no startup time} -body {
        set values [run_bench outside_b [resonator offset_b -0.0105]]
        list [dict exists $values startup_us] [dict get $values settled]
    } -result {0 0.000000e+00}

    test cm-outside-after-kick {pair A that starts up but rests 10.5 mV above vcm after the kick does not settle} -body {
        set values [run_bench after_kick [resonator offset_a {(time > 300u ? 0.0105 : 0)}]]
        list [dict exists $values startup_us] [dict get $values settled]
    } -result {1 0.000000e+00}

    # KICK SIZE
    # A loop of 0.70 us takes a kick of 24.5 mV, and one of 0.73 us a kick of 25.6 mV.
    test kick-small-a {a kick just under 25 mV on pair A leaves the loop untested} -body {
        set values [run_bench kick_small_a [resonator tau_a 0.70e-6]]
        list [expr {[dict get $values kick_a_mv] < 25}] [dict get $values settled]
    } -result {1 0.000000e+00}

    test kick-small-b {a kick just under 25 mV on pair B leaves the loop untested} -body {
        set values [run_bench kick_small_b [resonator tau_b 0.70e-6]]
        list [expr {[dict get $values kick_b_mv] < 25}] [dict get $values settled]
    } -result {1 0.000000e+00}

    test kick-enough {kicks just over 25 mV on both pairs test the loops} -body {
        set values [run_bench kick_enough [resonator tau_a 0.73e-6 tau_b 0.73e-6]]
        list [expr {[dict get $values kick_a_mv] > 25}] [dict get $values settled]
    } -result {1 1.000000e+00}

    # OSCILLATION
    # The ac tuning cannot tell a right half-plane pole pair from its mirror, so this one is tuned.
    test oscillation-unstable {a resonator with Q of -50, seeded at 100 us, grows and does not settle} -body {
        set stand_in [list {*}[resonator q -50] "Iseed vss outp pulse(0 1n 100u 100n 100n 1u 1)"]
        set values [run_bench unstable $stand_in]
        list [near [dict get $values ibias_tuned_na] 125 0.005] [dict exists $values startup_us] [dict get $values settled]
    } -result {1 1 0.000000e+00}

    test oscillation-falling {a ring that falls 2% over ten cycles settles} -body {
        dict get [run_bench falling [ringing 0.01 0.98]] settled
    } -result 1.000000e+00

    test oscillation-growing {a ring that grows 2% over ten cycles does not settle} -body {
        dict get [run_bench growing [ringing 0.01 1.02]] settled
    } -result 0.000000e+00

    test oscillation-under-floor {a growing ring of 0.95 uV is under the solver's resolution and settles} -body {
        dict get [run_bench under_floor [ringing 0.95e-6 1.02]] settled
    } -result 1.000000e+00

    test oscillation-over-floor {a growing ring of 1.05 uV does not settle} -body {
        dict get [run_bench over_floor [ringing 1.05e-6 1.02]] settled
    } -result 0.000000e+00

    # FAILURES
    test untuned {a resonator at 33 kHz for 100 nA has no tuned ibias and does not settle} -body {
        set values [run_bench untuned [resonator f0_khz 33]]
        list [dict exists $values ibias_tuned_na] [dict get $values settled]
    } -result {0 0.000000e+00}

    test output-missing {a resonator that leaves outn open fails the run} -body {
        run_bench open_outn [lsearch -all -inline -not [resonator] {* outn *}]
    } -returnCodes error -match glob -result {ngspice *}

    test output-garbled {a resonator whose outn reads 1e32 does not settle} -body {
        set stand_in [list {*}[gyrator 10 {a_p a_n}] {*}[common_mode {a_p a_n} 4e-6] {*}[common_mode {b_p b_n} 5e-6] \
            "Rout_p outp a_p 1" "Bout_n outn vss V = 1 / (V(vcm) - V(vcm))"]
        dict get [run_bench garbled $stand_in] settled
    } -result 0.000000e+00

    # A renamed inner net leaves the kick and the probe of pair B on an empty node.
    test pair-b-missing {a resonator without the nets b_p and b_n does not settle} -body {
        dict get [run_bench no_pair_b [string map {b_p c_p b_n c_n} [resonator]]] settled
    } -result 0.000000e+00

    test stand-in-broken {a line that ngspice cannot read fails the run} -body {
        run_bench broken [list {*}[resonator] "Bbroken outp vss V ="]
    } -returnCodes error -match glob -result {ngspice *}
}
