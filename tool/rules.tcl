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
