# SPECIFICATION
# A specification needs only f0, q, delta and load. The kit, the supply and the folding node's
# wiring default to the proof case's, and ibias and the bias unit, given together or not at
# all, are chosen by the sizing when absent.
namespace eval puctra {
    variable spec_needed {f0 q delta load}
    variable spec_defaults [dict create kit sky130A nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8 \
        vdd 1.8 fold_wiring 5.41e-15 fold_coupling 1.22e-15]
    variable spec_numbers {f0 q delta load vdd ibias bias_unit fold_wiring fold_coupling}
    variable spec_names {kit nfet pfet}
}

proc puctra::read_spec {path} {
    return [check_spec [read_setting $path specification resonator]]
}

proc puctra::check_spec {spec} {
    variable spec_needed
    variable spec_defaults
    variable spec_numbers
    variable spec_names
    if {[catch {dict size $spec}]} { error "the specification is not a dict" }
    foreach key $spec_needed {
        if {![dict exists $spec $key]} { error "the specification has no $key" }
    }
    set spec [dict merge $spec_defaults $spec]
    set bias [lmap key {ibias bias_unit} { dict exists $spec $key }]
    if {$bias eq {1 0} || $bias eq {0 1}} { error "the specification gives one of ibias and bias_unit, and needs both or neither" }
    foreach key $spec_numbers {
        if {![dict exists $spec $key]} { continue }
        if {![positive [dict get $spec $key]]} {
            error "the specification's $key must be a positive number, not '[dict get $spec $key]'"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) [dict get $spec kit]]
    set devices [file join $kit libs.tech combined continuous models_fet.spice]
    if {![file readable $devices]} { error "the specification's kit [dict get $spec kit] is not in $::env(PDK_ROOT)" }
    set text [read_text $devices "the kit's device models"]
    foreach key {nfet pfet} {
        set device [dict get $spec $key]
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $device]\\s" $text]} {
            error "the specification's $key $device is not a device of [dict get $spec kit]"
        }
    }
    if {[dict exists $spec ibias] && ![whole_number [expr {[dict get $spec ibias] / [dict get $spec bias_unit]}]]} {
        error "the specification's ibias is not a whole number of bias units"
    }
    return $spec
}

# A quotient of currents is whole when it lies within a millionth of an integer, since 120 nA
# over 40 nA comes out as 2.9999999999999996 in floating point.
proc puctra::whole_number {quotient} {
    return [expr {abs($quotient - round($quotient)) <= 1e-6}]
}

# RULES
# Unit devices and planned voltages that the sizing keeps. Every current is a whole number of
# bias units, and every ratio is a count of equal devices (design review, B2). No mirror gives
# more than four times its diode, and the diodes that head a chain take four units, so that one
# device's mismatch is not multiplied into the whole branch. The unit devices are drawn for the
# proof case's bias unit of 12.5 nA (reference_unit).
namespace eval puctra {
    variable rules [dict create \
        input_lengths {1 0.5 0.15} input_unit 2 input_peak_share 0.88 input_overshoot 0.05 zero_factor 2 \
        supply_low_share 0.9 tail_headroom 0.2 \
        mirror_n {w 1 l 8} mirror_p {w 0.5 l 4} pmos_lengths {4 2 1} pmos_unit_units 2 reference_unit 12.5e-9 \
        cascode_p_length 0.5 cascode_short_length 0.15 cascode_count 4 cascode_longest 8 \
        cascode_n {w 0.42 l 1} \
        level_p {w 0.42 l 10} level_p_current 62.5e-9 level_n {w 0.42 l 8} level_n_current 25e-9 \
        cmfb_input {w 1 l 1} cmfb_pair_units 2 cm_share 0.5 \
        fold_headroom 0.3 fold_margin 0.07 sink_headroom 0.11 \
        planned_fold 0.45 planned_tail 0.35 planned_gain 2000 \
        loop_gain_limit 0.5 iteration_limit 50 settled_voltage 1e-9 search_limit 200 stack_limit 20 \
        gq_length 8 damping_lengths {4 2 1} damping_node_share 0.02 damping_peak_share 0.8 damping_floor_share 0.5 \
        damping_tolerance 0.02 damping_ceiling 0.97 \
        least_width 0.42 kit_longest 20 f0_tolerance 0.1 chosen_f0_tolerance 0.02 load_units 4 mirror_ratio 4 head_units 4 cmfb_gain 2]
}

proc puctra::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# A unit device carries a fixed number of bias units. Where the bias unit is larger than the
# reference unit, the device widens with it, so that it keeps the density and the voltages that
# the proof case was planned at. Below it the device keeps its width and runs deeper in weak
# inversion.
proc puctra::unit_size {spec name} {
    set size [rule $name]
    set scale [expr {max(1.0, [dict get $spec bias_unit] / [rule reference_unit])}]
    if {[llength $size] == 1} { return [expr {$scale == 1 ? $size : round($size * $scale * 100) / 100.0}] }
    if {$name eq "mirror_p" && [dict exists $spec pmos_length]} {
        set scale [expr {$scale * [dict get $spec pmos_length] / [dict get $size l]}]
        dict set size l [dict get $spec pmos_length]
    }
    if {$scale != 1} { dict set size w [expr {max([rule least_width], round([dict get $size w] * $scale * 100) / 100.0)}] }
    return $size
}

# A level stack device keeps the current a square that the proof case's replica gives it, so
# that a stack of a few devices still drops the headroom. A larger current widens it and a
# smaller one lengthens it, up to L 20 um, where the kit's continuous models end.
proc puctra::level_size {name current} {
    set size [rule $name]
    set drawn [rule ${name}_current]
    if {$current >= $drawn} {
        dict set size w [expr {round([dict get $size w] * $current / $drawn * 100) / 100.0}]
    } else {
        dict set size l [expr {min([rule kit_longest], ceil([dict get $size l] * $drawn / $current * 10 - 1e-6) / 10.0)}]
    }
    return $size
}

proc puctra::whole_units {current unit} {
    return [expr {int(ceil($current / $unit - 1e-9))}]
}

# NAMED RULES
# Each sizing step runs inside the rule that sized its device, and an error that leaves it is
# prefixed with the device and the rule once, by the innermost step.
proc puctra::asking {device rule body} {
    try {
        set result [uplevel 1 $body]
    } on return {result} {
        return -level 2 $result
    } trap {PUCTRA NAMED} {message} {
        return -code error -errorcode {PUCTRA NAMED} $message
    } on error {message} {
        return -code error -errorcode {PUCTRA NAMED} "$device, $rule: $message"
    }
    return $result
}

proc puctra::bound_reached {what rule} {
    return -code error -errorcode {PUCTRA BOUND} "$what within [puctra::rule $rule] passes (rule $rule)"
}

# TABLE ACCESS
proc puctra::lookup {tables device corner quantity length vds vsb by value} {
    return [in_table $tables $device $corner table_lookup $quantity $length $vds $vsb $by $value]
}

