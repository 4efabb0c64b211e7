# A pattern is a list of labels, one for each unit in its row, and a label may be any word or
# list. Counts come in label and count pairs, as {A 2 B 2}.

proc check_counts {counts} {
    if {[catch {llength $counts} length] || $length == 0 || $length % 2} {
        error "pattern counts '$counts' are not label and count pairs"
    }
    set labels {}
    foreach {label count} $counts {
        if {![regexp {^[0-9]+$} $count]} {
            error "label '$label' has count '$count', not a whole number"
        }
        if {$count == 0} {
            error "label '$label' has a count of zero, so it has no unit to place"
        }
        if {$label in $labels} {
            error "label '$label' is given twice"
        }
        lappend labels $label
    }
}

# HALF ROWS
# Each label's k-th unit has its ideal place at (k + 1/2) n/count, and the unit with the earliest
# ideal place goes next. A tie goes to the label placed last, so that equal counts pair up as
# A B B A rather than alternate.

proc spread {counts} {
    set placed [dict create]
    set total 0
    foreach {label count} $counts {
        dict set placed $label 0
        incr total $count
    }
    set order {}
    set last {}
    for {set step 0} {$step < $total} {incr step} {
        set best {}
        foreach {label count} $counts {
            set done [dict get $placed $label]
            if {$done == $count} continue
            if {$best eq {}} {
                set best [list $label $done $count]
                continue
            }
            lassign $best best_label best_done best_count
            set here [expr {(2 * $done + 1) * $best_count}]
            set there [expr {(2 * $best_done + 1) * $count}]
            if {$here < $there || ($here == $there && $label eq $last)} {
                set best [list $label $done $count]
            }
        }
        set label [lindex $best 0]
        lappend order $label
        dict incr placed $label
        set last $label
    }
    return $order
}

# COMMON CENTROID
# The row is a half and its mirror image, so each label with an even count has its centroid on
# the row's middle. The odd unit of each label sits in the middle, in the order given.

proc centroid_row {counts} {
    check_counts $counts
    set halves {}
    set middle {}
    foreach {label count} $counts {
        if {$count >= 2} {
            lappend halves $label [expr {$count / 2}]
        }
        if {$count % 2} {
            lappend middle $label
        }
    }
    set half {}
    if {[llength $halves]} {
        set half [spread $halves]
    }
    concat $half $middle [lreverse $half]
}

# ENDS

proc with_dummies {order dummy} {
    concat [list $dummy] $order [list $dummy]
}

# Half of each flank label goes to the left end, the larger half to the right.
proc flanked {centre flanks} {
    check_counts $flanks
    set left {}
    set right {}
    foreach {label count} $flanks {
        set outer [expr {$count / 2}]
        set left [concat [lrepeat $outer $label] $left]
        set right [concat $right [lrepeat [expr {$count - $outer}] $label]]
    }
    concat $left $centre $right
}

# FINGERS
# Turn every other finger unit {key gate drain source}, so that the drains of a common
# centroid row mirror about its middle and both drains see the same track length.

proc alternate_fingers {units} {
    set turned {}
    foreach unit $units {
        lassign $unit key gate drain source
        lappend turned [expr {[llength $turned] % 2 ? [list $key $gate $drain $source] : [list $key $gate $source $drain]}]
    }
    return $turned
}
