namespace eval loads_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    source [file join $root layout mim.tcl]

    variable nodes {outp b_p b_n outn}

    proc plan {count} {
        variable nodes
        return [mim_grid_plan $nodes $count]
    }

    proc units_of {plan} {
        set counts {}
        foreach row [dict get $plan places] {
            foreach name $row {
                dict incr counts $name
            }
        }
        return [lsort -stride 2 $counts]
    }

    proc reflected {plan} {
        set places [dict get $plan places]
        return [lreverse [lmap row $places { lreverse $row }]]
    }

    # GRID PLAN
    test plan-four {four units a node make a 4 by 4 Latin square in a ring of dummies} -body {
        join [dict get [plan 4] places] \n
    } -result [join {
        {dummy dummy dummy dummy dummy dummy}
        {dummy outp b_p b_n outn dummy}
        {dummy b_n outn outp b_p dummy}
        {dummy b_p outp outn b_n dummy}
        {dummy outn b_n b_p outp dummy}
        {dummy dummy dummy dummy dummy dummy}} \n]

    test plan-counts {2, 4 and 8 units a node, with the ring of dummies around them} -body {
        lmap count {2 4 8} {
            set plan [plan $count]
            list [dict get $plan columns] [dict get $plan rows] [units_of $plan]
        }
    } -result [list \
        {6 4 {b_n 2 b_p 2 dummy 16 outn 2 outp 2}} \
        {6 6 {b_n 4 b_p 4 dummy 20 outn 4 outp 4}} \
        {10 6 {b_n 8 b_p 8 dummy 28 outn 8 outp 8}}]

    test plan-centroid {every node's centroid is the grid's centre} -body {
        variable nodes
        lsort -unique [concat {*}[lmap count {2 4 8} {
            set plan [plan $count]
            lmap node $nodes { mim_centroid $plan $node }
        }]]
    } -result {{0.0 0.0}}

    test plan-reflection {every node is closed under point reflection about the centre} -body {
        lmap count {2 4 8} { expr {[reflected [plan $count]] eq [dict get [plan $count] places]} }
    } -result {1 1 1}

    test plan-mirror {the nth node from either end of the list is the other's mirror image} -body {
        set places [dict get [plan 4] places]
        set mirrored [lmap row $places { lreverse $row }]
        string map {outp outn outn outp b_p b_n b_n b_p} $mirrored
    } -result [dict get [mim_grid_plan {outp b_p b_n outn} 4] places]

    test plan-two-nodes {two nodes of eight units each} -body {
        units_of [mim_grid_plan {p n} 8]
    } -result {dummy 20 n 8 p 8}

    test plan-zero {a count of zero fails} -body {
        plan 0
    } -returnCodes error -result {count '0' is not a count of units}

    test plan-odd {an odd count fails} -body {
        plan 3
    } -returnCodes error -result {count 3 is odd, and a node closed under point reflection needs its units in pairs}

    test plan-garbled-count {a count that is not a whole number fails} -body {
        lmap count {4x -2 2.0 {}} { catch {plan $count} message; set message }
    } -result [list {count '4x' is not a count of units} {count '-2' is not a count of units} \
        {count '2.0' is not a count of units} {count '' is not a count of units}]

    test plan-garbled-nodes {a node list that does not name nets once each fails} -body {
        lmap nodes {{} {outp outp} {outp o-n} {outp dummy} "outp \{"} { catch {mim_grid_plan $nodes 4} message; set message }
    } -result [list {nodes '' are not a list of nets} {nodes 'outp outp' name a node twice} \
        {node 'o-n' is not a net name} {node 'dummy' takes the name of the plan's dummy units} \
        "nodes 'outp \{' are not a list of nets"]

    # EXTRACTED NETLIST
    test netlist-read {units and wires of the cell, the dummy included} -body {
        variable cases
        set extracted [puctra::extracted_loads [file join $cases loads_small.spice] puctra_loads]
        list [dict get $extracted ports] [llength [dict get $extracted units]] [lindex [dict get $extracted units] 0] \
            [lmap capacitor [dict get $extracted capacitors] { format %.3g [lindex $capacitor 2] }]
    } -result {{vss outp outn b_p b_n} 5 {outp vss 10.0 10.0} {1e-14 5e-15 2.5e-15 1e-15 1e-13}}

    test netlist-missing {a missing netlist fails} -body {
        variable root
        puctra::extracted_loads [file join $root build tests loads absent.spice] puctra_loads
    } -returnCodes error -match glob -result {cannot read extracted netlist *absent.spice}

    test netlist-garbled {a capacitor whose value does not parse fails} -body {
        variable cases
        puctra::extracted_loads [file join $cases loads_garbled.spice] puctra_loads
    } -returnCodes error -match glob -result {*loads_garbled.spice: 'Cw1 outp outn 5.f.f' does not parse}

    test netlist-no-cell {a netlist without puctra_loads fails} -body {
        variable cases
        puctra::extracted_loads [file join $cases extracted_fold.spice] puctra_loads
    } -returnCodes error -match glob -result {*extracted_fold.spice has no subcircuit puctra_loads}

    test netlist-transistor {a line that is neither a MiM unit nor a wire fails} -body {
        variable cases
        puctra::extracted_loads [file join $cases extracted_fold.spice] puctra_ota
    } -returnCodes error -match glob -result {*extracted_fold.spice: 'X0 * is not a MiM unit}

    test units-count {a node with fewer units than the sizes fails} -body {
        variable cases
        set path [file join $cases loads_small.spice]
        puctra::node_units [puctra::extracted_loads $path puctra_loads] outp {model cap_mim_m3_1 w 10 l 10} 2 $path
    } -returnCodes error -match glob -result {*loads_small.spice has 1 MiM units on outp where the sizes have 2}

    test units-size {a unit of another size than the sizes fails} -body {
        variable cases
        set path [file join $cases loads_small.spice]
        puctra::node_units [puctra::extracted_loads $path puctra_loads] outp {model cap_mim_m3_1 w 10.5 l 10} 1 $path
    } -returnCodes error -match glob -result {*MiM unit of outp with w 10.0 where the sizes have 10.5}

    # The report stops on these before any ngspice run.
    proc report {netlist} {
        variable cases
        variable root
        puctra::loads_report $netlist [file join $cases loads_wiring.tcl] [file join $cases loads_sizes.tcl] \
            [file join $root build tests loads report]
    }

    test report-missing {the report on a missing netlist fails} -body {
        variable root
        report [file join $root build tests loads absent.spice]
    } -returnCodes error -match glob -result {cannot read extracted netlist *absent.spice}

    test report-garbled {the report on a garbled netlist fails} -body {
        variable cases
        report [file join $cases loads_garbled.spice]
    } -returnCodes error -match glob -result {*: 'Cw1 outp outn 5.f.f' does not parse}

    test report-absent-node {a netlist without b_n fails} -body {
        variable cases
        report [file join $cases loads_no_b_n.spice]
    } -returnCodes error -match glob -result {*loads_no_b_n.spice has no port b_n on puctra_loads}

    # KIT FORMULA
    # 4 units of 15.66 um at 2 fF/um2 with dw 0.15 um: 4 x 2 x 15.81^2 = 1999.65 fF.
    test formula-nodes {the proof case's four units a node} -body {
        format %.2f [expr {[puctra::mim_formula {area 2e-15 edge 0.15} {w 15.66 l 15.66} 4] * 1e15}]
    } -result 1999.65

    # MEASUREMENT
    # A 10 um unit holds 2 x 10.15^2 = 206.045 fF. outp adds 10 fF to vss and 5 fF to outn, outn
    # the same 5 fF, b_p 2.5 fF, and b_n 1 fF to the substrate that signoff ties to ground.
    test measure-small {ngspice measures each node of the small netlist as the hand sum} -body {
        variable cases
        variable root
        set netlist [file join $cases loads_small.spice]
        set folder [file join $root build tests loads measure]
        file mkdir $folder
        set extracted [puctra::extracted_loads $netlist puctra_loads]
        set deck [puctra::loads_deck $netlist [dict get $extracted ports] {outp outn b_p b_n}]
        set measured [puctra::node_capacitances [puctra::run_ngspice [file join $folder loads.spice] $deck] {outp outn b_p b_n}]
        dict map {node value} $measured { format %.3f [expr {$value * 1e15}] }
    } -result {outp 221.045 outn 211.045 b_p 208.545 b_n 207.045}

    test measure-no-value {a node that ngspice printed no value for fails} -body {
        puctra::node_capacitances {c_outp 2.2e-12 c_outn 2.2e-12} {outp outn b_p}
    } -returnCodes error -result {ngspice printed no value for c_b_p}

    test measure-negative {a node measured below zero fails} -body {
        puctra::node_capacitances {c_outp -2.2e-12} {outp}
    } -returnCodes error -result {ngspice measured -2.2e-12 F on outp, which is not a capacitance}

    # WIRING BY HAND
    # The case's outp is 10 um square of metal4 on the vss sheet, with a vss bar of metal4 2 um
    # right of it; outn is a metal5 strip 2 um wide and 20 um long that crosses outp's middle.
    #   outp-vss: 100 um2 x 84.03 = 8403 aF, three free edges 30 um x 70.52 = 2115.6 aF, the edge
    #     facing the bar 10 um x 70.52 x (2/pi) atan(2 x 84.03/70.52) = 526.83 aF, and the
    #     sidewall 94 x 10 / (2 + 0.57) = 365.76 aF: 11411.19 aF
    #   outn-outp: 20 um2 x 68.33 = 1366.6 aF, two edges of metal5 10 um x 82.82 over outp =
    #     1656.4 aF, two edges of outp 2 um x 46.98 under outn = 187.92 aF: 3210.92 aF
    #   outn-vss: 20 um2 x 19.63 = 392.6 aF, and the edges over metal3, 10 um of each long side
    #     and both 2 um ends, 24 um x 54.15 = 1299.6 aF: 1692.2 aF
    test wiring-hand {the case's couplings as worked out above} -body {
        variable cases
        source [file join $cases loads_wiring.tcl]
        set couplings [puctra::hand_couplings $puctra_loads_wiring [puctra::wiring_coefficients [file join $cases loads_tech.tech]]]
        dict map {pair value} $couplings { format %.2f [expr {$value * 1e18}] }
    } -result {{outp vss} 11411.19 {outn outp} 3210.92 {outn vss} 1692.20}

    test wiring-node {a node's wiring adds its couplings to every other net} -body {
        format %.2f [expr {[puctra::node_wiring {{outp vss} 2e-15 {outn outp} 1e-15 {outn vss} 4e-15} outp] * 1e15}]
    } -result 3.00

    test wiring-off-sheet {metal off the vss sheet fails} -body {
        variable cases
        puctra::hand_couplings {vss {m3 {{0 0 1000 1000}}} outp {m4 {{500 500 1500 900}}}} \
            [puctra::wiring_coefficients [file join $cases loads_tech.tech]]
    } -returnCodes error -result {outp has metal m4 '500 500 1500 900' off the vss sheet}

    test wiring-garbled {a rectangle that is not four numbers fails} -body {
        variable cases
        puctra::hand_couplings {vss {m3 {{0 0 1000 1000}}} outp {m4 {{500 500 900}}}} \
            [puctra::wiring_coefficients [file join $cases loads_tech.tech]]
    } -returnCodes error -result {the drawn metal of outp has a rectangle '500 500 900' that is not four nm}

    test tech-default {only the default variant's values count} -body {
        variable cases
        set coefficients [puctra::wiring_coefficients [file join $cases loads_tech.tech]]
        list [dict get $coefficients area_m4_m3] [dict get $coefficients side_m5]
    } -result {84.03 {155 0.5}}

    test tech-missing {a rule missing from the default variant fails} -body {
        variable cases
        puctra::wiring_coefficients [file join $cases loads_tech_missing.tech]
    } -returnCodes error -match glob -result {*loads_tech_missing.tech has no 'defaultsidewall allm4 metal4' for the default variant}

    test tech-garbled {a value that does not parse fails} -body {
        variable cases
        puctra::wiring_coefficients [file join $cases loads_tech_garbled.tech]
    } -returnCodes error -match glob -result {*: 'defaultoverlap     allm5 metal5 allm4 metal4 68,33' does not parse}

    # VERDICT
    test verdict-inside-high {a node 1.99% over passes} -body {
        lindex [puctra::loads_verdict {outp 0.0199} 0.02] 0
    } -result outp

    test verdict-outside-high {a node 2.01% over fails} -body {
        puctra::loads_verdict {outp 0.0201} 0.02
    } -returnCodes error -result {outp measures +2.01% from the formula and its wiring, outside 2%}

    test verdict-inside-low {a node 1.99% under passes} -body {
        lindex [puctra::loads_verdict {b_n -0.0199} 0.02] 0
    } -result b_n

    test verdict-outside-low {a node 2.01% under fails} -body {
        puctra::loads_verdict {b_n -0.0201} 0.02
    } -returnCodes error -result {b_n measures -2.01% from the formula and its wiring, outside 2%}

    test verdict-worst-second {the worst node is picked when it comes second} -body {
        puctra::loads_verdict {outp 0.005 outn -0.015} 0.02
    } -result {outn -0.015}

    test verdict-worst-first {the worst node is picked when it comes first} -body {
        puctra::loads_verdict {outp -0.015 outn 0.005} 0.02
    } -result {outp -0.015}

    test verdict-one-of-many-out {one node past the limit among passing ones fails under its name} -body {
        puctra::loads_verdict {outp 0.001 outn -0.025 b_p 0.019} 0.02
    } -returnCodes error -result {outn measures -2.50% from the formula and its wiring, outside 2%}

    test verdict-none {no node at all fails} -body {
        puctra::loads_verdict {} 0.02
    } -returnCodes error -result {no load node was measured}
}