proc puctra::in_table {tables device corner command args} {
    set table [read_table [table_path $tables $device {*}$corner]]
    if {[catch {$command $table {*}$args} message]} {
        lassign $corner process temp
        error "at $process, $temp C, $message"
    }
    return $message
}

# INPUT PAIR
# The pair's source follows vcm down by one VGS, which sets its body bias, so the tail voltage
# is solved with the lookup.
proc puctra::input_bias {spec tables corner vdd current width length} {
    set vcm [expr {$vdd / 2.0}]
    set fold [expr {$vdd - [rule planned_fold]}]
    set density [expr {$current / ($width * 1e-6)}]
    set tail 0.3
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set vgs [lookup $tables nfet $corner vgs $length [expr {$fold - $tail}] $tail id_w $density]
        set last $tail
        set tail [expr {$vcm - $vgs}]
        if {$tail < 0} {
            error [format "at %.4g nA/um and L %g um the pair's VGS of %.3f V passes vcm of %.3f V and leaves no tail" \
                [expr {$density * 1e3}] $length $vgs $vcm]
        }
        if {[settled $tail $last]} {
            set ratio [lookup $tables nfet $corner gm_id $length [expr {$fold - $tail}] $tail id_w $density]
            return [dict create vgs $vgs tail $tail fold $fold density $density gm_id $ratio gm [expr {$ratio * $current}]]
        }
    }
    bound_reached "the tail voltage did not settle" iteration_limit
}

proc puctra::settled {voltage last} {
    return [expr {abs($voltage - $last) <= [rule settled_voltage]}]
}

# The pair's zero gm1/(2 pi Cgd) at a density, at the planned bias. It depends on the density
# alone, since gm1 and Cgd both scale with the width.
proc puctra::input_zero {spec tables length density} {
    set tail [rule planned_tail]
    set vds [expr {[dict get $spec vdd] - [rule planned_fold] - $tail}]
    set ratio [lookup $tables nfet {tt 27} gm_id $length $vds $tail id_w $density]
    set feedforward [lookup $tables nfet {tt 27} cgd_w $length $vds $tail id_w $density]
    return [expr {$ratio * $density / (2 * acos(-1) * $feedforward)}]
}

# The pair's L and planned gm/ID. At each L the pair runs at 0.88 of its weak-inversion peak
# gm/ID, about 12 nA/um at L 1 um, since nearer the peak it would need ten times the width for
# the last 7% of gm/ID. Where that density puts the zero under twice f1, the density rises to
# the zero's and gm/ID falls with it. The L that needs the least I1 is taken, the longest where
# several tie, and the shorter ones are kept in order as fallbacks for the cold tail.
proc puctra::input_plans {spec tables gm1 f1} {
    set plans {}
    set tail [rule planned_tail]
    set vds [expr {[dict get $spec vdd] - [rule planned_fold] - $tail}]
    foreach length [rule input_lengths] {
        set peak [in_table $tables nfet {tt 27} highest_gm_id $length $vds $tail 1]
        set target [expr {[rule input_peak_share] * $peak}]
        lassign [in_table $tables nfet {tt 27} table_span $length $vds $tail id_w] low high
        set wanted [expr {[rule zero_factor] * $f1}]
        if {[input_zero $spec $tables $length $high] < $wanted} { continue }
        set density [lookup $tables nfet {tt 27} id_w $length $vds $tail gm_id $target]
        if {[input_zero $spec $tables $length $density] < $wanted} {
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {sqrt($density * $high)}]
                if {[input_zero $spec $tables $length $middle] < $wanted} { set density $middle } else { set high $middle }
            }
            set density $high
        }
        set ratio [expr {min($target, [lookup $tables nfet {tt 27} gm_id $length $vds $tail id_w $density])}]
        lappend plans [dict create length $length peak $peak gm_id $ratio current [expr {$gm1 / $ratio}] \
            density $density]
    }
    if {![llength $plans]} {
        error [format "the pair's zero gm1/(2 pi Cgd) stays under %g times the pole target f1 of %.4g MHz (rule zero_factor) at every density and every L down to %g um" \
            [rule zero_factor] [expr {$f1 / 1e6}] [lindex [rule input_lengths] end]]
    }
    return [lsort -command {apply {{a b} {
        expr {[dict get $a current] < [dict get $b current] * (1 - 1e-9) ? -1 : [dict get $a current] > [dict get $b current] * (1 + 1e-9)}
    }}} $plans]
}

# I1 takes the least whole number of PMOS units for the planned gm/ID, since the folding source
# carries I1 + I4 in PMOS units. The pair takes the least width that meets gm1 at tt and leaves
# the tail sink its headroom at the cold corner with the low supply. It is drawn in devices of
# W 2 um where whole devices put gm1 no more than 5% over and keep the zero, and otherwise in
# equal devices that add up to that width, at least two a side for the common-centroid row.
# Width lowers the pair's zero gm1/(2 pi Cgd), so a width that puts it under twice f1 stops
# this L, and the next L of the plans is tried.
proc puctra::size_input {spec tables gm1 f1} {
    asking input "sized for gm1 at up to [rule input_peak_share] of the peak gm/ID, a cold tail of [rule tail_headroom] V and its zero at [rule zero_factor] f1" {
        set failures {}
        foreach plan [input_plans $spec $tables $gm1 $f1] {
            if {![catch {input_pair $spec $tables $gm1 $f1 $plan} pair]} { return $pair }
            lappend failures "at L [dict get $plan length] um $pair"
        }
        error [join $failures ", and "]
    }
}

proc puctra::input_pair {spec tables gm1 f1 plan} {
    set length [dict get $plan length]
    set pmos_units [whole_units [input_current $spec $tables $gm1 $f1 $plan] [pmos_unit_current $spec]]
    set tail_units [expr {2 * $pmos_units * [rule pmos_unit_units]}]
    set current [expr {$tail_units * [dict get $spec bias_unit] / 2.0}]

    set high [least_input_width $spec $tables $gm1 $f1 $current $length]

    # devices
    set most [unit_size $spec input_unit]
    set count [expr {max(2, int(ceil($high / $most - 1e-9)))}]
    set unit $most
    set whole [input_bias $spec $tables {tt 27} [dict get $spec vdd] $current [expr {$count * $most}] $length]
    if {[dict get $whole gm] > (1 + [rule input_overshoot]) * $gm1
            || [catch {input_zero_check $spec $tables $gm1 $f1 $current [expr {$count * $most}] $length}]} {
        set unit [expr {max([rule least_width], ceil($high / $count * 100 - 1e-6) / 100.0)}]
    }
    set width [expr {$count * $unit}]
    set zero [input_zero_check $spec $tables $gm1 $f1 $current $width $length]
    set typical [input_bias $spec $tables {tt 27} [dict get $spec vdd] $current $width $length]
    set cold [input_bias $spec $tables {ss -40} [expr {[dict get $spec vdd] * [rule supply_low_share]}] $current $width $length]
    return [dict merge $typical [dict create tail_units $tail_units current $current count $count \
        unit $unit width $width length $length peak [dict get $plan peak] cold_tail [dict get $cold tail] zero $zero]]
}

