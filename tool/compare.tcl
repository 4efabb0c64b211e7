# PREDICTIONS AGAINST THE BENCH
proc puctra::read_predictions {path {name predictions}} {
    return [read_setting $path predictions $name]
}

# A bench's own control block, run on a cell netlist beside the bench's circuit.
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
# is still reported before the command fails. A figure that is not a number, or a simulated
# zero, gives no ratio and fails at once.
proc puctra::ratio_or_miss {what predicted simulated tolerance misses_name} {
    upvar $misses_name misses
    if {[catch {compare_prediction $what $predicted $simulated $tolerance} ratio]} {
        if {![decimal $predicted] || ![decimal $simulated] || $simulated == 0} { error $ratio }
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
# the OTA gain and p2 from the ota bench on the extracted cell. Here the ac bench keeps its own
# 100 nA and 100 kHz, so it can judge only predictions made for that ibias and f0, and puctra
# point runs it at the predictions' own.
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
    set figures [run_ngspice [file join $folder bench.spice] \
        [bench_deck $bench $corner "ac bench at tt on the puctra_resonator schematic" {} $netlist]]
    set tuned [printed $figures ibias_tuned_na]

    set deck [bench_with_parameters $bench $corner "operating point of puctra_resonator at the tuned ibias" \
        [dict create ibias_na $tuned]]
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

    set deck [bench_deck $ringdown $corner "ringdown bench at tt on the puctra_resonator schematic" {} $netlist]
    lassign [ringdown_run $deck [file join $folder ringdown]] -> ringing
    set decay [dict get $ringing q_decay]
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

# LOAD NODES AGAINST THE SCHEMATIC
# A node's capacitance comes from the imaginary part of its admittance, with a unit AC current
# into each node of the pair in opposite senses and the inputs held. The gyrator through the
# other pair adds an inductive part, B = w C - 1/(w L), so two frequencies give C. Near f0 the
# damping on the other pair bends that part away from 1/w, by 5 fF on pair B of the proof
# case, so the two frequencies are ten and twenty times f0, well under the OTAs' second pole.
# Each pair's own MiM units run alone beside it, and what the devices add is the difference,
# so that a fault in one pair's MiM is not reported as its devices.
proc puctra::fitted_capacitance {first first_susceptance second second_susceptance} {
    foreach frequency [list $first $second] {
        if {![positive $frequency]} { error "the frequency '$frequency' is not a positive number" }
    }
    foreach susceptance [list $first_susceptance $second_susceptance] {
        if {![decimal $susceptance]} { error "the susceptance '$susceptance' is not a number" }
    }
    if {$first == $second} { error "one frequency twice fits no capacitance" }
    set w1 [expr {2 * acos(-1) * $first}]
    set w2 [expr {2 * acos(-1) * $second}]
    set capacitance [expr {($second_susceptance * $w2 - $first_susceptance * $w1) / ($w2 * $w2 - $w1 * $w1)}]
    if {$capacitance <= 0} { error [format "the node's susceptance fits %.4g F, not a capacitance" $capacitance] }
    return $capacitance
}

# The bench's circuit with .param lines set by name, so that a run sits at the predictions'
# ibias or follows a specification's f0 and tuning range.
proc puctra::bench_with_parameters {bench corner title parameters} {
    return [with_parameters [deck_head $bench $corner $title] $parameters $bench]
}

# A name that the deck does not set fails, since the run would keep the bench's own value.
proc puctra::with_parameters {lines parameters bench} {
    dict for {name value} $parameters {
        set index [lsearch -regexp $lines "^\\.param\\s+$name\\s*="]
        if {$index < 0} { error "bench $bench sets no .param $name" }
        lset lines $index ".param $name=$value"
    }
    return $lines
}

# The bench with its control block on a cell netlist.
proc puctra::bench_deck {bench corner title parameters netlist} {
    set lines [bench_with_parameters $bench $corner $title $parameters]
    lappend lines ".include [file normalize $netlist]" {*}[bench_control $bench] .end
    return $lines
}

# The ringdown deck runs in a folder of its own, since it writes its waveform where it runs. A
# waveform left by an earlier run is deleted first, so that a run that writes none fails.
# Returns the values that the deck printed and the figures of its waveform.
proc puctra::ringdown_run {lines folder {cycles ""}} {
    file mkdir $folder
    set waveform [file join $folder ringdown.txt]
    file delete $waveform
    set deck [file join $folder ringdown.spice]
    write_text $deck [join $lines \n]
    set output [lindex [run_batch [list $deck] 1] 0 0]
    return [list [printed_values $output] [ringdown_figures $waveform $cycles]]
}

# The MiM units on one node of a cell, found through the cell's instances of puctra_loads and
# moved onto another net with their bottom plates on ground.
proc puctra::node_mims {netlist cell node net} {
    set ports {}
    set bodies {}
    set inside ""
    foreach line [spice_lines $netlist] {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set ports $inside [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set bodies $inside {}
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            dict lappend bodies $inside $words
        }
    }
    foreach name [list $cell puctra_loads] {
        if {![dict exists $bodies $name]} { error "$netlist holds no subcircuit $name" }
    }

    # ports of puctra_loads on the node
    set loads_ports [dict get $ports puctra_loads]
    set plates {}
    set placed 0
    foreach words [dict get $bodies $cell] {
        if {![string match -nocase x* [lindex $words 0]]} { continue }
        set positional [lsearch -all -inline -not -glob $words *=*]
        if {[lindex $positional end] ne "puctra_loads"} { continue }
        incr placed
        set wires [lrange $positional 1 end-1]
        if {[llength $wires] != [llength $loads_ports]} {
            error "$netlist: [lindex $words 0] connects [llength $wires] nets to the [llength $loads_ports] ports of puctra_loads"
        }
        foreach wire $wires port $loads_ports {
            if {$wire eq $node} { lappend plates $port }
        }
    }
    if {!$placed} { error "$netlist: $cell places no puctra_loads" }

    set mims {}
    foreach plate $plates {
        foreach words [dict get $bodies puctra_loads] {
            if {[string match -nocase x* [lindex $words 0]] && [lindex $words 1] eq $plate \
                    && [string match sky130_fd_pr__cap_mim_* [lindex $words 3]]} {
                lappend mims [join [lreplace $words 1 2 $net 0]]
            }
        }
    }
    if {![llength $mims]} { error "$netlist has no MiM unit of $cell on $node" }
    return $mims
}

proc puctra::node_figures {predictions_path netlist bench folder} {
    set block [read_predictions $predictions_path block_predictions]
    set ibias [printed $block ibias_na]
    set f0 [expr {[printed $block f0_at_ibias_khz] * 1e3}]
    set corner [dict create process tt temp 27 vdd [printed $block vdd_v]]
    set mims [dict create a [node_mims $netlist puctra_resonator outp mim_plate] \
        b [node_mims $netlist puctra_resonator b_p mim_plate]]
    file mkdir $folder

    # response at the predictions' ibias
    set deck [bench_with_parameters $bench $corner "puctra_resonator at the predicted ibias, response" \
        [dict create ibias_na $ibias]]
    lappend deck ".include [file normalize $netlist]" .control "set num_threads=1" \
        [format "ac dec 200 %.6g %.6g" [expr {$f0 / 30}] [expr {$f0 * 30}]] {*}[peak_script] \
        "let width = f_high - f_low" "let start = f_low - width" \
        "if start lt f_low / 2" "  let start = f_low / 2" "end" "let stop = f_high + width" \
        {ac lin 4001 $&start $&stop} {*}[peak_script] "print f_peak f_low f_high" .endc .end
    set response [run_ngspice [file join $folder response.spice] $deck]
    lassign [lmap name {f_peak f_low f_high} { printed $response $name }] peak low high
    if {!($low > 0 && $low < $peak && $high > $peak)} {
        error "the response at $ibias nA has no peak with a 3 dB fall on each side: f_low $low, f_peak $peak, f_high $high"
    }

    # admittance of each node pair
    set figures [dict create f0_at_ibias_khz [expr {$peak / 1e3}] q_at_ibias [expr {$peak / ($high - $low)}]]
    # ngspice's ac lin 2 runs one point, so three run and the ends are used
    set frequencies [list [expr {10 * $f0}] [expr {20 * $f0}]]
    # outp and outn are ports of the resonator, and b_p and b_n are its inner nets
    foreach {pair plus minus probe_plus probe_minus} {a outp outn outp outn b b_p b_n xdut.b_p xdut.b_n} {
        set probed [file join $folder probed_$pair.spice]
        probed_netlist $netlist puctra_resonator [list "Iprobe_$plus 0 $plus dc 0 ac 1" "Iprobe_$minus 0 $minus dc 0 ac 1 180"] $probed
        set deck [bench_with_parameters $bench $corner \
            "puctra_resonator at the predicted ibias, admittance of node pair [string toupper $pair]" [dict create ibias_na $ibias]]
        set deck [without_ac $deck $bench]
        lappend deck "Vmim mim_plate 0 dc 0 ac 1" {*}[dict get $mims $pair]
        lappend deck ".include [file normalize $probed]" .control "set num_threads=1" \
            [format "ac lin 3 %.6g %.6g" {*}$frequencies] \
            "let admittance = 2 / (v($probe_plus) - v($probe_minus))" \
            "let first = imag(admittance\[0\])" "let second = imag(admittance\[2\])" "print first second"
        lappend deck "let mim_susceptance = -imag(i(Vmim)\[0\])" "print mim_susceptance" .endc .end
        set values [run_ngspice [file join $folder admittance_$pair.spice] $deck]
        dict set figures node_${pair}_pf [expr {1e12 * [fitted_capacitance [lindex $frequencies 0] [printed $values first] \
            [lindex $frequencies 1] [printed $values second]]}]
        dict set figures mim_${pair}_pf [expr {1e12 * [printed $values mim_susceptance] / (2 * acos(-1) * [lindex $frequencies 0])}]
    }
    return [list $block $figures]
}

proc puctra::peak_script {} {
    return {"let response = mag(v(outp) - v(outn))" "meas ac peak max response" "meas ac f_peak max_at response"
        "let corner = peak / sqrt(2)" "meas ac f_low when response=corner rise=last"
        "meas ac f_high when response=corner fall=last"}
}

# Each pair's MiM within 1% and its devices within 15%, and f0 and Q at the predictions' ibias
# within 10% and 20%. Each line is kept, and a miss also goes to the list that is returned.
proc puctra::node_comparison {block figures} {
    set mim [printed $block mim_pf]
    set ibias [printed $block ibias_na]
    set compared {}
    foreach pair {a b} {
        set own [dict get $figures mim_${pair}_pf]
        set name [string toupper $pair]
        lappend compared "MiM of a node of pair $name, pF" $mim $own 0.01 \
            "devices on a node of pair $name, fF" [expr {([printed $block node_${pair}_pf] - $mim) * 1e3}] \
            [expr {([dict get $figures node_${pair}_pf] - $own) * 1e3}] 0.15
    }
    lappend compared "f0 at $ibias nA, kHz" [printed $block f0_at_ibias_khz] [dict get $figures f0_at_ibias_khz] 0.10 \
        "Q at $ibias nA" [printed $block q_at_f0] [dict get $figures q_at_ibias] 0.20
    set lines {}
    set misses {}
    foreach {label predicted simulated tolerance} $compared {
        set ratio [ratio_or_miss $label $predicted $simulated $tolerance misses]
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f" $label $predicted $simulated $ratio]
    }
    return [list $lines $misses]
}

proc puctra::node_report {predictions_path netlist bench folder} {
    lassign [node_figures $predictions_path $netlist $bench $folder] block figures
    write_text [file join $folder node.tcl] [settings_text "puctra node from $predictions_path and $netlist" \
        [dict create node $figures]]
    lassign [node_comparison $block $figures] lines misses
    set lines [linsert $lines 0 [format "nodes at %g nA on the schematic: %.4f pF on pair A and %.4f pF on pair B, against %.4f pF and %.4f pF predicted" \
        [printed $block ibias_na] [dict get $figures node_a_pf] [dict get $figures node_b_pf] \
        [printed $block node_a_pf] [printed $block node_b_pf]]]
    if {[llength $misses]} { error "[join $lines \n]\n[join $misses \n]" }
    return $lines
}

# BENCHES AT A SPECIFICATION'S POINT
# The ac and ringdown benches run on the sized schematic at tt with the specification's ibias and
# f0, and tune over 0.3 to 3 times that ibias, as the proof case does over 30 nA to 300 nA.
proc puctra::point_parameters {block} {
    set ibias [dict get $block ibias_na]
    return [dict create ibias_na [format %.10g $ibias] f0_hz [format %.10g [expr {[dict get $block f0_khz] * 1e3}]] \
        ibias_low_na [format %.10g [expr {0.3 * $ibias}]] ibias_high_na [format %.10g [expr {3 * $ibias}]]]
}

proc puctra::point_figures {predictions_path netlist ac ringdown folder} {
    set block [read_predictions $predictions_path block_predictions]
    foreach key {ibias_na f0_khz vdd_v f0_at_ibias_khz q_at_f0 ibias_tuned_na idd_ua} {
        if {![dict exists $block $key]} { error "$predictions_path gives no $key in its block predictions" }
    }
    foreach key {ibias_na f0_khz vdd_v} {
        if {![positive [dict get $block $key]]} {
            error "$predictions_path gives $key '[dict get $block $key]', which is not a positive number"
        }
    }
    set parameters [point_parameters $block]
    set corner [dict create process tt temp 27 vdd [dict get $block vdd_v]]
    set where [format "at tt on the puctra_resonator schematic, f0 %s Hz and ibias %s nA" \
        [dict get $parameters f0_hz] [dict get $parameters ibias_na]]
    set ac_deck [bench_deck $ac $corner "ac bench $where" $parameters $netlist]
    set ringdown_deck [bench_deck $ringdown $corner "ringdown bench $where" $parameters $netlist]
    file mkdir $folder

    set values [run_ngspice [file join $folder ac.spice] $ac_deck]
    set figures [dict create]
    foreach key {f0_at_100n_khz ibias_tuned_na f0_tuned_khz q_100k idd_ua} {
        dict set figures $key [printed $values $key]
    }

    # The ringdown bench prints its tuned ibias only when the tuning reached f0, so a burst away
    # from f0 fails here rather than read a Q.
    # A low Q rings down below a millionth of the burst within the fit's 20 cycles, so the fit
    # takes two cycles for each unit of the simulated Q, four at least, the envelope then falling
    # by about exp(-2 pi) over them.
    set cycles [expr {min($puctra::ringdown_cycles, max(4, int(floor(2 * [dict get $figures q_100k]))))}]
    lassign [ringdown_run $ringdown_deck [file join $folder ringdown] $cycles] values ringing
    printed $values ibias_tuned_na
    dict set figures q_decay [dict get $ringing q_decay]
    dict set figures f_ring_khz [dict get $ringing f_ring_khz]
    return [list $block $figures]
}

# f0 at the predictions' ibias and Q at f0 within 15%. The tuned ibias and the supply current are
# reported without a limit, and a ringdown that does not decay misses.
proc puctra::point_comparison {block figures} {
    set ibias [printed $block ibias_na]
    set f0 [printed $block f0_khz]
    set lines {}
    set misses {}
    foreach {key figure label} [list f0_at_ibias_khz f0_at_100n_khz "f0 at $ibias nA, kHz" q_at_f0 q_100k "Q at $f0 kHz"] {
        set predicted [printed $block $key]
        set simulated [printed $figures $figure]
        set ratio [ratio_or_miss $label $predicted $simulated 0.15 misses]
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f" $label $predicted $simulated $ratio]
    }
    foreach {key label} [list ibias_tuned_na "ibias tuned to $f0 kHz, nA" idd_ua "supply current at the tuned ibias, uA"] {
        set predicted [printed $block $key]
        set simulated [printed $figures $key]
        set ratio [compare_prediction $label $predicted $simulated Inf]
        lappend lines [format "%s: predicted %.4g, simulated %.4g, ratio %.3f, no limit" $label $predicted $simulated $ratio]
    }
    set decay [printed $figures q_decay]
    lappend lines [format "q_decay from the ringdown bench %.4g beside q_100k %.4g, ringing at %.4g kHz" \
        $decay [printed $figures q_100k] [printed $figures f_ring_khz]]
    if {!($decay > 0)} { lappend misses [format "the ringdown's envelope does not decay, q_decay %.4g" $decay] }
    return [list $lines $misses]
}

proc puctra::point_report {predictions_path netlist ac ringdown folder} {
    lassign [point_figures $predictions_path $netlist $ac $ringdown $folder] block figures
    write_text [file join $folder point.tcl] [settings_text "puctra point from $predictions_path and $netlist" \
        [dict create point $figures]]
    lassign [point_comparison $block $figures] lines misses
    set parameters [point_parameters $block]
    set lines [linsert $lines 0 [format "benches at tt on the schematic at f0 %g kHz and ibias %s nA, tuned from %s nA to %s nA" \
        [dict get $block f0_khz] [dict get $parameters ibias_na] [dict get $parameters ibias_low_na] \
        [dict get $parameters ibias_high_na]]]
    if {[llength $misses]} { error "[join $lines \n]\n[join $misses \n]" }
    return $lines
}
