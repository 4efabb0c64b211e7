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

    proc resonator {name} {
        variable cases
        variable tables
        variable chart
        return [puctra::size_resonator [puctra::read_spec [file join $cases spec_$name.tcl]] $tables $chart]
    }

    proc with_rules {changes body} {
        set saved $puctra::rules
        set puctra::rules [dict merge $saved $changes]
        try {
            uplevel 1 $body
        } finally {
            set puctra::rules $saved
        }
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

    test spec-units-rounded {an ibias whose quotient by the unit is whole to a millionth reads} -body {
        list [puctra::whole_number [expr {120e-9 / 40e-9}]] [puctra::whole_number 3.0000009] [puctra::whole_number 2.9999991]
    } -result {1 1 1}

    test spec-units-past {a quotient just over a millionth from whole is refused, above and below} -body {
        list [puctra::whole_number 3.0000011] [puctra::whole_number 2.9999989]
    } -result {0 0}

    test spec-units-refused {an ibias of 120.0001 nA in units of 40 nA is not a whole number of units} -body {
        set spec [puctra::read_spec [file join $cases spec_ibias_120n.tcl]]
        dict set spec ibias 120.0001e-9
        puctra::check_spec $spec
    } -returnCodes error -result {the specification's ibias is not a whole number of bias units}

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
    } -returnCodes error -match glob -result {cascode_p, sized for the pole target f1 of * MHz: the pole target f1 of * MHz passes what the PMOS cascode can reach: at L 0.15 um, the kit's shortest, *}

    # R2 LOOP GAIN
    test loop-gain-inside {a loop gain just under 0.5 passes} -body {
        puctra::check_loop_gain 0.499 0.2 "W 0.5 um and L 4 um"
    } -result {}

    test loop-gain-outside {a loop gain just over 0.5 stops the iteration} -body {
        puctra::check_loop_gain 0.501 0.2 "W 0.5 um and L 4 um"
    } -returnCodes error -result {the cascode iteration's loop gain 0.501 passes 0.5 (rule loop_gain_limit), and 0.200 of it is the drain of the folding source (fold) in PMOS units of W 0.5 um and L 4 um (rules mirror_p, pmos_lengths)}

    # BOUNDS
    test bound-input-past {the input pair's tail at 13 passes, one under what it needs, stops the tool at every L} -body {
        with_rules {iteration_limit 13} { built }
    } -returnCodes error -result {input, sized for gm1 at up to 0.88 of the peak gm/ID, a cold tail of 0.2 V and its zero at 2 f1: at L 1 um the tail voltage did not settle within 13 passes (rule iteration_limit), and at L 0.5 um the tail voltage did not settle within 13 passes (rule iteration_limit), and at L 0.15 um the tail voltage did not settle within 13 passes (rule iteration_limit)}

    test bound-input-inside {at 14 passes the input pair settles, and the next stop is a gate stack's} -body {
        with_rules {iteration_limit 14} { built }
    } -returnCodes error -match glob -result {level_p, *did not settle * within 14 passes (rule iteration_limit)}

    test bound-stack-past {a stack of one that needs 21 passes is passed over at 20, and the stacks settle as at 21} -body {
        with_rules {iteration_limit 20} { list [dict get [built] sizes level_p series] [dict get [built] sizes level_n series] }
    } -result {5 5}

    test bound-stack-none {where no stack settles, the bound is named} -body {
        with_rules {iteration_limit 15} { built }
    } -returnCodes error -match glob -result {level_p, sized for the folding source's headroom of 0.37 V at the cold corners: the stack of 1 did not settle at ff, -40 C within 15 passes (rule iteration_limit)}

    test bound-stack-inside {21 passes size the block} -body {
        with_rules {iteration_limit 21} { dict get [built] cascode units }
    } -result 20

    test bound-damping-past {the damping pair's tail at 2 passes stops the tool} -body {
        variable root
        variable tables
        set ota [built]
        with_rules {iteration_limit 2} {
            puctra::size_gq [puctra::read_spec [file join $root spec resonator.tcl]] $tables $ota
        }
    } -returnCodes error -match glob -result {damping, sized for gmd of * uS on one bias unit a pair: the tail voltage did not settle within 2 passes (rule iteration_limit)}

    test bound-floor-past {the I4 floor at 3 passes, one under what it needs, stops the tool} -body {
        with_rules {search_limit 3} { built }
    } -returnCodes error -result {cascode_p, sized for the pole target f1 of 19.99 MHz: the floor of I1 and the CMFB range was not found within 3 passes (rule search_limit)}

    test bound-floor-inside {the I4 floor in 4 passes} -body {
        with_rules {search_limit 4} { dict get [built] cascode floor_units }
    } -result 8

    test bound-units-past {the cascode's unit search at 2 passes, one under what it needs, stops the tool} -body {
        with_rules {cm_share 0 search_limit 2} { built }
    } -returnCodes error -result {cascode_p, sized for the pole target f1 of 19.99 MHz: no whole number of PMOS units from 18 bias units up, in 4 or more equal devices, meets f1 within 2 passes (rule search_limit)}

    test bound-units-inside {the cascode's unit search in 3 passes} -body {
        with_rules {cm_share 0 search_limit 3} { dict get [built] cascode units }
    } -result 20

    # STACKS OUTSIDE THE TABLES
    test stack-outside {a stack of one leaves the NMOS replica under the tables' least VDS at ss and -40 C} -body {
        variable tables
        dict get [puctra::stack_voltage $tables nfet {ss -40} 1.62 {w 0.42 l 1} 25e-9 {w 4.2 l 1} 250e-9 {w 0.42 l 8} 1] inside
    } -result 0

    test stack-outside-refused {a stack outside the tables does not keep even a headroom that its voltage passes} -body {
        variable root
        variable tables
        set spec [puctra::read_spec [file join $root spec resonator.tcl]]
        lindex [puctra::stack_count $spec $tables nfet {w 0.42 l 1} 25e-9 {w 4.2 l 1} 250e-9 {w 0.42 l 8} 0.04] 0
    } -result 2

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

    test factor-2-refused {at x = 2 the block's predicted Q passes 11, and the PMOS cascode is named} -body {
        variable root
        variable tables
        set spec [puctra::read_spec [file join $root spec resonator.tcl]]
        set ota [puctra::size_ota_at $spec $tables [puctra::intrinsic_q 10 0.1] 2]
        set gq [puctra::size_gq $spec $tables $ota]
        set loads [puctra::size_loads $spec]
        set nodes [puctra::block_nodes $spec $tables $ota [dict get $gq sizes]]
        set block [puctra::predict_block $spec $ota $gq $loads $nodes]
        puctra::check_block $spec $block [puctra::block_reasons $spec $ota $gq $loads $block $nodes]
    } -returnCodes error -match glob -result {the block's prediction misses the specification: Q at f0 is predicted at 16.*, outside 9 to 11, and the PMOS cascode (cascode_p) sets it with the folding node's pole at *}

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

    # THE REVIEW'S SPECIFICATIONS
    # Each runs to its end under the tool's own bounds. Those whose given bias unit is too coarse
    # for I1 stop with a message that names the input pair and its rule, and the rest size within
    # their own prediction.
    test review-bias-unit-50n {a half-tail of one 50 nA unit rounds up to a PMOS unit, and the input pair's f0 stops the tool} -body {
        resonator bias_unit_50n
    } -returnCodes error -match glob -result {the block's prediction misses the specification: f0 at ibias 100 nA is predicted at 193.* kHz, outside 10% of 100 kHz, and the input pair (input) sets it with gm1 of * uS against the 1.2566 uS that f0 needs, since I1 of 100 nA is a whole number of PMOS units of 100 nA (rule pmos_unit_units)*}

    test review-ibias-120n {120 nA reads as three units of 40 nA} -body {
        expr {[dict get [puctra::read_spec [file join $cases spec_ibias_120n.tcl]] ibias] / 40e-9}
    } -result 2.9999999999999996

    test review-ibias-120n-sized {at 120 nA in units of 40 nA the input pair's I1 of 80 nA stops the tool} -body {
        resonator ibias_120n
    } -returnCodes error -match glob -result {*f0 at ibias 120 nA is predicted at * kHz, outside 10% of 100 kHz, and the input pair (input) sets it*I1 of 80 nA*}

    test review-f0-200k {f0 of 200 kHz sizes, with the replica's VSB past 0.5 V, and meets its own prediction} -body {
        set block [dict get [resonator f0_200k] block]
        list [expr {abs([dict get $block f0_at_ibias_khz] / 200 - 1) <= 0.1}] \
            [expr {[dict get $block q_at_f0] >= 9 && [dict get $block q_at_f0] <= 11}]
    } -result {1 1}

    test review-ibias-150n {at 150 nA in units of 37.5 nA the input pair's f0 misses, and Q is met by a damping pair of two units} -body {
        resonator ibias_150n
    } -returnCodes error -match glob -result {the block's prediction misses the specification: f0 at ibias 150 nA is predicted at 146.* kHz*the input pair (input) sets it*I1 of 75 nA*}

    test review-q-12 {Q of 12 on one 12.5 nA unit stops at the damping pair held at the least width at L 16, where the kit's models end} -body {
        resonator q_12
    } -returnCodes error -match glob -result {the block's prediction misses the specification: Q at f0 is predicted at 9.7*, outside 10.8 to 13.2, and the damping pair (damping) sets it with gmd of * held at the least width of 0.42 um (rule least_width) on one bias unit a pair at L 16 (rules gq_length, damping_peak_share)}

    test review-q-6 {Q of 6 sizes with two bias units in the damping pair's tail} -body {
        set result [resonator q_6]
        list [dict get $result gq sizes tail m] [expr {abs([dict get $result block q_at_f0] / 6 - 1) <= 0.1}]
    } -result {2 1}

    test review-labels {the block line and report name the specification's f0 and ibias} -body {
        variable root
        variable cases
        variable tables
        variable chart
        set folder [file join $root build tests sizing f0_200k]
        set lines [puctra::size_command [file join $cases spec_f0_200k.tcl] $tables $chart $folder]
        set report [puctra::read_text [file join $folder report.md] report]
        list [string match "block: f0 at 200 nA * kHz, ibias for 200 kHz * nA,*" [lindex $lines 1]] \
            [string match "*| f0 at ibias = 200 nA, kHz |*" $report] [string match "*| Q at 200 kHz |*" $report] \
            [regexp {100 nA|100 kHz} "[lindex $lines 1] [string range $report [string first "## Predictions of the block" $report] end]"]
    } -result {1 1 1 0}

    # THE FRESH REVIEW'S SPECIFICATIONS
    test fresh-stack-density {a stack at the replica's larger current widens its devices and still settles} -body {
        dict get [resonator fold_wiring_50f] sizes level_p
    } -result {model pfet_01v8 w 2.18 l 10 m 1 series 5}

    test fresh-input-zero {an input pair whose zero falls under twice f1 before its cold tail is met names the zero at every L} -body {
        resonator input_zero
    } -returnCodes error -match glob -result {input, *: at L 1 um a width of * um puts the pair's zero gm1/(2 pi Cgd) at * MHz, under 2 times the pole target f1 of 28.55 MHz (rule zero_factor)*cold tail of 0.163 V against 0.2 V (rule tail_headroom), and at L 0.5 um *, and at L 0.15 um *}

    test fresh-loop-gain {a loop gain set by the folding source's drain names it and its rule} -body {
        resonator bias_unit_3n
    } -returnCodes error -match glob -result {cascode_p, sized for *: the cascode iteration's loop gain 0.657 passes 0.5 (rule loop_gain_limit), and 0.557 of it is the drain of the folding source (fold) in PMOS units of W 0.42 um and L 1 um (rules mirror_p, pmos_lengths)}

    test fresh-cold-tail {an input pair that meets gm1 but not its cold tail names the tail's rule and the zero that stops the widening} -body {
        resonator vdd_1v62
    } -returnCodes error -match glob -result {input, *: at L 1 um a width of 6.72 um puts the pair's zero gm1/(2 pi Cgd) at 29.12 MHz, under 2 times the pole target f1 of 19.99 MHz (rule zero_factor), with gm1 of 1.2832 uS against 1.2566 uS at 48 nA and a cold tail of 0.170 V against 0.2 V (rule tail_headroom)*}

    test fresh-plan-grid {on tables swept to VSB 0.5 V as the plan has them, the block sizes as on the wider grid} -body {
        variable root
        variable tables
        set narrow [file join $root build tests sizing plan_grid]
        file mkdir $narrow
        foreach path [glob -directory $tables *.csv] {
            set lines [split [puctra::read_text $path table] \n]
            set kept [lrange $lines 0 1]
            foreach line [lrange $lines 2 end] {
                if {[lindex [split $line ,] 3] <= 0.5} { lappend kept $line }
            }
            puctra::write_text [file join $narrow [file tail $path]] [join $kept \n]
        }
        set spec [puctra::read_spec [file join $root spec resonator.tcl]]
        expr {[dict get [puctra::size_ota $spec $narrow $::sizing_tests::chart] sizes] eq [dict get [built] sizes]}
    } -result 1

    # DEVICES ON THE LOAD NODES
    # Before the damping pair took its units and length from gmd, Q of 8.3 put 699 fF of damping
    # device on each node of pair A and stopped on f0, and Q of 8.4 sized with W 24.12 um at L 8.
    test heavy-damping {Q of 8.3 takes two bias units, and the narrowest damping device at L 16 is still too strong} -body {
        resonator damping_heavy
    } -returnCodes error -match glob -result {the block's prediction misses the specification: Q at f0 is predicted at 5.5*, outside 7.47 to 9.13, and the damping pair (damping) sets it * on 2 bias units a pair at L 16 *}

    test wide-damping-sized {Q of 8.4 on one bias unit shortens its wide damping device until it holds under 2% of Cnode} -body {
        set result [resonator wide_damping]
        set damping [lindex [dict get $result nodes a devices] 0]
        list [dict get $result gq sizes damping w] [dict get $result gq sizes damping l] [dict get $damping key] \
            [expr {[dict get $damping capacitance] < 0.02 * 2e-12}]
    } -result {5.04 2 damping 1}

    # CHECK OF THE BLOCK
    # Every factor is 1 but those changed.
    proc check {f0 q {changes {}}} {
        set spec {f0 100e3 q 10 delta 0.1 ibias 100e-9}
        set reasons {input "input" node "node" damping "damping" balance "balance" pole "pole"}
        set block [dict merge [dict create f0_at_ibias_khz $f0 q_at_f0 $q input_factor 1.0 node_factor 1.0 \
            damping_factor 1.0 balance_factor 1.0 pole_factor 1.0] $changes]
        return [puctra::check_block $spec $block $reasons]
    }

    test check-inside {f0 9.9% off either way and Q just inside 9 to 11 pass} -body {
        list [check 109.9 10] [check 90.1 10] [check 100 9.001] [check 100 10.999]
    } -result {{} {} {} {}}

    test check-edges {f0 at exactly 10% off either way and Q at either end of its window pass} -body {
        list [check 110 10] [check 90 10] [check 100 9] [check 100 11]
    } -result {{} {} {} {}}

    test check-unstable {a pole that leaves no stable Q names the pole} -body {
        check 100 Inf {pole_factor Inf}
    } -returnCodes error -result {the block's prediction misses the specification: Q at f0 is predicted at inf, outside 9 to 11, and pole}

    test check-f0-high {f0 10.1% high stops the tool} -body {
        check 110.1 10 {input_factor 1.101}
    } -returnCodes error -result {the block's prediction misses the specification: f0 at ibias 100 nA is predicted at 110.10 kHz, outside 10% of 100 kHz, and input}

    test check-f0-low {f0 10.1% low stops the tool} -body {
        check 89.9 10 {node_factor 0.899}
    } -returnCodes error -result {the block's prediction misses the specification: f0 at ibias 100 nA is predicted at 89.90 kHz, outside 10% of 100 kHz, and node}

    test check-q-low {Q just under 9 stops the tool} -body {
        check 100 8.999
    } -returnCodes error -match glob -result {*Q at f0 is predicted at 8.999, outside 9 to 11, and *}

    test check-q-high {Q just over 11 stops the tool} -body {
        check 100 11.001
    } -returnCodes error -match glob -result {*Q at f0 is predicted at 11.001, outside 9 to 11, and *}

    test check-f0-furthest {the f0 factor furthest from 1 is named, in both orders} -body {
        list [puctra::furthest {input 1.2 node 0.9}] [puctra::furthest {input 0.9 node 1.2}]
    } -result {input node}

    test check-q-furthest {the Q factor furthest from 1 is named, in both orders, below 1 as well as above} -body {
        list [puctra::furthest {damping 0.8 pole 1.1}] [puctra::furthest {damping 1.1 pole 0.8}]
    } -result {damping pole}

    test check-q-balance {a Q miss set by the nodes' imbalance names it, against the damping pair in both orders} -body {
        list [catch {check 100 11.5 {damping_factor 1.02 balance_factor 1.13}} first] $first \
            [catch {check 100 11.5 {damping_factor 1.13 balance_factor 1.02}} second] $second
    } -result {1 {the block's prediction misses the specification: Q at f0 is predicted at 11.500, outside 9 to 11, and balance} 1 {the block's prediction misses the specification: Q at f0 is predicted at 11.500, outside 9 to 11, and damping}}

    test check-garbled {a factor that is not a number fails} -body {
        check 120 10 {input_factor nan}
    } -returnCodes error -result {the factor input is not a positive number, not 'nan'}

    test check-missing {a block prediction without Q fails} -body {
        puctra::check_block {f0 100e3 q 10 delta 0.1 ibias 100e-9} {f0_at_ibias_khz 100} {}
    } -returnCodes error -result {key "q_at_f0" not known in dictionary}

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

    # THE RANGE
    test range-inside {the proof case lies inside the stated range} -body {
        variable root
        puctra::outside_range [puctra::read_spec [file join $root spec resonator.tcl]]
    } -result {}

    test range-edges {each end of the range lies inside, and a value just past either end is named} -body {
        set base {f0 100e3 q 10 delta 0.1 load 1e-12}
        list [puctra::outside_range [dict merge $base {f0 10e3 q 30 delta 0.05 load 4e-12}]] \
            [puctra::outside_range [dict merge $base {f0 1e6 q 2 delta 0.15 load 0.5e-12}]] \
            [llength [puctra::outside_range [dict merge $base {f0 9.99e3 q 30.1 delta 0.151 load 0.49e-12}]]] \
            [puctra::outside_range [dict merge $base {f0 1.001e6}]]
    } -result {{} {} 4 {{f0 of 1001 kHz lies outside the tool's stated range of 10 to 1000 kHz}}}

    test range-report {a specification outside the range sizes and its report says so} -body {
        variable root
        variable cases
        variable tables
        variable chart
        set folder [file join $root build tests sizing outside_range]
        puctra::size_command [file join $cases spec_outside_range.tcl] $tables $chart $folder
        string match "*Note: q of 1 lies outside the tool's stated range of 2 to 30.*" \
            [puctra::read_text [file join $folder report.md] report]
    } -result 1

    # THE RANGE'S FRESH REVIEW
    test chosen-second-pass {at 1 MHz, Q 2 and 0.5 pF the nodes pull f0 9% low, and the second pass brings it within 2%} -body {
        set result [resonator chosen_second_pass]
        list [expr {[dict get $result spec gm1_scale] > 1.05}] \
            [expr {abs([dict get $result block f0_at_ibias_khz] / 1000 - 1) <= 0.02}]
    } -result {1 1}

    test damping-under-unit {a damping pair that needs less than its one bias unit names the VGS that passes vcm} -body {
        resonator damping_under_unit
    } -returnCodes error -match glob -result {damping, sized for gmd of * uS on one bias unit a pair: at * per volt and L 8 um the diode's VGS of * V passes vcm, so gmd needs less current than the tail's 1.375 nA a device}

    test input-two-devices {the input pair takes two devices a side at least} -body {
        dict get [resonator chosen_second_pass] sizes input m
    } -result 2


    test chosen-no-unit {at 15 kHz, Q 12 and 0.7 pF no chosen bias unit fits the damping pair, and the stop says that gmd needs less than one unit} -body {
        resonator damping_no_unit
    } -returnCodes error -match glob -result {damping, planned for gmd of 11.74 nS: no bias unit I1/(2 n1) gives a tail of whole bias units *, so gmd needs a tail under one bias unit}

}