# The least width that meets gm1 and the cold tail at a current, to 5 nm.
proc puctra::least_input_width {spec tables gm1 f1 current length} {
    set low [rule least_width]
    set high $low
    for {set step 0} {![input_meets $spec $tables $gm1 $current $high $length]} {incr step} {
        if {$step == 40} { bound_reached "no width meets gm1 and the cold tail" iteration_limit }
        input_zero_check $spec $tables $gm1 $f1 $current $high $length
        set low $high
        set high [expr {$high * 2}]
    }
    for {set step 0} {$step < 40 && $high - $low > 0.005} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[input_meets $spec $tables $gm1 $current $middle $length]} { set high $middle } else { set low $middle }
    }
    return $high
}

# Where the cold tail widens the pair past the width that gm1 needs, gm/ID rises above the plan
# and the planned current gives too much gm1, so the current falls until the two meet. The bias
# unit is chosen from this current.
proc puctra::input_current {spec tables gm1 f1 plan} {
    set length [dict get $plan length]
    set current [dict get $plan current]
    for {set step 0} {$step < [rule iteration_limit]} {incr step} {
        set width [least_input_width $spec $tables $gm1 $f1 $current $length]
        set gm [dict get [input_bias $spec $tables {tt 27} [dict get $spec vdd] $current $width $length] gm]
        if {$gm <= $gm1 * 1.001} { return $current }
        set current [expr {$current * $gm1 / $gm}]
    }
    bound_reached "the input current did not settle" iteration_limit
}

proc puctra::input_meets {spec tables gm1 current width length} {
    set vdd [dict get $spec vdd]
    if {[dict get [input_bias $spec $tables {tt 27} $vdd $current $width $length] gm] < $gm1} { return 0 }
    set cold [input_bias $spec $tables {ss -40} [expr {$vdd * [rule supply_low_share]}] $current $width $length]
    return [expr {[dict get $cold tail] >= [rule tail_headroom]}]
}

# The zero at a width, which stops the sizing at this L when it falls under twice f1.
proc puctra::input_zero_check {spec tables gm1 f1 current width length} {
    set vdd [dict get $spec vdd]
    set typical [input_bias $spec $tables {tt 27} $vdd $current $width $length]
    set tail [dict get $typical tail]
    set feedforward [expr {[lookup $tables nfet {tt 27} cgd_w $length [expr {[dict get $typical fold] - $tail}] $tail \
        id_w [dict get $typical density]] * $width * 1e-6}]
    set zero [expr {[dict get $typical gm] / (2 * acos(-1) * $feedforward)}]
    if {$zero < [rule zero_factor] * $f1} {
        set cold [input_bias $spec $tables {ss -40} [expr {$vdd * [rule supply_low_share]}] $current $width $length]
        error [format "a width of %.3g um puts the pair's zero gm1/(2 pi Cgd) at %.4g MHz, under %g times the pole target f1 of %.4g MHz (rule zero_factor), with gm1 of %.4f uS against %.4f uS at %.4g nA and a cold tail of %.3f V against %s V (rule tail_headroom)" \
            $width [expr {$zero / 1e6}] [rule zero_factor] [expr {$f1 / 1e6}] [expr {[dict get $typical gm] * 1e6}] \
            [expr {$gm1 * 1e6}] [expr {$current * 1e9}] [dict get $cold tail] [rule tail_headroom]]
    }
    return $zero
}

# BIAS UNIT
# Where the specification gives no ibias, the tool chooses the bias unit so that both pairs that
# set Q are whole numbers of units near their planned gm/ID. I1 is n1 PMOS units at 0.88 of the
# input pair's plan, and the damping pair's tail nd bias units as the damping pair takes them,
# at no less than half its peak at L 8, and wide enough to reach gmd at L 16 or shorter. A larger
# unit keeps the folding source's drain small against I4, so the least n1 that fits is taken.
# ibias carries one OTA's tail, so the reference and the tails mirror one to one.
proc puctra::choose_bias {spec tables chart} {
    if {[dict exists $spec ibias]} { return $spec }
    set gm1 [sized_gm1 $spec]
    set qi [intrinsic_q [dict get $spec q] [dict get $spec delta]]
    set f1 [pole_target [dict get $spec f0] $qi [dict get [pole_factor [read_chart $chart] [dict get $spec delta]] x]]
    set inverse [expr {1.0 / $qi - 2.0 / [rule planned_gain]}]
    if {$inverse <= 0} {
        error [format "Qi of %.3f needs an OTA gain above %.0f V/V, beyond the planned %s (rule planned_gain)" $qi [expr {2 * $qi}] [rule planned_gain]]
    }
    set gmd [expr {$gm1 * $inverse}]
    set input [asking input "planned for gm1, its cold tail and its zero at [rule zero_factor] f1" {
        set failures {}
        foreach plan [input_plans $spec $tables $gm1 $f1] {
            if {![catch {input_current $spec $tables $gm1 $f1 $plan} current]} { break }
            lappend failures "at L [dict get $plan length] um $current"
            set current {}
        }
        if {$current eq ""} { error [join $failures ", and "] }
        set current
    }]
    set peak [damping_peak $spec $tables]
    set target [expr {[rule damping_peak_share] * $peak}]
    set longest [expr {[rule gq_length] * int(floor([rule kit_longest] / double([rule gq_length])))}]
    for {set units 1} {$units <= [rule search_limit]} {incr units} {
        set unit [expr {$input / ($units * [rule pmos_unit_units])}]
        set unit [ceiling_digits $unit 4]
        set damping [damping_units $gmd $unit $target $peak]
        if {$damping eq ""} { continue }
        set needed [expr {2 * $gmd / ($damping * $unit)}]
        if {$needed < [rule damping_floor_share] * $peak} { continue }
        if {[catch {damping_width $spec $tables [rule gq_length] $gmd [expr {$damping * $unit / 2.0}]} fit]} { continue }
        if {[lindex $fit 0] * $longest / [rule gq_length] < [rule least_width]} { continue }
        set ibias [expr {2 * $units * [rule pmos_unit_units] * $unit}]
        return [dict merge $spec [dict create bias_unit $unit ibias $ibias chosen [dict create \
            input_units $units damping_units $damping damping_gm_id $needed target_gm_id $target]]]
    }
    error [format "damping, planned for gmd of %.4g nS: no bias unit I1/(2 n1) gives a tail of whole bias units at which the damping pair lies between %g and %g of its peak gm/ID and is wide enough for the least width at L %g um, so gmd needs a tail under one bias unit" \
        [expr {$gmd * 1e9}] [rule damping_floor_share] [rule damping_ceiling] $longest]
}

proc puctra::ceiling_digits {value digits} {
    set scale [expr {pow(10, $digits - 1 - floor(log10($value)))}]
    return [expr {ceil($value * $scale - 1e-9) / $scale}]
}

