namespace eval block_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable tables [file join $root build gmid]

    proc spec {} {
        variable root
        return [puctra::read_spec [file join $root spec resonator.tcl]]
    }

    proc ota {} {
        variable root
        variable tables
        return [puctra::size_ota [spec] $tables [file join $root build chart chart.csv]]
    }

    # DAMPING CELL
    test gq-damping-q {1/Qd = 1/Qi - 2/A by hand} -body {
        set ota [ota]
        set gq [puctra::size_gq [spec] $::block_tests::tables $ota]
        set hand [expr {1 / (1 / [dict get $ota qi] - 2 / [dict get $ota predictions gain_vv])}]
        expr {abs([dict get $gq damping_q] / $hand - 1) < 1e-9}
    } -result 1

    test gq-gmd {gmd lies within 2% of gm1/Qd, and the tail is one bias unit} -body {
        set ota [ota]
        set gq [puctra::size_gq [spec] $::block_tests::tables $ota]
        list [expr {abs([dict get $gq gmd] / [dict get $gq target_gmd] - 1) < 0.02}] [dict get $gq current] \
            [dict get $gq sizes tail m]
    } -result {1 6.25e-9 1}

    test gq-no-damping {an OTA gain below 2 Qi leaves no damping} -body {
        set ota [ota]
        dict set ota predictions gain_vv 18
        puctra::size_gq [spec] $::block_tests::tables $ota
    } -returnCodes error -result {the OTA gain of 18 V/V leaves no damping for Qi of 9.091, since 2/A passes 1/Qi}

    # BIAS CELL
    test bias-units {the references repeat the OTA's reference count} -body {
        set sizes [dict get [puctra::size_bias [spec] [dict get [ota] sizes]] sizes]
        list [dict get $sizes diode m] [dict get $sizes reference m] [dict get $sizes gq_reference m] [dict get $sizes pdiode m]
    } -result {8 8 4 4}

    # LOADS
    test mim-kit {the kit's nominal MiM parameters} -body {
        puctra::mim_parameters [spec]
    } -result {area 2e-15 edge 0.15}

    test mim-garbled {a garbled parameter line fails} -body {
        puctra::parse_mim ".param sw_cap_mim_ca = {oops}\n.param sw_cap_mim_dw = {1.5e-07}" kit.spice
    } -returnCodes error -result {kit.spice has no sw_cap_mim_ca that parses}

    test mim-missing {a missing parameter fails} -body {
        puctra::parse_mim ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}" kit.spice
    } -returnCodes error -result {kit.spice has no sw_cap_mim_dw that parses}

    test loads-unit {four units of 15.66 um hold 2 pF, by hand 4 x 2 fF/um2 x 15.81 um squared} -body {
        set loads [puctra::size_loads [spec]]
        list [dict get $loads sizes unit w] [format %.4f [expr {[dict get $loads expected] * 1e12}]]
    } -result {15.66 1.9996}

    # BLOCK PREDICTIONS
    proc block {} {
        variable tables
        set ota [ota]
        set gq [puctra::size_gq [spec] $tables $ota]
        set nodes [puctra::block_nodes [spec] $tables $ota [dict get $gq sizes]]
        return [list $ota $gq [puctra::predict_block [spec] $ota $gq [puctra::size_loads [spec]] $nodes]]
    }

    test block-f0 {f0 at the specification's ibias is gm1 over 2 pi sqrt(C_A C_B), with C_A and C_B a node} -body {
        lassign [block] ota gq block
        set hand [expr {[dict get $ota predictions gm1_us] * 1e-6 \
            / (2 * acos(-1) * sqrt([dict get $block node_a_pf] * [dict get $block node_b_pf]) * 1e-12) / 1e3}]
        list [expr {abs([dict get $block f0_at_ibias_khz] / $hand - 1) < 1e-9}] \
            [expr {abs([dict get $block ibias_tuned_na] * [dict get $block f0_at_ibias_khz] / 1e4 - 1) < 1e-9}]
    } -result {1 1}

    # By hand from the node equations (s C_A + G_A) v_A + Gm v_B = 0 and (s C_B + G_B) v_B = Gm v_A
    # with differential conductances G_A = (gmd + go)/2 and G_B = go/2, go = gm1/A.
    test block-qi-unequal {Qi with pair A heavier than pair B, by hand from the node equations} -body {
        lassign [block] ota gq block
        set gm1 [expr {[dict get $ota predictions gm1_us] * 1e-6}]
        set output [expr {$gm1 / [dict get $ota predictions gain_vv]}]
        set node_a [expr {[dict get $block node_a_pf] * 1e-12 / 2}]
        set node_b [expr {[dict get $block node_b_pf] * 1e-12 / 2}]
        set w0 [expr {$gm1 / 2 / sqrt($node_a * $node_b)}]
        set hand [expr {$w0 / (([dict get $gq gmd] + $output) / 2 / $node_a + $output / 2 / $node_b)}]
        expr {abs([dict get $block qi_block] / $hand - 1) < 1e-9}
    } -result 1

    # LOAD NODES
    # The proof case's OTAs with puctra_gq's damping pair at another width.
    proc node_with_damping {width} {
        variable tables
        set ota [ota]
        set sizes [dict get [puctra::size_gq [spec] $tables $ota] sizes]
        dict set sizes damping w $width
        return [puctra::load_node [spec] $tables $ota $sizes outp]
    }

    proc damping_part {node} {
        foreach device [dict get $node devices] {
            if {[dict get $device key] eq "damping"} { return [expr {[dict get $device capacitance] * 1e15}] }
        }
        error "no damping device on the node"
    }

    test nodes-found {every device with a terminal on outp and b_p, from the schematics' tables} -body {
        lmap node {outp b_p} {
            lsort [lmap device [puctra::load_node_devices $node] {
                list [dict get $device instance].[dict get $device name] [dict get $device terminals]
            }]
        }
    } -result {{{Xgq.Mdamp_a {drain gate}} {Xgq.Min_b drain} {Xgq.Msource_p drain} {Xota1.M4b drain} {Xota1.M5b drain} {Xota1.Mcmfb_in1 gate} {Xota2.M1a gate}} {{Xota1.M1a gate} {Xota2.M4a drain} {Xota2.M5a drain} {Xota2.Mcmfb_in3 gate}}}

    # By hand from the tt table at L 8 um: cdiode_w is 17.65 fF/um at the pair's tail of 0.455 V
    # and 0.208 nA/um, so 30 um hold 529.6 fF, and 24.36 fF/um at 0.42 um give 10.23 fF. The
    # oxide of 30 um by 8 um at about 8.3 fF/um2 is 2.0 pF, of which a diode in weak inversion
    # sees about (n - 1)/n, from 0.2 to 0.35.
    test nodes-wide-damping {a damping device of W 30 um raises the node by its table value} -body {
        set wide [node_with_damping 30]
        set narrow [node_with_damping 0.42]
        set rise [expr {([dict get $wide capacitance] - [dict get $narrow capacitance]) * 1e15}]
        list [expr {abs($rise / (529.6 - 10.23) - 1) < 0.01}] [expr {$rise / 2000 > 0.2 && $rise / 2000 < 0.35}] \
            [dict get [lindex [dict get $wide devices] 0] key]
    } -result {1 1 damping}

    test nodes-narrow-damping {the proof case's damping device of W 0.42 um adds 10.23 fF, under 1% of the MiM} -body {
        set part [damping_part [node_with_damping 0.42]]
        list [expr {abs($part / 10.23 - 1) < 0.01}] [expr {$part < 0.01 * 1999.6}]
    } -result {1 1}

    test nodes-no-damping {sizes of puctra_gq without the damping device fail and name it} -body {
        variable tables
        set ota [ota]
        set sizes [dict remove [dict get [puctra::size_gq [spec] $tables $ota] sizes] damping]
        puctra::load_node [spec] $tables $ota $sizes outp
    } -returnCodes error -result {damping, Mdamp_a of puctra_gq on the load node outp at tt: puctra_gq_sizes has no damping}

    test nodes-source {a device with its source on a load node is refused, not left out} -setup {
        set saved $::puctra::gq_devices
        lappend ::puctra::gq_devices Mfollower damping 1040 60 vdd outp outp vss
    } -body {
        variable tables
        set ota [ota]
        puctra::load_node [spec] $tables $ota [dict get [puctra::size_gq [spec] $tables $ota] sizes] outp
    } -cleanup {
        set ::puctra::gq_devices $saved
    } -returnCodes error -result {damping, Mfollower of puctra_gq on the load node outp at tt: a device with its gate and source on a load node is not counted}

    test nodes-tail {the damping pair's tail at 0.42 um lies within 5 mV of the 0.315 V of the sized schematic's operating point} -body {
        variable tables
        expr {abs([puctra::source_voltage $tables nfet 8 0.9 0.9 0 6.25e-9 0.42] - 0.315) < 0.005}
    } -result 1

    # HAND Q
    test hand-q {Q by hand from gm1, gmd, A and p2} -body {
        set qi [expr {1.0 / (0.1 / 1.0 + 2.0 / 2000)}]
        set hand [expr {$qi / (1 - 2 / (20e6 / ($qi * 100e3)))}]
        expr {abs([puctra::hand_q 1e-6 0.1e-6 2000 20 100e3] / $hand - 1) < 1e-12}
    } -result 1

    test hand-q-unstable {a p2 that puts xp at or under 2 fails} -body {
        puctra::hand_q 1e-6 0.1e-6 2000 1.8 100e3
    } -returnCodes error -result {xp of 1.818 leaves no stable Q by hand}

    test hand-q-inside {a hand Q 9.9% over the bench passes the 10% check} -body {
        format %.3f [puctra::compare_prediction "Q by hand" 10.99 10 0.10]
    } -result 1.099

    test hand-q-outside {a hand Q 10.1% under the bench fails the 10% check} -body {
        puctra::compare_prediction "Q by hand" 8.99 10 0.10
    } -returnCodes error -result {Q by hand predicted 8.99 is 0.899 times the simulated 10, outside 10%}

    test decay-inside {a q_decay 4.9% over q_100k passes the 5% check} -body {
        format %.3f [puctra::compare_prediction "q_decay against q_100k" 10.49 10 0.05]
    } -result 1.049

    test decay-outside {a q_decay 5.1% under q_100k fails the 5% check} -body {
        puctra::compare_prediction "q_decay against q_100k" 9.49 10 0.05
    } -returnCodes error -result {q_decay against q_100k predicted 9.49 is 0.949 times the simulated 10, outside 5%}

    # SETTINGS AND MISSES
    test settings-round-trip {numbers written as settings read back} -setup {
        variable root
        set path [file join $root build tests block pole.tcl]
        file mkdir [file dirname $path]
        puctra::write_text $path [puctra::settings_text "tests/block.test" [dict create pole {p2_mhz 21.9241 zero_mhz 43.8}]]
    } -body {
        puctra::read_setting $path "pole figures" pole
    } -result {p2_mhz 21.9241 zero_mhz 43.8}

    test pole-file-missing {a missing pole file fails before any run} -body {
        variable root
        puctra::compare_report [file join $root build sizing predictions.tcl] [file join $root build tests absent.tcl] \
            netlist bench [file join $root build tests block compare]
    } -returnCodes error -match glob -result {cannot read pole figures *absent.tcl}

    test compare-old-predictions {block predictions that name no ibias fail before any run} -setup {
        variable root
        set path [file join $root build tests block old_predictions.tcl]
        file mkdir [file dirname $path]
        puctra::write_text $path [puctra::settings_text "tests/block.test" [dict create block_predictions {f0_at_100n_khz 103.2}]]
    } -body {
        puctra::compare_block $path {} netlist bench ringdown [file join $root build tests block compare_old]
    } -returnCodes error -match glob -result {*old_predictions.tcl names no ibias and f0 for its block predictions, so an older puctra size wrote it}

    test compare-other-ibias {block predictions at 150 nA fail before any run, since the bench runs at 100 nA} -setup {
        variable root
        set path [file join $root build tests block other_predictions.tcl]
        file mkdir [file dirname $path]
        puctra::write_text $path [puctra::settings_text "tests/block.test" \
            [dict create block_predictions {ibias_na 150 f0_khz 100 f0_at_ibias_khz 151.3}]]
    } -body {
        puctra::compare_block $path {} netlist bench ringdown [file join $root build tests block compare_other]
    } -returnCodes error -result {the ac bench runs at ibias 100 nA and f0 100 kHz, and the predictions are for 150 nA and 100 kHz}

    test miss-kept {a ratio outside its tolerance is kept as a miss and still returned} -body {
        set misses {}
        list [format %.3f [puctra::ratio_or_miss gain 1200 1000 0.15 misses]] [llength $misses]
    } -result {1.200 1}

    test miss-none {a ratio inside its tolerance leaves no miss} -body {
        set misses {}
        list [format %.3f [puctra::ratio_or_miss gain 1100 1000 0.15 misses]] [llength $misses]
    } -result {1.100 0}
}
