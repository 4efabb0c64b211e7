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
