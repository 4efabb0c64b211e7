# PREDICTIONS AGAINST THE BENCH
proc puctra::read_predictions {path {name predictions}} {
    return [read_setting $path predictions $name]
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

# A ratio that passes its tolerance, or a miss kept in the caller's list, so that every line
# is still reported before the command fails.
proc puctra::ratio_or_miss {what predicted simulated tolerance misses_name} {
    upvar $misses_name misses
    if {[catch {compare_prediction $what $predicted $simulated $tolerance} ratio]} {
        lappend misses $ratio
        return [expr {double($predicted) / $simulated}]
    }
    return $ratio
}

# The pole figures come from the file that puctra pole wrote for the same extracted cell.
proc puctra::compare_report {predictions_path pole_path netlist bench folder} {
    set predictions [read_predictions $predictions_path]
    set pole [read_setting $pole_path "pole figures" pole]
    file mkdir $folder
    set deck [deck_head $bench {process tt temp 27 vdd 1.8} "ota bench at tt on the extracted puctra_ota"]
    lappend deck ".include [file normalize $netlist]" {*}[bench_control $bench] .end
    set bench_values [run_ngspice [file join $folder bench.spice] $deck]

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
        set ratio [ratio_or_miss $label $predicted $value 0.15 misses]
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f" $label $predicted $value $ratio]
    }
    if {[llength $misses]} { error "[join $lines \n]\n[join $misses \n]" }
    return [list $lines [dict create gain_vv [dict get $simulated gain_vv] p2_mhz $p2]]
}

# BLOCK AGAINST THE AC BENCH
# The hand Q takes gm1 and gmd from the resonator's operating point at the tuned ibias, and
# the OTA gain and p2 from the ota bench on the extracted cell. The ac bench measures f0 at
# 100 nA and tunes to 100 kHz, so it can judge only predictions made for that ibias and f0.
proc puctra::compare_block {predictions_path ota netlist bench ringdown folder} {
    set predictions [read_predictions $predictions_path block_predictions]
    if {![dict exists $predictions ibias_na] || ![dict exists $predictions f0_khz]} {
        error "$predictions_path names no ibias and f0 for its block predictions, so an older puctra size wrote it"
    }
    if {[printed $predictions ibias_na] != 100 || [printed $predictions f0_khz] != 100} {
        error [format "the ac bench runs at ibias 100 nA and f0 100 kHz, and the predictions are for %g nA and %g kHz" \
            [printed $predictions ibias_na] [printed $predictions f0_khz]]
    }
    file mkdir $folder
    set corner {process tt temp 27 vdd 1.8}
    set deck [deck_head $bench $corner "ac bench at tt on the puctra_resonator schematic"]
    lappend deck ".include [file normalize $netlist]" {*}[bench_control $bench] .end
    set figures [run_ngspice [file join $folder bench.spice] $deck]
    set tuned [printed $figures ibias_tuned_na]

    set deck [deck_head $bench $corner "operating point of puctra_resonator at the tuned ibias"]
    set deck [lmap line $deck { regsub {^\.param\s+ibias_na\s*=.*$} $line ".param ibias_na=$tuned" }]
    set devices {input_a xota1.xm1a input_b xota1.xm1b damping_a xgq.xmdamp_a damping_b xgq.xmdamp_b}
    lappend deck ".include [file normalize $netlist]" .control "set num_threads=1" op
    dict for {name path} $devices {
        lappend deck "let $name = @m.xdut.$path.msky130_fd_pr__nfet_01v8\[gm\]" "print $name"
    }
    lappend deck .endc .end
    set values [run_ngspice [file join $folder operating_point.spice] $deck]

    set gm1 [expr {([printed $values input_a] + [printed $values input_b]) / 2.0}]
    set gmd [expr {([printed $values damping_a] + [printed $values damping_b]) / 2.0}]
    set hand [hand_q $gm1 $gmd [dict get $ota gain_vv] [dict get $ota p2_mhz] 100e3]
    set simulated [printed $figures q_100k]

    set lines {}
    set misses {}
    foreach {key figure label} {f0_at_ibias_khz f0_at_100n_khz "f0 at 100 nA, kHz" q_at_f0 q_100k "Q at 100 kHz"
            idd_ua idd_ua "supply current at the tuned ibias, uA"} {
        set value [printed $figures $figure]
        set predicted [printed $predictions $key]
        set ratio [ratio_or_miss $label $predicted $value 0.15 misses]
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f" $label $predicted $value $ratio]
    }
    set ratio [ratio_or_miss "Q by hand" $hand $simulated 0.10 misses]
    lappend lines [format "Q by hand from gm1 %.4f uS, gmd %.4f uS, A %.0f and p2 %.2f MHz: %.4g, simulated %.4g, ratio %.3f" \
        [expr {$gm1 * 1e6}] [expr {$gmd * 1e6}] [dict get $ota gain_vv] [dict get $ota p2_mhz] $hand $simulated $ratio]

    # ringdown, in its own folder since the deck writes its waveform where it runs
    set run [file join $folder ringdown]
    file mkdir $run
    set deck [deck_head $ringdown $corner "ringdown bench at tt on the puctra_resonator schematic"]
    lappend deck ".include [file normalize $netlist]" {*}[bench_control $ringdown] .end
    write_text [file join $run ringdown.spice] [join $deck \n]
    run_batch [list [file join $run ringdown.spice]] 1
    set decay [dict get [ringdown_figures [file join $run ringdown.txt]] q_decay]
    set ratio [ratio_or_miss "q_decay against q_100k" $decay $simulated 0.05 misses]
    lappend lines [format "q_decay from the ringdown bench %.4g against q_100k %.4g, ratio %.4f" $decay $simulated $ratio]
    if {[llength $misses]} { error "[join $lines \n]\n[join $misses \n]" }
    return $lines
}

# 1/Qi = gmd/gm1 + 2/A, lifted by the closed form of the pole chart at xp = p2/(Qi f0).
proc puctra::hand_q {gm1 gmd gain p2_mhz f0} {
    set qi [expr {1.0 / ($gmd / $gm1 + 2.0 / $gain)}]
    set xp [expr {$p2_mhz * 1e6 / ($qi * $f0)}]
    if {$xp <= 2} { error [format "xp of %.3f leaves no stable Q by hand" $xp] }
    return [expr {$qi * [closed_form $xp]}]
}
