namespace eval ac_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable figures {f0_at_100n_khz ibias_tuned_na f0_tuned_khz q_100k q_in_window idd_ua
        offset_a_mv offset_b_mv offset_mv cm_to_dm_a cm_to_dm_b cm_to_dm}

    # The 3 dB crossings are the only measures that the deck guards itself, and the only ones that
    # the ac bench's may_fail in signoff/resonator.toml should list.
    variable may_fail {f_low f_high}

    # The committed ac bench, run on a stand-in cell with its .param lines set as given. A run
    # fails as signoff fails it, on any ngspice error but a guarded crossing, and on a figure
    # printed twice, since signoff judges every value printed under a name.
    proc run_bench {name stand_in {parameters {}}} {
        variable root
        variable figures
        variable may_fail
        set bench [split [string trimright [puctra::read_text [file join $root benches ac.spice] bench]] \n]
        if {[string trim [lindex $bench end]] ne ".end"} { error "benches/ac.spice does not end with .end" }
        set bench [puctra::with_parameters $bench $parameters benches/ac.spice]

        set folder [file join $root build tests ac $name]
        file mkdir $folder
        set deck [file join $folder bench.spice]
        puctra::write_text $deck [join [list "* written by tests/ac.test from benches/ac.spice, stand-in $name" \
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

    # The max of a spec row in signoff/resonator.toml, so the limit cases follow the row.
    proc row_max {name} {
        variable root
        set path [file join $root signoff resonator.toml]
        set text [puctra::read_text $path "signoff table"]
        foreach table [lrange [split [string map [list {[[} \x01] $text] \x01] 1 end] {
            if {![string match "spec\]\]*" $table] || ![regexp -line "^name = \"$name\"\$" $table]} { continue }
            if {![regexp -line {^max = (\S+)$} $table -> max]} { error "row $name in $path has no max" }
            if {![puctra::positive $max]} { error "row $name in $path has max '$max', which is not a positive number" }
            return $max
        }
        error "$path has no spec row $name"
    }

    # STAND-INS
    # An ideal gyrator with C = 1 pF per node pair and Gm proportional to the ibias current, so
    # f0 scales with ibias from its value at 100 nA. The damping and input conductances are both
    # Gm / Q, which gives that Q and a peak gain of 1. The supply draws 14 times ibias, so idd is
    # 15 times ibias once ibias itself is counted.
    proc gyrator {f0_khz q {pair_a {outp outn}} {pair_b {b_p b_n}}} {
        lassign $pair_a p n
        lassign $pair_b bp bn
        set gm "[expr {2 * acos(-1) * $f0_khz * 1e3 * 1e-12 / 100e-9}] * i(Vsense)"
        set drive "(V($bp) - V($bn) - (V($p) - V($n) - V(inp) + V(inn)) / $q)"
        return [list "Vsense ibias sense 0" "Rsense sense vss 1meg" "Fsupply vdd vss Vsense 14" \
            "Bp vss $p I = $gm * $drive" "Bn vss $n I = -$gm * $drive" \
            "Bb_p vss $bp I = -$gm * (V($p) - V($n))" "Bb_n vss $bn I = $gm * (V($p) - V($n))" \
            "Cp $p vss 2p" "Cn $n vss 2p" "Cb_p $bp vss 2p" "Cb_n $bn vss 2p" \
            "Rp $p vcm 1t" "Rn $n vcm 1t" "Rb_p $bp vcm 1t" "Rb_n $bn vcm 1t"]
    }

    # The gyrator on inner nodes, with each bench pair a copy of an inner pair. Each copy adds its
    # offset in mV, half to each side, and a common mode of its ratio times the differential
    # voltage, which leaves the differential response as it was.
    proc copies {offsets ratios} {
        set lines [gyrator 100 10 {a_p a_n} {c_p c_n}]
        foreach {p n} {outp outn b_p b_n} {inner_p inner_n} {a_p a_n c_p c_n} offset $offsets ratio $ratios {
            set half [expr {$offset / 2e3}]
            set common "$ratio * (V($inner_p) - V($inner_n))"
            lappend lines "Bcopy_$p $p vss V = V($inner_p) + $common + $half" \
                "Bcopy_$n $n vss V = V($inner_n) + $common - $half"
        }
        return $lines
    }

    # The peak rises 1.6 dB above a feedthrough of the input, so neither side falls 3 dB.
    proc feedthrough {} {
        return [list {*}[gyrator 100 10 {a_p a_n}] \
            "Bout_p outp vss V = V(vcm) + 0.1 * (V(a_p) - V(a_n)) + 0.5 * (V(inp) - V(inn))" \
            "Bout_n outn vss V = V(vcm) - 0.1 * (V(a_p) - V(a_n)) - 0.5 * (V(inp) - V(inn))"]
    }

    # A high-pass feedthrough with its corner at 2 MHz lifts the response above the peak at the top
    # of the sweep.
    proc rising {} {
        return [list {*}[gyrator 100 10 {a_p a_n}] \
            "Ch_p inp h_p 1p" "Rh_p h_p vcm 80k" "Ch_n inn h_n 1p" "Rh_n h_n vcm 80k" \
            "Bout_p outp vss V = V(vcm) + 0.5 * (V(a_p) - V(a_n)) + 0.75 * (V(h_p) - V(h_n))" \
            "Bout_n outn vss V = V(vcm) - 0.5 * (V(a_p) - V(a_n)) - 0.75 * (V(h_p) - V(h_n))"]
    }

    proc tuned_figures {values} {
        set present {}
        foreach key {ibias_tuned_na f0_tuned_khz q_100k idd_ua
                offset_a_mv offset_b_mv offset_mv cm_to_dm_a cm_to_dm_b cm_to_dm} {
            if {[dict exists $values $key]} { lappend present $key }
        }
        return $present
    }

    # KNOWN ANSWERS
    # At 80 kHz for 100 nA, the hand value of the tuned ibias is 125 nA.
    test ac-f0-100n {f0 at 100 nA is the stand-in's} -body {
        near [dict get [run_bench f0_80k [gyrator 80 10]] f0_at_100n_khz] 80 0.001
    } -result 1

    test ac-tuned {the bisection brings the peak to 100 kHz at the hand value of ibias} -body {
        set values [run_bench f0_80k [gyrator 80 10]]
        list [near [dict get $values f0_tuned_khz] 100 0.005] [near [dict get $values ibias_tuned_na] 125 0.005]
    } -result {1 1}

    test ac-q-ten {Q of 10 is read within 1%} -body {
        set values [run_bench f0_80k [gyrator 80 10]]
        list [near [dict get $values q_100k] 10 0.01] [dict get $values q_in_window]
    } -result {1 1.000000e+00}

    # A supply current that follows ibias shows that alterparam and reset moved the source.
    test ac-idd {the supply current is taken at the tuned ibias, with ibias included} -body {
        set values [run_bench f0_80k [gyrator 80 10]]
        near [dict get $values idd_ua] [expr {15 * [dict get $values ibias_tuned_na] / 1e3}] 0.001
    } -result 1

    # The coarse grid point at 111.46057 kHz holds the peak, and the upper 3 dB point lies in the
    # grid step after it.
    test ac-q-forty {a peak narrower than a coarse grid step is found and measured} -body {
        set values [run_bench q_40 [gyrator 111.46057 40]]
        list [near [dict get $values f0_at_100n_khz] 111.46057 0.001] [near [dict get $values q_100k] 40 0.01]
    } -result {1 1}

    # Q WINDOW
    test ac-q-above-8 {Q just above 8 is in the window} -body {
        dict get [run_bench q_8.02 [gyrator 100 8.02]] q_in_window
    } -result 1.000000e+00

    test ac-q-below-8 {Q just below 8 is not} -body {
        dict get [run_bench q_7.98 [gyrator 100 7.98]] q_in_window
    } -result 0.000000e+00

    test ac-q-below-12.5 {Q just below 12.5 is in the window} -body {
        dict get [run_bench q_12.45 [gyrator 100 12.45]] q_in_window
    } -result 1.000000e+00

    test ac-q-above-12.5 {Q just above 12.5 is not} -body {
        dict get [run_bench q_12.55 [gyrator 100 12.55]] q_in_window
    } -result 0.000000e+00

    # TUNING RANGE
    test ac-reach-295n {a resonator that needs 295 nA is tuned} -body {
        near [dict get [run_bench ibias_295n [gyrator [expr {100 / 2.95}] 10]] ibias_tuned_na] 295 0.005
    } -result 1

    test ac-beyond-300n {one at 99 kHz for 300 nA gives no tuned figures} -body {
        set values [run_bench ibias_303n [gyrator 33 10]]
        list [tuned_figures $values] [dict get $values q_in_window]
    } -result {{} 0.000000e+00}

    test ac-reach-31n {a resonator that needs 31 nA is tuned} -body {
        near [dict get [run_bench ibias_31n [gyrator [expr {100 / 0.31}] 10]] ibias_tuned_na] 31 0.005
    } -result 1

    test ac-below-30n {one at 102 kHz for 30 nA gives no tuned figures} -body {
        set values [run_bench ibias_29.4n [gyrator 340 10]]
        list [tuned_figures $values] [dict get $values q_in_window]
    } -result {{} 0.000000e+00}

    # DESIGN FREQUENCY AND TUNING RANGE
    # From 200 nA in 60 nA to 600 nA, a stand-in at 160 kHz for 100 nA peaks at 320 kHz, and the
    # hand value of the ibias for 400 kHz is 250 nA.
    variable point {ibias_na 200 f0_hz 400e3 ibias_low_na 60 ibias_high_na 600}

    test ac-point {the bench follows the parameters for its f0, starting ibias and tuning range} -body {
        variable point
        set values [run_bench point_400k [gyrator 160 10] $point]
        list [near [dict get $values f0_at_100n_khz] 320 0.001] [near [dict get $values f0_tuned_khz] 400 0.005] \
            [near [dict get $values ibias_tuned_na] 250 0.005] [near [dict get $values q_100k] 10 0.01] \
            [dict get $values q_in_window]
    } -result {1 1 1 1 1.000000e+00}

    test ac-point-range {a range that ends at 240 nA leaves the 250 nA point without tuned figures} -body {
        variable point
        set values [run_bench point_240n [gyrator 160 10] [dict replace $point ibias_high_na 240]]
        list [near [dict get $values f0_at_100n_khz] 320 0.001] [tuned_figures $values] [dict get $values q_in_window]
    } -result {1 {} 0.000000e+00}

    test ac-point-no-parameter {a parameter that the bench does not set fails} -body {
        run_bench point_unknown [gyrator 160 10] {f0_khz 400}
    } -returnCodes error -result {bench benches/ac.spice sets no .param f0_khz}

    # NO PEAK
    test ac-no-crossing {a peak without a 3 dB fall gives no figures but q_in_window 0} -body {
        set values [run_bench feedthrough [feedthrough]]
        list [dict exists $values f0_at_100n_khz] [tuned_figures $values] [dict get $values q_in_window]
    } -result {0 {} 0.000000e+00}

    test ac-rising {a response highest at the top of the sweep gives no figures but q_in_window 0} -body {
        set values [run_bench rising [rising]]
        list [dict exists $values f0_at_100n_khz] [tuned_figures $values] [dict get $values q_in_window]
    } -result {0 {} 0.000000e+00}

    test ac-flat {outputs that copy the inputs give no figures but q_in_window 0} -body {
        set values [run_bench flat [list "Rsense ibias vss 1meg" "Bout_p outp vss V = V(inp)" "Bout_n outn vss V = V(inn)" \
            "Rb_p b_p vcm 1meg" "Rb_n b_n vcm 1meg"]]
        list [dict exists $values f0_at_100n_khz] [tuned_figures $values] [dict get $values q_in_window]
    } -result {0 {} 0.000000e+00}

    test ac-open {undriven outputs fail the run} -body {
        run_bench open [list "Rsense ibias vss 1meg"]
    } -returnCodes error -match glob -result {ngspice on *}

    # SYSTEMATIC OFFSET
    test ac-offset-a-worse {each pair's offset is its own, and offset_mv is pair A's when A is worse} -body {
        set values [run_bench offset_a_worse [copies {0.6 0.25} {0 0}]]
        lmap key {offset_a_mv offset_b_mv offset_mv} expected {0.6 0.25 0.6} { near [dict get $values $key] $expected 1e-4 }
    } -result {1 1 1}

    test ac-offset-b-worse {offset_mv is pair B's when B is worse} -body {
        set values [run_bench offset_b_worse [copies {0.15 0.8} {0 0}]]
        lmap key {offset_a_mv offset_b_mv offset_mv} expected {0.15 0.8 0.8} { near [dict get $values $key] $expected 1e-4 }
    } -result {1 1 1}

    test ac-offset-past-limit {an offset 2% past the output_offset max is above it} -body {
        set limit [row_max output_offset]
        set values [run_bench offset_past [copies [list [expr {0.5 * $limit}] [expr {1.02 * $limit}]] {0 0}]]
        expr {[dict get $values offset_mv] > $limit}
    } -result 1

    test ac-offset-inside-limit {an offset 2% inside the output_offset max is below it} -body {
        set limit [row_max output_offset]
        set values [run_bench offset_inside [copies [list [expr {0.98 * $limit}] [expr {0.5 * $limit}]] {0 0}]]
        expr {[dict get $values offset_mv] < $limit}
    } -result 1

    # COMMON MODE
    test ac-cm-a-worse {each pair's ratio is its own, and cm_to_dm is pair A's when A is worse} -body {
        set values [run_bench cm_a_worse [copies {0 0} {0.03 0.012}]]
        lmap key {cm_to_dm_a cm_to_dm_b cm_to_dm} expected {0.03 0.012 0.03} { near [dict get $values $key] $expected 1e-4 }
    } -result {1 1 1}

    test ac-cm-b-worse {cm_to_dm is pair B's when B is worse} -body {
        set values [run_bench cm_b_worse [copies {0 0} {0.008 0.04}]]
        lmap key {cm_to_dm_a cm_to_dm_b cm_to_dm} expected {0.008 0.04 0.04} { near [dict get $values $key] $expected 1e-4 }
    } -result {1 1 1}

    test ac-cm-past-limit {a ratio 2% past the cm_to_dm max is above it} -body {
        set limit [row_max cm_to_dm]
        set values [run_bench cm_past [copies {0 0} [list [expr {1.02 * $limit}] [expr {0.5 * $limit}]]]]
        expr {[dict get $values cm_to_dm] > $limit}
    } -result 1

    test ac-cm-inside-limit {a ratio 2% inside the cm_to_dm max is below it} -body {
        set limit [row_max cm_to_dm]
        set values [run_bench cm_inside [copies {0 0} [list [expr {0.5 * $limit}] [expr {0.98 * $limit}]]]]
        expr {[dict get $values cm_to_dm] < $limit}
    } -result 1

    # Pair B held at vcm by resistors has no differential response, so no ratio is printed.
    test ac-cm-silent-pair {a pair without a differential response gives offsets but no ratios} -body {
        set values [run_bench cm_silent [list {*}[gyrator 100 10 {outp outn} {c_p c_n}] "Rhold_p b_p vcm 1meg" "Rhold_n b_n vcm 1meg"]]
        list [lmap key {offset_a_mv offset_b_mv offset_mv} { expr {[dict get $values $key] < 1e-6} }] \
            [lmap key {cm_to_dm_a cm_to_dm_b cm_to_dm} { dict exists $values $key }]
    } -result {{1 1 1} {0 0 0}}

    # CLEAN GYRATOR
    test ac-clean-offset {the symmetric gyrator's offset is far under the output_offset max} -body {
        set values [run_bench f0_80k [gyrator 80 10]]
        expr {[dict get $values offset_mv] < 1e-6 * [row_max output_offset]}
    } -result 1

    test ac-clean-cm {the symmetric gyrator's ratio is far under the cm_to_dm max} -body {
        set values [run_bench f0_80k [gyrator 80 10]]
        expr {[dict get $values cm_to_dm] < 1e-6 * [row_max cm_to_dm]}
    } -result 1

    # PAIR B
    test ac-no-b_p {a stand-in without node b_p fails the run} -body {
        run_bench no_b_p [gyrator 80 10 {outp outn} {c_p b_n}]
    } -returnCodes error -match glob -result {ngspice on *xdut.b_p*}

    test ac-no-b_n {a stand-in without node b_n fails the run} -body {
        run_bench no_b_n [gyrator 80 10 {outp outn} {b_p c_n}]
    } -returnCodes error -match glob -result {ngspice on *xdut.b_n*}
}