# The highest gm/ID of the damping pair at L 8, a diode at vcm with its tail where the input
# pair's is planned.
proc puctra::damping_peak {spec tables} {
    set tail [rule planned_tail]
    return [in_table $tables nfet {tt 27} highest_gm_id [rule gq_length] [expr {[dict get $spec vdd] / 2.0 - $tail}] $tail 1]
}

# CASCODE
# Everything on the folding node but the cascode itself: the drains of the input device and
# the folding source, and the wiring with its coupling to the other folding node counted
# twice, since the signal is differential.
proc puctra::rest_capacitance {spec tables input fold_current} {
    set corner {tt 27}
    set vdd [dict get $spec vdd]
    set fold_node [dict get $input fold]
    set tail [dict get $input tail]
    set density [dict get $input density]
    set input_part [lookup $tables nfet $corner cdb_w [dict get $input length] [expr {$fold_node - $tail}] $tail id_w $density]
    set mirror [unit_size $spec mirror_p]
    set fold_width [expr {$fold_current / [pmos_unit_current $spec] * [dict get $mirror w]}]
    set fold_density [expr {[pmos_unit_current $spec] / ([dict get $mirror w] * 1e-6)}]
    set fold_part [lookup $tables pfet $corner cdb_w [dict get $mirror l] [rule planned_fold] 0 id_w $fold_density]
    return [expr {$input_part * [dict get $input width] * 1e-6 + $fold_part * $fold_width * 1e-6 \
        + [dict get $spec fold_wiring] + [dict get $spec fold_coupling]}]
}

proc puctra::pmos_unit_current {spec} {
    return [expr {[rule pmos_unit_units] * [dict get $spec bias_unit]}]
}

# The cascode's bias, looked up with the folding node at its planned place: its source sits
# planned_fold below vdd, which is also its body bias, and its drain at vcm.
proc puctra::cascode_bias {spec} {
    set vdd [dict get $spec vdd]
    return [list [expr {$vdd - [rule planned_fold] - $vdd / 2.0}] [rule planned_fold]]
}

# The cascode's own Cgs4 + Csb4 per width, which is what its source brings to the folding node.
proc puctra::source_capacitance {tables length vds vsb density} {
    return [expr {[lookup $tables pfet {tt 27} cgs_w $length $vds $vsb id_w $density] \
        + [lookup $tables pfet {tt 27} csb_w $length $vds $vsb id_w $density]}]
}

# The paper's relation f1 = gm4/(4 pi Cn1) at a cascode current, width and length.
proc puctra::paper_pole {spec tables current width length rest} {
    lassign [cascode_bias $spec] vds vsb
    set density [expr {$current / ($width * 1e-6)}]
    set ratio [lookup $tables pfet {tt 27} gm_id $length $vds $vsb id_w $density]
    set own [source_capacitance $tables $length $vds $vsb $density]
    return [expr {$ratio * $current / (4 * acos(-1) * ($rest + $own * $width * 1e-6))}]
}

# For each density the current that meets the pole is I4 = 4 pi f1 Crest / ((gm/ID)(1 - g)),
# with the loop gain g = 2 f1/fTs of the cascode's own Cgs4 + Csb4 (design review, R2). The
# least I4 over the branch sets the density. The cascode takes L 0.5 um, and the kit's shortest
# L only where no density at L 0.5 um keeps the loop gain under its limit.
proc puctra::least_cascode_current {spec tables f1 rest} {
    lassign [cascode_bias $spec] vds vsb
    foreach length [list [rule cascode_p_length] [rule cascode_short_length]] {
        lassign [in_table $tables pfet {tt 27} table_span $length $vds $vsb id_w] low high
        set best {}
        set least_gain Inf
        set steps 200
        for {set step 0} {$step <= $steps} {incr step} {
            set density [expr {$low * pow($high / $low, $step / double($steps))}]
            set ratio [lookup $tables pfet {tt 27} gm_id $length $vds $vsb id_w $density]
            set own [source_capacitance $tables $length $vds $vsb $density]
            set transit [expr {$ratio * $density / (2 * acos(-1) * $own)}]
            set gain [expr {2 * $f1 / $transit}]
            set least_gain [expr {min($least_gain, $gain)}]
            if {$gain >= [rule loop_gain_limit]} { continue }
            set current [expr {4 * acos(-1) * $f1 * $rest / ($ratio * (1 - $gain))}]
            if {$best eq "" || $current < [dict get $best current]} {
                set best [dict create current $current density $density gm_id $ratio own $own loop_gain $gain \
                    transit $transit length $length]
            }
        }
        if {$best ne ""} { return $best }
    }
    error [format "the pole target f1 of %.4g MHz passes what the PMOS cascode can reach: at L %g um, the kit's shortest, its loop gain 2 f1/fTs is at least %.3f, above %s (rule loop_gain_limit), at every density" \
        [expr {$f1 / 1e6}] $length $least_gain [rule loop_gain_limit]]
}

proc puctra::check_loop_gain {gain fold_share fold_width} {
    if {$gain > [rule loop_gain_limit]} {
        error [format "the cascode iteration's loop gain %.3f passes %s (rule loop_gain_limit), and %.3f of it is the drain of the folding source (fold) in PMOS units of %s (rules mirror_p, pmos_lengths)" \
            $gain [rule loop_gain_limit] $fold_share $fold_width]
    }
}

# The loop gain of I4 and Cn1 at one density, and the folding source's share of it.
proc puctra::cascode_loop_gain {spec tables input f1 density ratio own} {
    set first [dict get $input current]
    set slope [expr {([rest_capacitance $spec $tables $input [expr {$first + 1e-9}]] \
        - [rest_capacitance $spec $tables $input $first]) / 1e-9}]
    return [list [expr {4 * acos(-1) * $f1 * ($slope + $own / $density) / $ratio}] \
        [expr {4 * acos(-1) * $f1 * $slope / $ratio}]]
}

# The PMOS units take L 4 um, and a shorter L of the tables at the same current a square where
# the folding source's drain would hold the cascode's loop gain over its limit. A shorter unit
# carries the same current in less width, so its drain adds less to the folding node for each
# nA of I4, at the cost of the folding source's ro.
proc puctra::pmos_length {spec tables input f1} {
    foreach length [rule pmos_lengths] {
        dict set spec pmos_length $length
        set rest [rest_capacitance $spec $tables $input [expr {2 * [dict get $input current]}]]
        set least [least_cascode_current $spec $tables $f1 $rest]
        lassign [cascode_loop_gain $spec $tables $input $f1 [dict get $least density] [dict get $least gm_id] \
            [dict get $least own]] gain
        if {$gain <= [rule loop_gain_limit]} { break }
    }
    return $spec
}

