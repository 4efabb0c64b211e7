# WRITERS
proc puctra::sizes_text {spec_path cells} {
    set lines [list "# written by puctra size from $spec_path"]
    dict for {name sizes} $cells {
        lappend lines "set $name \[dict create \\"
        dict for {key size} $sizes {
            if {[llength $size] == 1} {
                lappend lines [format "    %-12s %s \\" $key $size]
                continue
            }
            lappend lines [format "    %-12s {%s} \\" $key [join [lmap {field value} $size {
                list $field [expr {[string is double -strict $value] ? [format %g $value] : $value}]
            }]]]
        }
        lappend lines "\]"
    }
    return [join $lines \n]
}

proc puctra::sizing_report {spec_path spec result} {
    set predictions [dict get $result predictions]
    set gain [gain_bound [dict get $predictions gain_vv] [dict get $spec q]]
    set lines [list "<!-- written by puctra size from $spec_path -->" "# Sizes of the resonator" "" \
        [format "The specification asks for f0 of %g kHz with Q %g and a tolerable rise of %g on a differential load of %g pF. Gm is %.4f uS and each input device needs gm1 = 2 Gm = %.4f uS. Qi is %.4f, the chart gives x = %.3f, and the pole target is f1 = %.3f MHz." \
            [expr {[dict get $spec f0] / 1e3}] [dict get $spec q] [dict get $spec delta] \
            [expr {[dict get $spec load] * 1e12}] [expr {[differential_gm [dict get $spec f0] [dict get $spec load]] * 1e6}] \
            [expr {[dict get $result gm1] * 1e6}] [dict get $result qi] [dict get $result x] [expr {[dict get $result f1] / 1e6}]] \
        "" "## OTA, puctra_ota" "" "| device | model | W (um) | L (um) | m | series | sized by |" "| --- | --- | --- | --- | --- | --- | --- |"]
    dict for {key size} [dict get $result sizes] {
        lappend lines [format "| %s | %s | %g | %g | %d | %s | %s |" $key [dict get $size model] [dict get $size w] \
            [dict get $size l] [dict get $size m] [expr {[dict exists $size series] ? [dict get $size series] : ""}] \
            [dict get $result reasons $key]]
    }
    lappend lines "" "## Predictions at tt" "" "| figure | value |" "| --- | --- |"
    foreach {key label} {gain_vv "gain, V/V" gm1_us "gm1, uS" cn1_ff "Cn1 in differential mode, fF" \
            fold_pole_mhz "folding node pole, MHz" zero_mhz "input pair zero, MHz" p2_mhz "equivalent pole p2, MHz" \
            paper_pole_mhz "the paper's gm4/(4 pi Cn1), MHz" xp "physical pole factor xp" q_rise "Q/Qi at xp" \
            q "predicted Q" idd_ua "supply current with ibias, uA" vsd_fold_v "folding source VSD, V" \
            v_sink_v "sink VDS, V" v_tail_v "tail voltage, V"} {
        lappend lines [format "| %s | %.4g |" $label [dict get $predictions $key]]
    }
    foreach {cell title} {gq "Damping and input cell, puctra_gq" bias "Bias cell, puctra_bias"} {
        lappend lines "" "## $title" "" "| device | model | W (um) | L (um) | m | sized by |" "| --- | --- | --- | --- | --- | --- |"
        dict for {key size} [dict get $result $cell sizes] {
            lappend lines [format "| %s | %s | %g | %g | %d | %s |" $key [dict get $size model] [dict get $size w] \
                [dict get $size l] [dict get $size m] [dict get $result $cell reasons $key]]
        }
    }
    set loads [dict get $result loads]
    set unit [dict get $loads sizes unit]
    set block [dict get $result block]
    lappend lines "" "## Loads" "" [format "Each node has %d units of %s, %g um by %g um, which the kit's nominal ca and dw put at %.4f pF a node." \
        [dict get $loads sizes count] [dict get $unit model] [dict get $unit w] [dict get $unit l] [expr {[dict get $loads expected] * 1e12}]]
    set ibias [format %g [dict get $block ibias_na]]
    set f0 [format %g [dict get $block f0_khz]]
    lappend lines "" "## Predictions of the block at tt" "" "| figure | value |" "| --- | --- |"
    foreach {key label} [list f0_at_ibias_khz "f0 at ibias = $ibias nA, kHz" ibias_tuned_na "ibias for $f0 kHz, nA" \
            gmd_us "gmd, uS" qi_block "Qi from gmd and the OTA gain" q_at_f0 "Q at $f0 kHz" \
            idd_ua "supply current at the tuned ibias, uA" node_a_pf "node pair A, a node with its devices, pF" \
            node_b_pf "node pair B, a node with its devices, pF"] {
        lappend lines [format "| %s | %.4g |" $label [dict get $block $key]]
    }
    lappend lines "" "## Devices on the load nodes" "" \
        [format "Each node holds %.4f pF of MiM. The devices below add to it, on outp for node pair A and on b_p for node pair B." \
            [dict get $block mim_pf]] \
        "" "| node pair | cell | instance | device | terminals | fF |" "| --- | --- | --- | --- | --- | --- |"
    foreach {pair node} {A a B b} {
        foreach device [dict get $result nodes $node devices] {
            lappend lines [format "| %s | %s | %s | %s | %s | %.4g |" $pair [dict get $device cell] \
                "[dict get $device instance].[dict get $device name]" [dict get $device key] \
                [join [dict get $device terminals] " and "] [expr {[dict get $device capacitance] * 1e15}]]
        }
    }
    if {[dict exists $spec chosen]} {
        lappend lines "" [format "The specification gives no ibias, so the tool chose a bias unit of %.4g nA, with I1 of %d PMOS unit(s) and the damping pair's tail of %d bias units at %.1f per volt against its planned %.1f, and ibias of %.4g nA, one OTA's tail." \
            [expr {[dict get $spec bias_unit] * 1e9}] [dict get $spec chosen input_units] [dict get $spec chosen damping_units] \
            [dict get $spec chosen damping_gm_id] [dict get $spec chosen target_gm_id] [expr {[dict get $spec ibias] * 1e9}]]
        if {[dict exists $spec gm1_scale]} {
            lappend lines [format "A first pass put f0 off its target, so gm1 was sized %.4g times what the load alone asks for, to carry the devices on the nodes." [dict get $spec gm1_scale]]
        }
    }
    foreach outside [outside_range $spec] { lappend lines "" "Note: $outside." }
    lappend lines "" [format "The gain bounds Q at A/2 = %.0f against the target of %g." [dict get $gain bound] [dict get $spec q]]
    if {![dict get $gain met]} { lappend lines "The OTA gain is below 2 Q." }
    foreach warning [dict get $predictions warnings] { lappend lines "" "Warning: $warning." }
    return [join $lines \n]
}

# The tool's stated range, which report.md names when a specification leaves it.
namespace eval puctra {
    variable stated_range {f0 {10e3 1e6 1e3 kHz} q {2 30 1 {}} delta {0.05 0.15 1 {}} load {0.5e-12 4e-12 1e-12 pF}}
}

proc puctra::outside_range {spec} {
    variable stated_range
    set notes {}
    dict for {key bounds} $stated_range {
        lassign $bounds low high scale unit
        set value [dict get $spec $key]
        if {$value < $low * (1 - 1e-9) || $value > $high * (1 + 1e-9)} {
            set note [format "%s of %g %s lies outside the tool's stated range of %g to %g %s" \
                $key [expr {$value / $scale}] $unit [expr {$low / $scale}] [expr {$high / $scale}] $unit]
            lappend notes [string trim [regsub -all {  +} $note " "]]
        }
    }
    return $notes
}
