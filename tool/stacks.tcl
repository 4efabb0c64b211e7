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