# The fixed point of I4 and Cn1 at one density. The folding source's drain grows with I4, so
# the loop gain adds its share to the cascode's own 2 f1/fTs. The iteration stops with an
# error when that gain passes the limit or after the step limit.
proc puctra::cascode_iteration {spec tables input f1 density ratio own} {
    set first [dict get $input current]
    lassign [cascode_loop_gain $spec $tables $input $f1 $density $ratio $own] gain fold_share
    set fold [unit_size $spec mirror_p]
    check_loop_gain $gain $fold_share "W [dict get $fold w] um and L [dict get $fold l] um"
    set current 0.0
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set rest [rest_capacitance $spec $tables $input [expr {$first + $current}]]
        set next [expr {4 * acos(-1) * $f1 * ($rest + $own * $current / $density) / $ratio}]
        if {abs($next - $current) <= 1e-6 * $next} {
            return [dict create current $next rest $rest steps $step loop_gain $gain]
        }
        set current $next
    }
    bound_reached "the fixed point of I4 and Cn1 did not settle" iteration_limit
}

# The least-I4 density sets the cascode unless its width falls under four least units. The
# replica is one unit, so four units keep its current to a quarter of I4, and at that width
# the least current that meets the pole is found by bisection. Where the floor binds, the
# extra current goes with a higher density, and a longer L once the least width is reached,
# so that the paper's relation still puts the pole at f1. Past the longest L the cascode widens,
# which lowers the pole without end as its gm/ID nears the weak-inversion peak and its Cgs grows.
proc puctra::size_cascode {spec tables input f1} {
    asking cascode_p "sized for the pole target f1 of [format %.4g [expr {$f1 / 1e6}]] MHz" {
        return [cascode_sizes $spec $tables $input $f1]
    }
}

proc puctra::cascode_sizes {spec tables input f1} {
    set unit [dict get $spec bias_unit]
    set input_units [expr {int(round([dict get $input current] / $unit))}]
    set count [rule cascode_count]
    set least_width [rule least_width]
    set rest [rest_capacitance $spec $tables $input [expr {2 * [dict get $input current]}]]
    set least [least_cascode_current $spec $tables $f1 $rest]
    set length [dict get $least length]
    set density [dict get $least density]
    set settled [cascode_iteration $spec $tables $input $f1 $density [dict get $least gm_id] [dict get $least own]]
    set pole_current [dict get $settled current]
    set width [expr {$pole_current / $density * 1e6}]
    set reason "the least I4 that meets f1, at [format %.0f [expr {$density * 1e3}]] nA/um"
    if {$width < $count * $least_width} {
        set width [expr {$count * $least_width}]
        set pole_current [bisect_current $spec $tables $input $width $length $f1 $pole_current]
        set reason "the least I4 that meets f1 with four units of the least width"
    }
    set pole_units [whole_units $pole_current $unit]

    # peak signal current and CMFB range
    set floor_units $input_units
    for {set pass 1} {$floor_units < $input_units + [control_units $floor_units]} {incr pass} {
        if {$pass > [rule search_limit]} {
            bound_reached "the floor of I1 and the CMFB range was not found" search_limit
        }
        incr floor_units
    }

    # Whole PMOS units in equal devices of at least the least width, at least four of them.
    # Where the floor binds there are exactly four, so that the replica's current still lifts
    # its stack.
    set step [rule pmos_unit_units]
    set binds [expr {$floor_units > $pole_units}]
    set first [expr {max($pole_units, $floor_units)}]
    set fits {}
    for {set units $first} {$units < $first + [rule search_limit]} {incr units} {
        if {$units % $step} { continue }
        set current [expr {$units * $unit}]
        set rest [rest_capacitance $spec $tables $input [expr {[dict get $input current] + $current}]]
        set most [expr {$binds ? $count : $units}]
        for {set tried $count} {$tried <= $most} {incr tried} {
            if {$units % $tried} { continue }
            set trial [expr {max($width, $tried * $least_width)}]
            if {$binds || [paper_pole $spec $tables $current $trial $length $rest] >= $f1} {
                set fits $tried
                break
            }
        }
        if {$fits ne ""} { break }
    }
    if {$fits eq ""} {
        bound_reached "no whole number of PMOS units from $first bias units up, in $count or more equal devices, meets f1" \
            search_limit
    }
    set count $fits

    set width [expr {max($width, $count * $least_width)}]
    if {$binds} {
        set reason "the floor of I1 and the CMFB range, with the pole held at f1"
        set width [expr {$count * $least_width}]
        set longest [rule cascode_longest]
        if {[paper_pole $spec $tables $current $width $length $rest] <= $f1} {
            set width [bisect_size $spec $tables $current $rest $f1 width $width [expr {64 * $width}] $length]
        } elseif {[paper_pole $spec $tables $current $width $longest $rest] <= $f1} {
            set length [bisect_size $spec $tables $current $rest $f1 length $length $longest $width]
        } else {
            set length $longest
            set widest $width
            for {set step 0} {[paper_pole $spec $tables $current $widest $length $rest] > $f1} {incr step} {
                if {$step == 40} { bound_reached "no width brings the pole down to f1" iteration_limit }
                set widest [expr {$widest * 2}]
            }
            set width [bisect_size $spec $tables $current $rest $f1 width $width $widest $length]
        }
    }
    set unit_width [expr {max($least_width, round($width / $count * 100) / 100.0)}]
    return [dict create units $units current $current pole_units $pole_units floor_units $floor_units \
        binds $binds length [expr {round($length * 100) / 100.0}] count $count unit_width $unit_width \
        per_unit [expr {$units / $count}] least $least settled $settled rest $rest reason $reason]
}

# The least cascode current that meets f1 at a fixed width. The pole falls again at high
# densities, where the folding source's drain grows with I4, so the current doubles until the
# pole first meets f1, and bisection over a fixed count then closes on it.
proc puctra::bisect_current {spec tables input width length f1 low} {
    set high $low
    for {set step 0} {[width_pole $spec $tables $input $width $length $high] < $f1} {incr step} {
        if {$step == 6} {
            error [format "the paper's pole at a width of %.3g um stays under f1 up to %.4g nA" $width [expr {$high * 1e9}]]
        }
        set low $high
        set high [expr {$high * 2}]
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[width_pole $spec $tables $input $width $length $middle] < $f1} { set low $middle } else { set high $middle }
    }
    return $high
}

proc puctra::width_pole {spec tables input width length current} {
    set rest [rest_capacitance $spec $tables $input [expr {[dict get $input current] + $current}]]
    return [paper_pole $spec $tables $current $width $length $rest]
}

proc puctra::control_units {units} {
    return [expr {max(1, int(round($units * [rule cm_share])))}]
}

# The width or length at which the paper's pole falls to f1, by bisection over a fixed count.
# Both lower the pole as they grow.
proc puctra::bisect_size {spec tables current rest f1 what low high other} {
    if {[pole_at $spec $tables $current $rest $what $high $other] > $f1} {
        error [format "no cascode %s up to %.3g um brings the pole down to %.4g MHz" $what $high [expr {$f1 / 1e6}]]
    }
    for {set step 0} {$step < 40} {incr step} {
        set size [expr {($low + $high) / 2.0}]
        if {[pole_at $spec $tables $current $rest $what $size $other] > $f1} { set low $size } else { set high $size }
    }
    return $high
}

