namespace eval patterns_tests {
    namespace import ::tcltest::*
    source [file join [file dirname [testsDirectory]] layout patterns.tcl]

    proc written {order} {
        join $order ""
    }

    # Mean place of each label, in unit places from the row's middle.
    proc centroids {order} {
        set middle [expr {([llength $order] - 1) / 2.0}]
        set places [dict create]
        set place 0
        foreach label $order {
            dict lappend places $label [expr {$place - $middle}]
            incr place
        }
        lsort -stride 2 [dict map {label list} $places {
            expr {[tcl::mathop::+ {*}$list] / [llength $list]}
        }]
    }

    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    # COMMON CENTROID
    test centroid-two-two {two units a side give A B B A} -body {
        written [centroid_row {A 2 B 2}]
    } -result ABBA

    test centroid-eight-eight {eight units a side repeat A B B A, both centroids on the middle} -body {
        set order [centroid_row {A 8 B 8}]
        list [written $order] [centroids $order]
    } -result {ABBAABBAABBAABBA {A 0.0 B 0.0}}

    test centroid-four-eight {four against eight spreads the four, both centroids on the middle} -body {
        set order [centroid_row {A 4 B 8}]
        list [written $order] [centroids $order]
    } -result {BABBABBABBAB {A 0.0 B 0.0}}

    test centroid-eight-four {eight against four gives the same places with the labels swapped} -body {
        set order [centroid_row {A 8 B 4}]
        list [written $order] [centroids $order]
    } -result {ABAABAABAABA {A 0.0 B 0.0}}

    test centroid-one-one {one unit a side cannot share a centroid, and the two sit half a place off the middle} -body {
        set order [centroid_row {A 1 B 1}]
        list [written $order] [centroids $order]
    } -result {AB {A -0.5 B 0.5}}

    test centroid-odd-middle {the odd units of a ratio sit in the middle, in the order given} -body {
        written [centroid_row {D 4 T 1 U 1}]
    } -result DDTUDD

    test centroid-four-labels {four labels of a mirror bank, every centroid on the middle} -body {
        centroids [centroid_row {P 4 A 8 B 8 G 4}]
    } -result {A 0.0 B 0.0 G 0.0 P 0.0}

    test centroid-unit-lists {a label may be a unit list, and it comes back whole} -body {
        centroid_row {{sink sink_a vss} 1 {sink sink_b vss} 1}
    } -result {{sink sink_a vss} {sink sink_b vss}}

    # REFUSED COUNTS
    test centroid-zero {a count of zero fails} -body {
        failure { centroid_row {A 0 B 2} }
    } -result {1 {label 'A' has a count of zero, so it has no unit to place}}

    test centroid-garbled {garbled counts fail} -body {
        list [failure { centroid_row {A 2 B} }] [failure { centroid_row {A two B 2} }] \
            [failure { centroid_row {A 2 A 2} }] [failure { centroid_row {} }] [failure { centroid_row {A -1 B 2} }]
    } -result {{1 {pattern counts 'A 2 B' are not label and count pairs}} {1 {label 'A' has count 'two', not a whole number}} {1 {label 'A' is given twice}} {1 {pattern counts '' are not label and count pairs}} {1 {label 'A' has count '-1', not a whole number}}}

    test centroid-unbalanced {counts with an open brace are not a list, and fail} -body {
        lindex [failure { centroid_row "[format %c 123]A 2 B 2" }] 0
    } -result 1

    # ENDS
    test dummies {a dummy at each end} -body {
        written [with_dummies [centroid_row {A 2 B 2}] D]
    } -result DABBAD

    test flanks {each flank splits over both ends, the larger half on the right} -body {
        written [flanked {X Y} {a 3 b 4}]
    } -result bbaXYaabb

    test flanks-zero {a flank of zero units fails} -body {
        failure { flanked {X} {a 0} }
    } -result {1 {label 'a' has a count of zero, so it has no unit to place}}

    # FINGERS
    test fingers-turned {every other finger has source and drain swapped} -body {
        alternate_fingers {{input inp fold_a tail} {input inn fold_b tail} {input inn fold_b tail} {input inp fold_a tail}}
    } -result {{input inp tail fold_a} {input inn fold_b tail} {input inn tail fold_b} {input inp fold_a tail}}
}
