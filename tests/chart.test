namespace eval chart_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]

    # A chart point with only the columns that the gate and the lookup read.
    proc row {qi x ratio {stable 1}} {
        return [dict create design_qi $qi x $x q_ratio $ratio stable $stable]
    }

    # Two curves from the closed form, with one unstable point below x = 2 whose Q/Qi of 3
    # would answer delta = 2 if it were used.
    proc small_chart {} {
        set rows {}
        foreach qi {10 20} {
            lappend rows [row $qi 1.5 3.0 0]
            foreach x {2.2 3 4 10 20 100} {
                lappend rows [row $qi $x [expr {1 / (1 - 2.0 / $x)}]]
            }
        }
        return $rows
    }

    proc recorded {x} {
        variable cases
        return [puctra::read_text [file join $cases chart_point_x$x.out] "recorded output"]
    }

    # GRID
    test grid-ends {the grid runs from 1.5 to 100 and holds 2, 4, 10 and 20 exactly} -body {
        set grid [puctra::chart_grid]
        list [lindex $grid 0] [lindex $grid end] [expr {2 in $grid}] [expr {4 in $grid}] \
            [expr {10 in $grid}] [expr {20 in $grid}] [llength $grid]
    } -result {1.5 100 1 1 1 1 41}

    # POINT
    test point-stable {a recorded point at x = 10 reads as stable, with Q/Qi from the measured Qi} -body {
        set point [puctra::chart_point 10 10 [recorded 10]]
        list [format %.4f [dict get $point q_ratio]] [dict get $point stable] [format %.5f [dict get $point qi]]
    } -result {1.2494 1 10.01245}

    test point-unstable {a recorded point at x = 1.5 has poles in the right half-plane} -body {
        set point [puctra::chart_point 10 1.5 [recorded 1.5]]
        list [format %.3f [dict get $point q_ratio]] [dict get $point stable] [dict get $point closed_form]
    } -result {3.160 0 {}}

    test point-garbled {a garbled ngspice output line fails} -body {
        puctra::chart_point 10 10 [string map {"q_placed = 1.2509118490e+01" "q_placed = 1.25091.18e+01"} [recorded 10]]
    } -returnCodes error -result {ngspice printed 'q_placed = 1.25091.18e+01', which does not parse}

    test point-garbled-pole {a garbled pole line fails} -body {
        puctra::chart_point 10 10 [string map {"pole(3) = -2.514206505e+05," "pole(3) = nan,"} [recorded 10]]
    } -returnCodes error -match glob -result {ngspice printed 'pole(3) = nan,*', which does not parse}

    test point-missing-value {an output without Q fails} -body {
        puctra::chart_point 10 10 [string map {"q_placed = " "q_lost = "} [recorded 10]]
    } -returnCodes error -result {ngspice printed no value for q_placed}

    test point-missing-poles {an output without pz poles fails} -body {
        puctra::chart_point 10 10 [regsub -all -line {^pole\(.*$} [recorded 10] ""]
    } -returnCodes error -result {chart point Qi 10, x 10: pz gave 0 poles, not 4}

    test point-unsettled {a Q that still moves over the last zoom fails} -body {
        puctra::chart_point 10 10 [string map {"q_zoom_placed = 1.2509118490e+01" "q_zoom_placed = 1.2400000000e+01"} [recorded 10]]
    } -returnCodes error -match glob -result {chart point Qi 10, x 10: Q moved from * over the last zoom}

    # RUNS
    test run-ngspice-error {an ngspice error in a deck fails with its message} -setup {
        set folder [file join $root build tests chart error]
        file mkdir $folder
        set deck [file join $folder point.spice]
        puctra::write_text $deck [string map {"mag(v(node))" "mag(v(nowhere))"} \
            [puctra::chart_deck [file join $root tool chart.spice] 10 10]]
    } -body {
        puctra::run_batch [list $deck] 1
    } -returnCodes error -match glob -result {ngspice on *point.spice: *rror*nowhere*}

    test run-two-decks {two decks in two folders return their outputs in order} -setup {
        set decks {}
        foreach x {4 10} {
            set folder [file join $root build tests chart x$x]
            file mkdir $folder
            set deck [file join $folder point.spice]
            puctra::write_text $deck [puctra::chart_deck [file join $root tool chart.spice] 10 $x]
            lappend decks $deck
        }
    } -body {
        lassign [puctra::run_batch $decks 2] outputs
        lmap output $outputs x {4 10} { format %.4f [dict get [puctra::chart_point 10 $x $output] q_ratio] }
    } -result {1.9944 1.2494}

    test run-jobs-garbled {a job count that is not a count fails} -body {
        puctra::run_batch {} two
    } -returnCodes error -result {jobs 'two' is not a count}

    # CHART FILE
    test file-round-trip {a swept chart reads back with every point} -body {
        llength [puctra::read_chart [file join $cases chart_swept.csv]]
    } -result 123

    test file-missing {a missing chart file fails} -body {
        puctra::read_chart [file join $cases absent.csv]
    } -returnCodes error -match glob -result {cannot read chart *absent.csv}

    test file-garbled {a garbled chart line fails with its line number} -setup {
        set path [file join $root build tests chart garbled.csv]
        file mkdir [file dirname $path]
        set text [puctra::read_text [file join $cases chart_swept.csv] chart]
        puctra::write_text $path [regsub {\n5,4,[^\n]*} $text "\n5,4,1.0e6,oops"]
    } -body {
        puctra::read_chart $path
    } -returnCodes error -match glob -result {*garbled.csv:*: '5,4,1.0e6,oops' does not parse}

    test file-no-header {a chart without its header fails} -setup {
        set path [file join $root build tests chart header.csv]
        file mkdir [file dirname $path]
        puctra::write_text $path "10,10,1e6"
    } -body {
        puctra::read_chart $path
    } -returnCodes error -match glob -result {*header.csv:1: the header is not design_qi,x,*}

    # GATE
    test gate-swept {the swept chart meets the gate at 1.2499 on the Qi 20 curve} -body {
        set gate [puctra::chart_gate [puctra::read_chart [file join $cases chart_swept.csv]]]
        list [format %.4f [dict get $gate q_ratio]] [dict get $gate qi] [dict get $gate met]
    } -result {1.2499 20 1}

    test gate-at-limit {Q/Qi of exactly 1.25 meets the gate} -body {
        dict get [puctra::chart_gate [list [row 10 10 1.25] [row 20 10 1.2499]]] met
    } -result 1

    test gate-one-step-past {Q/Qi of 1.2501 at x = 10 misses the gate} -body {
        puctra::chart_gate [list [row 10 10 1.2501] [row 20 10 1.2499]]
    } -result {qi 10 q_ratio 1.2501 met 0}

    test gate-worst-second {the worst curve is found when it comes second} -body {
        puctra::chart_gate [list [row 10 10 1.2494] [row 20 10 1.2499]]
    } -result {qi 20 q_ratio 1.2499 met 1}

    test gate-worst-first {the worst curve is found when it comes first} -body {
        puctra::chart_gate [list [row 10 10 1.2499] [row 20 10 1.2494]]
    } -result {qi 10 q_ratio 1.2499 met 1}

    test gate-unstable {an unstable point at x = 10 fails the gate} -body {
        puctra::chart_gate [list [row 10 10 1.2494 0]]
    } -returnCodes error -result {the chart's point at x = 10 on the Qi 10 curve is unstable}

    test gate-missing-point {a curve without x = 10 fails the gate} -body {
        puctra::chart_gate [list [row 10 9.7 1.26]]
    } -returnCodes error -result {the chart's Qi 10 curve has no point at x = 10}

    test verdict-past {the verdict of a chart one step past the gate is an error} -setup {
        set rows [lmap item [puctra::read_chart [file join $cases chart_swept.csv]] {
            if {[dict get $item x] == 10 && [dict get $item design_qi] == 10} { dict set item q_ratio 1.2501 }
            set item
        }]
    } -body {
        puctra::chart_verdict $rows
    } -returnCodes error -match glob -result {*Q/Qi at x = 10 is 1.2501 on the worst curve, Qi 10*the chart gate is missed*}

    # SECOND METHOD
    test closed-form-swept {the swept chart lies within 0.5% of the closed form} -body {
        llength [puctra::closed_form_check [puctra::read_chart [file join $cases chart_swept.csv]]]
    } -result 4

    test closed-form-past {a point 0.6% off the closed form fails} -setup {
        set rows [lmap item [small_chart] {
            if {[dict get $item x] == 4 && [dict get $item design_qi] == 20} { dict set item q_ratio 1.988 }
            set item
        }]
    } -body {
        puctra::closed_form_check $rows
    } -returnCodes error -result {the swept chart is more than 0.5% from the closed form at Qi 20 at x 4}

    test closed-form-inside {a point 0.4% off the closed form passes} -setup {
        set rows [lmap item [small_chart] {
            if {[dict get $item x] == 4 && [dict get $item design_qi] == 20} { dict set item q_ratio 1.992 }
            set item
        }]
    } -body {
        llength [puctra::closed_form_check $rows]
    } -result 4

    test closed-form-below-pole {the closed form has no value at x = 2} -body {
        puctra::closed_form 2
    } -returnCodes error -result {the closed form 1/(1 - 2/x) has no value at x = 2}

    # LOOKUP
    test lookup-delta-3 {delta = 3 gives x = 2.67 within 1% on the swept chart} -body {
        set x [dict get [puctra::pole_factor [puctra::read_chart [file join $cases chart_swept.csv]] 3] x]
        expr {abs($x / 2.6667 - 1) < 0.01}
    } -result 1

    test lookup-plan {delta = 0.10 gives x near 22 on the swept chart} -body {
        format %.1f [dict get [puctra::pole_factor [puctra::read_chart [file join $cases chart_swept.csv]] 0.10] x]
    } -result 22.0

    test lookup-closed-form {interpolation in 1/x is exact on the closed form} -body {
        format %.4f [dict get [puctra::pole_factor [small_chart] 0.5] x]
    } -result 6.0000

    test lookup-unstable-unused {an unstable point below x = 2 never answers} -body {
        format %.4f [dict get [puctra::pole_factor [small_chart] 2] x]
    } -result 3.0000

    test lookup-high-inside {delta just inside the top of the stable branch} -body {
        format %.3f [dict get [puctra::pole_factor [small_chart] 9.99] x]
    } -result 2.200

    test lookup-high-outside {delta just past the top of the stable branch fails} -body {
        puctra::pole_factor [small_chart] 10.01
    } -returnCodes error -result {delta 10.01 needs a pole factor outside the swept stable range of the Qi 10 curve, which covers delta from 0.0204 to 10.0000}

    test lookup-low-inside {delta just inside the bottom of the stable branch} -body {
        format %.2f [dict get [puctra::pole_factor [small_chart] 0.0205] x]
    } -result 99.56

    test lookup-low-outside {delta just past the bottom of the stable branch fails} -body {
        puctra::pole_factor [small_chart] 0.0203
    } -returnCodes error -result {delta 0.0203 needs a pole factor outside the swept stable range of the Qi 10 curve, which covers delta from 0.0204 to 10.0000}

    test lookup-zero {delta of 0 fails} -body {
        puctra::pole_factor [small_chart] 0
    } -returnCodes error -result {tolerable Q rise delta must be above 0, not '0'}

    test lookup-negative {a negative delta fails} -body {
        puctra::pole_factor [small_chart] -0.1
    } -returnCodes error -result {tolerable Q rise delta must be above 0, not '-0.1'}

    test lookup-greatest-second {the greater x is taken when its curve comes second} -body {
        puctra::pole_factor [list [row 10 4 2.0] [row 10 10 1.24] [row 10 20 1.1] \
            [row 20 4 2.0] [row 20 10 1.26] [row 20 20 1.1]] 0.25
    } -match glob -result {x 10.28* qi 20}

    test lookup-greatest-first {the greater x is taken when its curve comes first} -body {
        puctra::pole_factor [list [row 10 4 2.0] [row 10 10 1.26] [row 10 20 1.1] \
            [row 20 4 2.0] [row 20 10 1.24] [row 20 20 1.1]] 0.25
    } -match glob -result {x 10.28* qi 10}

    test lookup-not-falling {a curve that rises with x fails} -body {
        puctra::pole_factor [list [row 10 4 2.0] [row 10 10 2.1]] 0.5
    } -returnCodes error -result {the chart's Qi 10 curve does not fall with x at x = 10}

    # PICTURE
    test plot-swept {gnuplot draws the swept chart} -setup {
        set folder [file join $root build tests chart plot]
        file mkdir $folder
        file delete [file join $folder chart.png]
    } -body {
        puctra::chart_plot [puctra::read_chart [file join $cases chart_swept.csv]] $folder
        expr {[file size [file join $folder chart.png]] > 0}
    } -result 1
}