proc puctra::pole_at {spec tables current rest what size other} {
    if {$what eq "width"} { return [paper_pole $spec $tables $current $size $other $rest] }
    return [paper_pole $spec $tables $current $other $size $rest]
}

# CASCODE GATE STACKS
# A replica of the cascode at its density sits on a series stack of long devices that share
# its gate. The stack acts as one device of the summed length, and at such lengths the current
# scales as W/L, so it is looked up at L 8 um with its density scaled by the length. The stack
# carries the replica's VGS drop, and the main cascode, at its own VDS with the output at vcm,
# puts the folding node or the sink one VGS above the gate. Near the least VDS the stack's VGS
# falls steeply with its drop, and a plain iteration swings about the drop with a ratio near -1,
# so each step moves the drop halfway.
proc puctra::stack_voltage {tables device corner vdd replica replica_current main main_current level count} {
    set replica_density [expr {$replica_current / ([dict get $replica w] * 1e-6)}]
    set main_density [expr {$main_current / ([dict get $main w] * 1e-6)}]
    set scaled [expr {$replica_current / ([dict get $level w] * 1e-6) * $count * [dict get $level l] / 8.0}]
    set output [expr {$vdd / 2.0}]
    set voltage 0.3
    set replica_drop 0.3
    set gate 0.8
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set last [list $gate $replica_drop $voltage]
        set outside 0
        set gate [held_vgs $tables $device $corner [dict get $replica l] $gate $replica_drop $replica_density outside]
        set stack [held_vgs $tables $device $corner 8 $replica_drop 0 $scaled outside]
        set replica_drop [expr {([lindex $last 1] + $stack - $gate) / 2}]
        set main_drain [expr {$vdd - $voltage - $output}]
        set main_gate [held_vgs $tables $device $corner [dict get $main l] $main_drain $voltage $main_density outside]
        set voltage [expr {$stack - $main_gate}]
        if {[settled $gate [lindex $last 0]] && [settled $replica_drop [lindex $last 1]] && [settled $voltage [lindex $last 2]]} {
            return [dict create voltage $voltage inside [expr {!$outside}]]
        }
    }
    bound_reached "the stack of $count did not settle at [lindex $corner 0], [lindex $corner 1] C" iteration_limit
}

# A short stack drives its replica below the tables' least VDS, and a long one asks a density
# that the tables reach only at a larger drop, where the iteration is still on its way. So the
# bias and the density are held inside the table's grid while the iteration runs, and a stack
# that settles with any of them held is marked as outside the tables.
proc puctra::held_vgs {tables device corner length vds vsb density flag} {
    upvar $flag outside
    set axes [dict get [read_table [table_path $tables $device {*}$corner]] axes]
    set held_vds [hold [dict get $axes vds] $vds]
    set held_vsb [hold [dict get $axes vsb] $vsb]
    lassign [in_table $tables $device $corner table_span $length $held_vds $held_vsb id_w] low high
    set held_density [expr {min(max($density, $low), $high)}]
    if {$held_vds != $vds || $held_vsb != $vsb || $held_density != $density} { set outside 1 }
    return [lookup $tables $device $corner vgs $length $held_vds $held_vsb id_w $held_density]
}

proc puctra::hold {grid value} {
    return [expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}]
}

# The fewest stack devices that keep a headroom at both cold tables with the low supply,
# where the drop is least. A stack that leaves the tables' range does not count as keeping it.
# A stack acts as one device of its summed length, so its drop grows only with the logarithm of
# its length once the replica's current runs it into weak inversion. Where the longest stack
# still leaves too little, the message gives the replica's current and the stack's current a
# square.
proc puctra::stack_count {spec tables device replica replica_current main main_current level headroom} {
    set vdd [expr {[dict get $spec vdd] * [rule supply_low_share]}]
    set unsettled {}
    set least 0
    set inside 0
    for {set count 1} {$count <= [rule stack_limit]} {incr count} {
        try {
            set voltages {}
            set insides {}
            foreach corner {{ss -40} {ff -40}} {
                set stack [stack_voltage $tables $device $corner $vdd $replica $replica_current $main $main_current $level $count]
                lappend voltages [dict get $stack voltage]
                lappend insides [dict get $stack inside]
            }
        } trap {PUCTRA BOUND} {message} {
            # A stack that swings about its drop too long to settle counts as not keeping the
            # headroom, and a longer stack is tried.
            if {$unsettled eq ""} { set unsettled $message }
            continue
        }
        set least [tcl::mathfunc::min {*}$voltages]
        set inside [expr {[lsearch $insides 0] < 0}]
        if {$inside && $least >= $headroom} { return [list $count $least] }
        set unsettled none
    }
    if {$unsettled ne "none"} { error $unsettled }
    error [format "at the replica's %.4g nA a stack of %d devices of W %g um and L %g um (rule stack_limit), one device of W/L %.3g at %.3g nA a square, leaves %.3f V at the cold corners against %s V%s" \
        [expr {$replica_current * 1e9}] [rule stack_limit] [dict get $level w] [dict get $level l] \
        [expr {[dict get $level w] / ([rule stack_limit] * [dict get $level l])}] \
        [expr {$replica_current / ([dict get $level w] / ([rule stack_limit] * [dict get $level l])) * 1e9}] \
        $least $headroom [expr {$inside ? "" : ", and part of it lies outside the tables' VDS and VSB"}]]
}

# The stack's voltage at tt, which the predictions use, must lie inside the tables.
proc puctra::typical_stack {tables device vdd replica replica_current main main_current level count} {
    set stack [stack_voltage $tables $device {tt 27} $vdd $replica $replica_current $main $main_current $level $count]
    if {![dict get $stack inside]} {
        error [format "at tt, 27 C, the stack of %d leaves %.4f V, with a voltage outside the swept range of the tables" \
            $count [dict get $stack voltage]]
    }
    return [dict get $stack voltage]
}

# CURRENT BALANCE
# Each mirror copies its diode's VGS to a device at another VDS, and the sinks sit near 0.15 V
# while their reference diode sits near 0.5 V, which loses about 4% of their current. The CMFB
# makes up the difference by moving the output common mode, by about 1 mV for each nA. So the
# sinking units are counted from the currents that the mirrors really give at tt.
proc puctra::current_ratio {tables device length reference vds vsb density} {
    set corner {tt 27}
    set gate [lookup $tables $device $corner vgs $length $reference 0 id_w $density]
    set low [expr {$density / 2}]
    set high [expr {$density * 2}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lookup $tables $device $corner vgs $length $vds $vsb id_w $middle] < $gate} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high) / $density}]
}

