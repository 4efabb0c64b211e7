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
