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
