# COMMAND
# Where the tool chose ibias, the devices on the load nodes would otherwise pull f0 under its
# target by what they add to Cnode. So when the first pass predicts f0 more than 2% off, the
# sizing runs once more with gm1 scaled by the miss.
proc puctra::size_resonator {spec tables chart} {
    set result [size_pass $spec $tables $chart]
    set block [dict get $result block]
    set miss [expr {[dict get $spec f0] / ([dict get $block f0_at_ibias_khz] * 1e3)}]
    if {[dict exists $result spec chosen] && abs($miss - 1) > [rule chosen_f0_tolerance]} {
        dict set spec gm1_scale $miss
        set result [size_pass $spec $tables $chart]
    }
    check_block [dict get $result spec] [dict get $result block] [dict get $result reasons_of_block]
    dict unset result reasons_of_block
    return $result
}

proc puctra::size_pass {spec tables chart} {
    set spec [choose_bias $spec $tables $chart]
    set result [size_ota $spec $tables $chart]
    set spec [dict get $result spec]
    set gq [size_gq $spec $tables $result]
    set loads [size_loads $spec]
    set nodes [block_nodes $spec $tables $result [dict get $gq sizes]]
    set block [predict_block $spec $result $gq $loads $nodes]
    dict set result reasons_of_block [block_reasons $spec $result $gq $loads $block $nodes]
    dict set result spec $spec
    dict set result gq $gq
    dict set result bias [size_bias $spec [dict get $result sizes]]
    dict set result loads $loads
    dict set result nodes $nodes
    dict set result block $block
    return $result
}

# gm1 that f0 and the load ask for, scaled on a second pass of a chosen ibias.
proc puctra::sized_gm1 {spec} {
    set gm1 [input_device_gm [dict get $spec f0] [dict get $spec load]]
    if {[dict exists $spec gm1_scale]} { set gm1 [expr {$gm1 * [dict get $spec gm1_scale]}] }
    return $gm1
}

proc puctra::size_command {spec_path tables chart folder} {
    set spec [read_spec $spec_path]
    set result [size_resonator $spec $tables $chart]
    set block [dict get $result block]
    set loads [dict get $result loads]
    file mkdir $folder
    write_text [file join $folder sizes.tcl] [sizes_text $spec_path [dict create \
        puctra_ota_sizes [dict get $result sizes] puctra_gq_sizes [dict get $result gq sizes] \
        puctra_bias_sizes [dict get $result bias sizes] puctra_load_sizes [dict get $loads sizes]]]
    set predictions [dict get $result predictions]
    dict set predictions pole_target_mhz [expr {[dict get $result f1] / 1e6}]
    write_text [file join $folder predictions.tcl] [settings_text "puctra size from $spec_path" \
        [dict create predictions $predictions block_predictions $block]]
    write_text [file join $folder report.md] [sizing_report $spec_path [dict get $result spec] $result]
    set lines [list [format "x %.3f, f1 %.3f MHz, I4 %.1f nA, gain %.0f V/V, p2 %.2f MHz, xp %.2f, Q %.3f, supply %.4f uA" \
        [dict get $result x] [expr {[dict get $result f1] / 1e6}] [expr {[dict get $result cascode current] * 1e9}] \
        [dict get $predictions gain_vv] [dict get $predictions p2_mhz] [dict get $predictions xp] \
        [dict get $predictions q] [dict get $predictions idd_ua]]]
    lappend lines [format "block: f0 at %g nA %.2f kHz, ibias for %g kHz %.1f nA, Q %.3f, supply %.3f uA, nodes %.3f pF on pair A and %.3f pF on pair B" \
        [dict get $block ibias_na] [dict get $block f0_at_ibias_khz] [dict get $block f0_khz] \
        [dict get $block ibias_tuned_na] [dict get $block q_at_f0] [dict get $block idd_ua] \
        [dict get $block node_a_pf] [dict get $block node_b_pf]]
    foreach warning [dict get $predictions warnings] { lappend lines "warning: $warning" }
    return $lines
}