proc puctra::balance_units {spec tables input fold_count fold sink} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set mirror_n [unit_size $spec mirror_n]
    set mirror_p [unit_size $spec mirror_p]
    set n_density [expr {$unit / ([dict get $mirror_n w] * 1e-6)}]
    set p_density [expr {[pmos_unit_current $spec] / ([dict get $mirror_p w] * 1e-6)}]
    set reference [lookup $tables nfet {tt 27} vgs [dict get $mirror_n l] 0.5 0 id_w $n_density]
    set diode_p [lookup $tables pfet {tt 27} vgs [dict get $mirror_p l] 1.0 0 id_w $p_density]

    set feed [current_ratio $tables nfet [dict get $mirror_n l] $reference [expr {$vdd - $diode_p}] 0 $n_density]
    set source [current_ratio $tables pfet [dict get $mirror_p l] $diode_p $fold 0 $p_density]
    set tail [current_ratio $tables nfet [dict get $mirror_n l] $reference [dict get $input tail] 0 $n_density]
    set sinking [current_ratio $tables nfet [dict get $mirror_n l] $reference $sink 0 $n_density]

    set folding [expr {$fold_count * [rule pmos_unit_units] * $feed * $source}]
    set input_units [expr {[dict get $input tail_units] / 2.0 * $tail}]
    return [expr {int(round(($folding - $input_units) / $sinking))}]
}

# WHOLE OTA
proc puctra::size_ota {spec tables chart} {
    set qi [intrinsic_q [dict get $spec q] [dict get $spec delta]]
    set x [dict get [pole_factor [read_chart $chart] [dict get $spec delta]] x]
    return [size_ota_at $spec $tables $qi $x]
}

proc puctra::size_ota_at {spec tables qi x} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set f0 [dict get $spec f0]
    set pmos [rule pmos_unit_units]
    set gm1 [sized_gm1 $spec]
    set f1 [pole_target $f0 $qi $x]

    # A pole target past the cascode's reach stops here, before the input pair is sized.
    asking cascode_p "sized for the pole target f1 of [format %.4g [expr {$f1 / 1e6}]] MHz" {
        least_cascode_current $spec $tables $f1 [dict get $spec fold_wiring]
    }
    set input [size_input $spec $tables $gm1 $f1]
    set spec [asking fold "PMOS units for the cascode's loop gain at f1 of [format %.4g [expr {$f1 / 1e6}]] MHz" {
        pmos_length $spec $tables $input $f1
    }]
    set cascode [size_cascode $spec $tables $input $f1]
    set input_units [expr {[dict get $input tail_units] / 2}]
    set units [dict get $cascode units]
    set per_unit [dict get $cascode per_unit]
    set current [dict get $cascode current]
    set cascode_unit [dict create w [dict get $cascode unit_width] l [dict get $cascode length]]
    set cascode_main [dict create w [expr {[dict get $cascode count] * [dict get $cascode unit_width]}] \
        l [dict get $cascode length]]
    set sink_cascodes [expr {$units / $pmos}]
    set cascode_n [unit_size $spec cascode_n]
    set sink_main [dict create w [expr {$sink_cascodes * [dict get $cascode_n w]}] l [dict get $cascode_n l]]
    set level_p_size [level_size level_p [expr {$per_unit * $unit}]]
    set level_n_size [level_size level_n [pmos_unit_current $spec]]
    set stack_p [list $cascode_unit [expr {$per_unit * $unit}] $cascode_main $current $level_p_size]
    set stack_n [list $cascode_n [pmos_unit_current $spec] $sink_main $current $level_n_size]

    set fold_headroom [expr {[rule fold_headroom] + [rule fold_margin]}]
    asking level_p "sized for the folding source's headroom of $fold_headroom V at the cold corners" {
        lassign [stack_count $spec $tables pfet {*}$stack_p $fold_headroom] level_p cold_fold
        set fold [typical_stack $tables pfet $vdd {*}$stack_p $level_p]
    }
    asking level_n "sized for the sinks' headroom of [rule sink_headroom] V at the cold corners" {
        lassign [stack_count $spec $tables nfet {*}$stack_n [rule sink_headroom]] level_n cold_sink
        set sink [typical_stack $tables nfet $vdd {*}$stack_n $level_n]
    }

    set fold_count [expr {($input_units + $units) / $pmos}]
    set fold_diode [expr {int(ceil($fold_count / double([rule mirror_ratio])))}]
    set sinking [asking sink "sized by the mirror balance at tt" {
        balance_units $spec $tables $input $fold_count $fold $sink
    }]
    set control [control_units $sinking]

    set mirror_n [unit_size $spec mirror_n]
    set mirror_p [unit_size $spec mirror_p]
    set sizes [dict create]
    set reasons [dict create]
    set add {{key model size m reason {series 0}} {
        upvar sizes sizes reasons reasons
        dict set sizes $key [dict merge [dict create model $model] $size [dict create m $m] \
            [expr {$series ? [dict create series $series] : {}}]]
        dict set reasons $key $reason
    }}
    set reference [expr {int(round([dict get $spec ibias] / $unit))}]
    apply $add reference nfet_01v8 $mirror_n $reference "ibias in bias units of [format %.1f [expr {$unit * 1e9}]] nA"
    apply $add tail nfet_01v8 $mirror_n [dict get $input tail_units] \
        "2 I1, I1 in whole PMOS units at up to [rule input_peak_share] of the peak gm/ID for gm1 of [format %.3f [expr {$gm1 * 1e6}]] uS"
    apply $add sink nfet_01v8 $mirror_n [expr {$sinking - $control}] \
        "the folding current less I1 at the sinks' VDS, less the CM control share"
    apply $add cm_control nfet_01v8 $mirror_n $control "half the sinking units, so that the CMFB's loop gain holds the common mode"
    apply $add cmfb_diode nfet_01v8 $mirror_n [expr {[rule cmfb_gain] * $pmos}] "the CMFB mirror's PMOS units"
    apply $add vbp_feed nfet_01v8 $mirror_n [expr {$fold_diode * $pmos}] "the folding source diode's PMOS units"
    apply $add vcasp_feed nfet_01v8 $mirror_n $per_unit "the current of one cascode unit, for the replica"
    apply $add cmfb_tail nfet_01v8 $mirror_n [rule cmfb_pair_units] "one PMOS unit for each CMFB pair"
    apply $add input nfet_01v8 [dict create w [dict get $input unit] l [dict get $input length]] [dict get $input count] \
        "gm1 at tt and a tail of [format %.2f [dict get $input cold_tail]] V at the cold corner, at least [rule tail_headroom] V"
    apply $add fold_diode pfet_01v8 $mirror_p $fold_diode \
        "a quarter of the folding source at most, in PMOS units of [format %.0f [expr {[pmos_unit_current $spec] * 1e9}]] nA"
    apply $add fold pfet_01v8 $mirror_p $fold_count "I1 + I4 in PMOS units"
    apply $add vcasn_feed pfet_01v8 $mirror_p 1 "one PMOS unit into the NMOS cascode replica"
    apply $add cascode_p pfet_01v8 $cascode_unit [dict get $cascode count] [dict get $cascode reason]
    apply $add replica_p pfet_01v8 $cascode_unit 1 "one cascode unit at the cascode's density"
    apply $add level_p pfet_01v8 $level_p_size 1 \
        "the fewest that leave the folding source [format %.3f $cold_fold] V at the cold corners, at least [expr {[rule fold_headroom] + [rule fold_margin]}] V" $level_p
    apply $add cascode_n nfet_01v8 $cascode_n $sink_cascodes "I4 in PMOS units, one replica's current each"
    apply $add replica_n nfet_01v8 $cascode_n 1 "one NMOS cascode unit"
    apply $add level_n nfet_01v8 $level_n_size 1 \
        "the fewest that leave the sinks [format %.3f $cold_sink] V at the cold corners, at least [rule sink_headroom] V" $level_n
    apply $add cmfb_input nfet_01v8 [unit_size $spec cmfb_input] 1 "the CMFB pairs, one bias unit a device"
    apply $add cmfb_load pfet_01v8 $mirror_p 1 "one PMOS unit a side"
    apply $add cmfb_mirror pfet_01v8 $mirror_p [rule cmfb_gain] "twice the sense side, for the CMFB's loop gain"

    set predictions [predict_ota $spec $tables $sizes $input $cascode $qi $f1 $fold $sink]
    return [dict create spec $spec sizes $sizes reasons $reasons predictions $predictions qi $qi x $x f1 $f1 \
        gm1 $gm1 input $input cascode $cascode]
}

