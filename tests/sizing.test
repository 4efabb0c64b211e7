namespace eval sizing_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable tables [file join $root build gmid]
    variable chart [file join $root build chart chart.csv]

    proc sized {name} {
        variable cases
        variable tables
        variable chart
        return [puctra::size_ota [puctra::read_spec [file join $cases spec_$name.tcl]] $tables $chart]
    }

    proc built {} {
        variable root
        variable tables
        variable chart
        return [puctra::size_ota [puctra::read_spec [file join $root spec resonator.tcl]] $tables $chart]
    }

    # SPECIFICATION
    test spec-reads {the block's specification reads} -body {
        variable root
        dict get [puctra::read_spec [file join $root spec resonator.tcl]] f0
    } -result 100e3

    test spec-missing-key {a missing key is named} -body {
        puctra::read_spec [file join $cases spec_no_load.tcl]
    } -returnCodes error -result {the specification has no load}

    test spec-negative {a value that is not positive is named} -body {
        puctra::read_spec [file join $cases spec_negative_q.tcl]
    } -returnCodes error -result {the specification's q must be a positive number, not '-10'}

    test spec-nokit {a kit that is not on this machine is named} -body {
        puctra::read_spec [file join $cases spec_nokit.tcl]
    } -returnCodes error -match glob -result {the specification's kit nokit is not in *}

    test spec-device {a device that is not in the kit is named} -body {
        puctra::read_spec [file join $cases spec_wrong_device.tcl]
    } -returnCodes error -result {the specification's pfet sky130_fd_pr__pfet_nokit is not a device of sky130A}

    test spec-missing-file {a missing specification fails} -body {
        puctra::read_spec [file join $cases absent.tcl]
    } -returnCodes error -match glob -result {cannot read specification *absent.tcl}

    # THE BLOCK
    test block-hand-units {the block's sizes keep the hand design's tail and input pair} -body {
        set sizes [dict get [built] sizes]
        list [dict get $sizes tail m] [dict get $sizes input m] [dict get $sizes input w] [dict get $sizes cascode_p m]
    } -result {8 2 2 4}

    test block-whole-units {every current is a whole number of bias units} -body {
        set result [built]
        expr {fmod([dict get $result cascode current] / 12.5e-9, 1) < 1e-9}
    } -result 1

    test block-pole-target {the paper's pole of the sized cascode meets f1} -body {
        set result [built]
        expr {[dict get $result predictions paper_pole_mhz] * 1e6 >= [dict get $result f1]}
    } -result 1

    # OTHER SPECIFICATIONS
    test scale-f0 {1.5 times f0 takes 1.5 times the input current} -body {
        expr {[dict get [sized f0_150k] input current] / [dict get [built] input current]}
    } -result 1.5

    test scale-load {twice C takes twice the input current} -body {
        expr {[dict get [sized load_2p] input current] / [dict get [built] input current]}
    } -result 2.0

    test q-low {a low Q needs a lower pole and less cascode current} -body {
        expr {[dict get [sized q_low] cascode current] < [dict get [built] cascode current]}
    } -result 1

    test q-high {a high Q needs a higher pole and more cascode current} -body {
        expr {[dict get [sized q_high] cascode current] > [dict get [built] cascode current]}
    } -result 1

    test unreachable {a pole target past the cascode's reach names the requirement} -body {
        sized f0_unreachable
    } -returnCodes error -match glob -result {the pole target f1 of * MHz passes what the cascode can reach*}

    # R2 LOOP GAIN
    test loop-gain-inside {a loop gain just under 0.5 passes} -body {
        puctra::check_loop_gain 0.499
    } -result {}

    test loop-gain-outside {a loop gain just over 0.5 stops the iteration} -body {
        puctra::check_loop_gain 0.501
    } -returnCodes error -result {the cascode iteration's loop gain 0.501 passes 0.5}

    test iteration-steps {an iteration that does not settle in its step limit fails} -setup {
        variable saved $puctra::rules
        dict set puctra::rules iteration_limit 2
    } -body {
        built
    } -cleanup {
        set puctra::rules $saved
    } -returnCodes error -result {the cascode iteration did not settle in 2 steps}

    # R1 POLE FACTOR 2
    # The patched copy of tests/faults/pole_factor_2.patch was simulated on the schematic once,
    # in the run that doc/resonator.md records: node pair A sat at 0.928 V and q_100k was 25.8.
    test factor-2 {at x = 2 the floor binds and keeps pair A fed, the pole lands at x, Q passes 13.75 and the tool warns} -body {
        variable root
        variable tables
        set spec [puctra::read_spec [file join $root spec resonator.tcl]]
        set result [puctra::size_ota_at $spec $tables [puctra::intrinsic_q 10 0.1] 2]
        set predictions [dict get $result predictions]
        set cascode [dict get $result cascode]
        list [dict get $cascode binds] [expr {[dict get $cascode units] >= [dict get $cascode floor_units]}] \
            [expr {abs([dict get $predictions paper_pole_mhz] * 1e6 / [dict get $result f1] - 1) < 0.02}] \
            [expr {[dict get $predictions q] > 13.75}] [llength [dict get $predictions warnings]]
    } -result {1 1 1 1 1}

    test warn-rise-inside {a rise of just under twice delta gives no warning} -body {
        puctra::sizing_warnings 10 1.199 0.1
    } -result {}

    test warn-rise-outside {a rise of just over twice delta warns} -body {
        puctra::sizing_warnings 10 1.201 0.1
    } -result {{the predicted Q rise of 0.201 is more than twice delta}}

    test warn-xp-inside {xp of 2.51 gives no warning} -body {
        puctra::sizing_warnings 2.51 1.05 0.1
    } -result {}

    test warn-xp-outside {xp of 2.49 warns} -body {
        puctra::sizing_warnings 2.49 1.05 0.1
    } -result {{xp of 2.49 is near the chart's pole at 2}}

    # PREDICTIONS AGAINST SIMULATION
    test compare-inside {a prediction 14.9% over passes} -body {
        format %.3f [puctra::compare_prediction gain 1149 1000]
    } -result 1.149

    test compare-outside {a prediction 15.1% over fails} -body {
        puctra::compare_prediction gain 1151 1000
    } -returnCodes error -result {gain predicted 1151 is 1.151 times the simulated 1000, outside 15%}

    test compare-under {a prediction 15.1% under fails} -body {
        puctra::compare_prediction gain 849 1000
    } -returnCodes error -result {gain predicted 849 is 0.849 times the simulated 1000, outside 15%}

    test compare-twice {a factor of 2 fails} -body {
        puctra::compare_prediction p2 40 20
    } -returnCodes error -result {p2 predicted 40 is 2.000 times the simulated 20, outside 15%}

    test compare-garbled {a simulated figure that is not a number fails} -body {
        puctra::compare_prediction p2 20 nan
    } -returnCodes error -result {p2 simulated 'nan' is not a positive number}

    test predictions-missing {a missing predictions file fails} -body {
        puctra::read_predictions [file join $cases absent.tcl]
    } -returnCodes error -match glob -result {cannot read predictions *absent.tcl}

    # WRITERS
    test sizes-round-trip {the sizes file reads back as the sizes} -body {
        set sizes [dict get [built] sizes]
        set child [interp create -safe]
        $child eval [puctra::sizes_text spec/resonator.tcl [dict create puctra_ota_sizes $sizes]]
        set read [$child eval {set puctra_ota_sizes}]
        interp delete $child
        expr {[dict get $read level_p series] == [dict get $sizes level_p series]
            && [dict get $read fold m] == [dict get $sizes fold m]}
    } -result 1
}
