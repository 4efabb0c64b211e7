# PREDICTIONS AGAINST THE BENCH
proc puctra::read_predictions {path} {
    return [read_setting $path predictions predictions]
}

# The ota bench's own control block, run on the extracted cell at tt.
proc puctra::bench_control {bench} {
    set control {}
    set inside 0
    foreach line [split [read_text $bench bench] \n] {
        if {[string match -nocase .control* [string trim $line]]} { set inside 1 }
        if {$inside} { lappend control $line }
        if {[string match -nocase .endc* [string trim $line]]} { set inside 0 }
    }
    if {![llength $control]} { error "$bench has no control block" }
    return $control
}

proc puctra::compare_prediction {what predicted simulated {tolerance 0.15}} {
    if {![positive $predicted]} { error "$what predicted '$predicted' is not a positive number" }
    if {![positive $simulated]} { error "$what simulated '$simulated' is not a positive number" }
    set ratio [expr {double($predicted) / $simulated}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "%s predicted %.4g is %.3f times the simulated %.4g, outside %.0f%%" \
            $what $predicted $ratio $simulated [expr {$tolerance * 100}]]
    }
    return $ratio
}

proc puctra::compare_report {predictions_path netlist bench folder} {
    set predictions [read_predictions $predictions_path]
    file mkdir $folder
    set deck [deck_head $bench {process tt temp 27 vdd 1.8} "ota bench at tt on the extracted puctra_ota"]
    lappend deck ".include [file normalize $netlist]" {*}[bench_control $bench] .end
    set bench_values [run_ngspice [file join $folder bench.spice] $deck]
    set pole [pole_figures $netlist $bench [file join $folder pole]]

    set qi_f0 [expr {[printed $predictions qi] * [printed $predictions f0_hz]}]
    set p2 [dict get $pole p2_simulated_mhz]
    set xp [expr {$p2 * 1e6 / $qi_f0}]
    set simulated [dict create \
        gain_vv [expr {pow(10, [printed $bench_values dc_gain_db] / 20)}] \
        fold_pole_mhz [dict get $pole fold_simulated_mhz] \
        zero_mhz [dict get $pole zero_mhz] \
        p2_mhz $p2 \
        xp $xp \
        q_rise [expr {$xp > 2 ? [closed_form $xp] : Inf}] \
        idd_ua [printed $bench_values idd_ua] \
        vsd_fold_v [printed $bench_values vsd_fold_v]]
    set labels {gain_vv "gain, V/V" fold_pole_mhz "folding node pole, MHz" \
        zero_mhz "input pair zero, MHz, by hand from the extracted operating point" \
        p2_mhz "equivalent pole p2, MHz" xp "physical pole factor xp" q_rise "Q/Qi at xp" \
        idd_ua "supply current with ibias, uA" vsd_fold_v "folding source VSD, V"}
    set lines {}
    set misses {}
    dict for {key label} $labels {
        set value [dict get $simulated $key]
        set predicted [printed $predictions $key]
        if {[catch {compare_prediction $label $predicted $value} ratio]} {
            lappend misses $ratio
            set ratio [expr {double($predicted) / $value}]
        }
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f" $label $predicted $value $ratio]
    }
    if {[llength $misses]} { error "[join $lines \n]\n[join $misses \n]" }
    return $lines
}