# PREDICTIONS AT TT
proc puctra::sizing_warnings {xp rise delta} {
    set warnings {}
    if {$xp < 2.5} { lappend warnings [format "xp of %.2f is near the chart's pole at 2" $xp] }
    if {$rise - 1 > 2 * $delta} {
        lappend warnings [format "the predicted Q rise of %.3f is more than twice delta" [expr {$rise - 1}]]
    }
    return $warnings
}

proc puctra::device_width {sizes key} {
    return [expr {[dict get $sizes $key w] * [dict get $sizes $key m]}]
}

proc puctra::small_signal {tables key device length vds vsb current width} {
    set corner {tt 27}
    set density [expr {$current / ($width * 1e-6)}]
    set values [dict create]
    asking $key "in the predictions at tt" {
        foreach quantity {gm_id gmb_gm gm_gds cgs_w csb_w cgd_w cdb_w} {
            dict set values $quantity [lookup $tables $device $corner $quantity $length $vds $vsb id_w $density]
        }
    }
    set gm [expr {[dict get $values gm_id] * $current}]
    dict set values gm $gm
    dict set values gmb [expr {[dict get $values gmb_gm] * $gm}]
    dict set values ro [expr {[dict get $values gm_gds] / $gm}]
    return $values
}

proc puctra::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# fold and sink are the VSD of the folding source and the VDS of the sinks at tt.
proc puctra::predict_ota {spec tables sizes input cascode qi f1 fold sink} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set f0 [dict get $spec f0]
    set pi [expr {acos(-1)}]
    set output [expr {$vdd / 2.0}]
    set input_current [dict get $input current]
    set current [dict get $cascode current]
    set pmos [pmos_unit_current $spec]

    set fold_node [expr {$vdd - $fold}]
    set tail [dict get $input tail]

    set m1 [small_signal $tables input nfet [dict get $sizes input l] [expr {$fold_node - $tail}] $tail \
        $input_current [device_width $sizes input]]
    set m3 [small_signal $tables fold pfet [dict get $sizes fold l] $fold 0 \
        [expr {$input_current + $current}] [device_width $sizes fold]]
    set m4 [small_signal $tables cascode_p pfet [dict get $sizes cascode_p l] [expr {$fold_node - $output}] $fold \
        $current [device_width $sizes cascode_p]]
    set m5 [small_signal $tables cascode_n nfet [dict get $sizes cascode_n l] [expr {$output - $sink}] $sink \
        $current [device_width $sizes cascode_n]]
    set sinks [small_signal $tables sink nfet [dict get $sizes sink l] $sink 0 $current \
        [expr {[dict get $sizes sink w] * ([dict get $sizes sink m] + [dict get $sizes cm_control m])}]]

    # gain
    set ro4 [dict get $m4 ro]
    set ro5 [dict get $m5 ro]
    set up [expr {$ro4 + (1 + ([dict get $m4 gm] + [dict get $m4 gmb]) * $ro4) \
        * [parallel [dict get $m1 ro] [dict get $m3 ro]]}]
    set down [expr {$ro5 + (1 + ([dict get $m5 gm] + [dict get $m5 gmb]) * $ro5) * [dict get $sinks ro]}]
    set gm1 [dict get $m1 gm]
    set gain [expr {$gm1 * [parallel $up $down]}]

    # second pole
    set own [expr {([dict get $m4 cgs_w] + [dict get $m4 csb_w]) * [device_width $sizes cascode_p] * 1e-6}]
    set node [expr {[dict get $m1 cdb_w] * [device_width $sizes input] * 1e-6 \
        + [dict get $m3 cdb_w] * [device_width $sizes fold] * 1e-6 + [dict get $spec fold_wiring] \
        + [dict get $spec fold_coupling] + $own}]
    set conductance [expr {[dict get $m4 gm] + [dict get $m4 gmb] + 1 / $ro4}]
    set fold_pole [expr {$conductance / (2 * $pi * $node)}]
    set feedforward [expr {[dict get $m1 cgd_w] * [device_width $sizes input] * 1e-6}]
    set zero [expr {$gm1 / (2 * $pi * $feedforward)}]
    set p2 [expr {1 / (1 / $fold_pole + 1 / $zero)}]
    set xp [expr {$p2 / ($qi * $f0)}]
    set rise [expr {$xp > 2 ? [closed_form $xp] : Inf}]

    # supply current, ibias included
    set supply [expr {[dict get $spec ibias] + 2 * ($input_current + $current) \
        + [dict get $sizes fold_diode m] * $pmos + [dict get $sizes vcasp_feed m] * $unit + $pmos \
        + 2 * $pmos + [dict get $sizes cmfb_mirror m] * $pmos}]

    set warnings [sizing_warnings $xp $rise [dict get $spec delta]]
    return [dict create qi $qi f0_hz $f0 gain_vv $gain gm1_us [expr {$gm1 * 1e6}] cn1_ff [expr {$node * 1e15}] \
        fold_pole_mhz [expr {$fold_pole / 1e6}] zero_mhz [expr {$zero / 1e6}] p2_mhz [expr {$p2 / 1e6}] \
        paper_pole_mhz [expr {[dict get $m4 gm] / (4 * $pi * $node) / 1e6}] \
        xp $xp q_rise $rise q [expr {$qi * $rise}] idd_ua [expr {$supply * 1e6}] \
        vsd_fold_v $fold v_sink_v $sink v_tail_v $tail warnings $warnings]
}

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
