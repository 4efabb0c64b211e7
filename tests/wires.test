namespace eval wires_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc report {netlist {spec ""}} {
        variable root
        if {$spec eq ""} { set spec [file join $root spec resonator.tcl] }
        puctra::wires_report [case $netlist] $spec
    }

    proc network {netlist node} {
        set path [case $netlist]
        puctra::node_network [puctra::extracted_wires $path puctra_resonator] $node $path
    }

    # RC-EXTRACTED NETLIST
    test netlist-read {the resistors, MiM plates and transistor terminals, the continued line joined} -body {
        set extracted [puctra::extracted_wires [case wires_hand.spice] puctra_resonator]
        list [llength [dict get $extracted resistors]] [lindex [dict get $extracted resistors] 2] \
            [dict get $extracted plates] [dict get $extracted terminals]
    } -result {8 {outp__label6xn1 outp__label6xn0 150.0} {outp__label6xt0 outn__label7xt0 b_p__label4xt0 b_n__label5xt0} {outp__label6xn1 xota1_vcasn xota1_sink_b vss__label8xt4}}

    test netlist-missing {a missing netlist fails} -body {
        variable root
        puctra::extracted_wires [file join $root build tests wires absent.spice] puctra_resonator
    } -returnCodes error -match glob -result {cannot read rc-extracted netlist *absent.spice}

    test netlist-garbled {a resistor whose value does not parse fails} -body {
        puctra::extracted_wires [case wires_garbled.spice] puctra_resonator
    } -returnCodes error -match glob -result {*wires_garbled.spice: 'Rw2 b_p b_p__label4xt0 1O' does not parse}

    test netlist-stray {a line that is none of the expected kinds fails} -body {
        puctra::extracted_wires [case wires_stray.spice] puctra_resonator
    } -returnCodes error -match glob -result {*wires_stray.spice: 'Lw0 outp outn 1n' is neither a resistor, a capacitor, a MiM unit nor a transistor}

    test netlist-no-cell {a netlist without the cell fails} -body {
        puctra::extracted_wires [case wires_hand.spice] puctra_loads
    } -returnCodes error -match glob -result {*wires_hand.spice has no subcircuit puctra_loads}

    # NETWORK OF A NODE
    test network-pieces {outp's pieces, its resistors, its plate and its terminal} -body {
        set found [network wires_hand.spice outp]
        list [dict get $found pieces] [llength [dict get $found resistors]] [dict get $found plates] [dict get $found terminals]
    } -result {{outp outp__label6xn0 outp__label6xn1 outp__label6xt0} 4 outp__label6xt0 outp__label6xn1}

    test network-open {a MiM plate on wiring not joined to the port fails} -body {
        network wires_open.spice outn
    } -returnCodes error -match glob -result {*wires_open.spice leaves outn__label7xn5 open, joined to outn by no resistor}

    test network-c-extraction {a netlist without resistors on a load node fails} -body {
        network wires_c.spice outp
    } -returnCodes error -match glob -result {*wires_c.spice has no resistor on outp, which an rc extraction would have}

    test network-no-plate {a node without a MiM plate fails} -body {
        network wires_no_plate.spice b_p
    } -returnCodes error -match glob -result {*wires_no_plate.spice has no MiM plate on b_p}

    # EFFECTIVE RESISTANCE
    # From outp the direct 100 ohm and the 150 + 150 ohm path meet at xn0, 75 ohm in parallel, and
    # 25 ohm more reach the plate: 100 ohm. The terminal at xn1 sees 150 ohm against
    # 100 + 150 ohm, 93.75 ohm.
    test resistance-hand {the resistance to the plate and to the terminal as worked out above} -body {
        set resistors [dict get [network wires_hand.spice outp] resistors]
        lmap far {outp__label6xt0 outp__label6xn1 outp} {
            format %.4f [puctra::effective_resistance $resistors outp $far]
        }
    } -result {100.0000 93.7500 0.0000}

    test solve-pivot {a system whose first pivot is zero is solved} -body {
        lmap value [puctra::solve_linear {{0 2} {3 1}} {4 5}] { format %.3f $value }
    } -result {1.000 2.000}

    # REPORT
    # A node of 2 pF at 100 kHz and Q 10 allows 1% / (10 x 2 pi 100 kHz x 2 pF) = 795.77 ohm.
    test report-hand {the table of the hand case} -body {
        join [report wires_hand.spice] \n
    } -result [join {
        {a node of 2 pF at f0 100 kHz and Q 10 allows 795.8 ohm to a MiM plate for 1% of Q}
        {node    pieces  resistors  MiM plates  to MiM plate, ohm  Q change, at most  to transistor, ohm}
        {outp         4          4           1             100.00             0.126%               93.75}
        {outn         2          1           1              40.00             0.050%                none}
        {b_p          2          1           1              30.00             0.038%                none}
        {b_n          2          1           1              20.00             0.025%                none}
        {worst outp, whose wiring to a MiM plate bounds the Q change at 0.126%, within 1%}} \n]

    test report-inside {787.8 ohm on outn passes at 0.99%} -body {
        lindex [report wires_inside.spice] end
    } -result {worst outn, whose wiring to a MiM plate bounds the Q change at 0.990%, within 1%}

    test report-past {803.7 ohm on outn fails at 1.01% after the table} -body {
        report wires_past.spice
    } -returnCodes error -match glob -result "*\noutn * 803.70 * 1.010% *\nworst outn, whose wiring to a MiM plate bounds the Q change at 1.010%, past 1%"

    test report-worst-first {the worst node is named when it comes first} -body {
        lindex [report wires_worst_first.spice] end
    } -result {worst outp, whose wiring to a MiM plate bounds the Q change at 0.503%, within 1%}

    test report-worst-last {the worst node is named when it comes last} -body {
        lindex [report wires_worst_last.spice] end
    } -result {worst b_n, whose wiring to a MiM plate bounds the Q change at 0.503%, within 1%}

    test report-missing {the report on a missing netlist fails} -body {
        report absent.spice
    } -returnCodes error -match glob -result {cannot read rc-extracted netlist *absent.spice}

    test report-garbled {the report on a garbled netlist fails} -body {
        report wires_garbled.spice
    } -returnCodes error -match glob -result {*: 'Rw2 b_p b_p__label4xt0 1O' does not parse}

    test report-c-extraction {the report on the c extraction fails} -body {
        report wires_c.spice
    } -returnCodes error -match glob -result {*wires_c.spice has no resistor on outp, which an rc extraction would have}

    test report-garbled-spec {the report on a garbled specification fails} -body {
        report wires_hand.spice [case wires_spec_garbled.tcl]
    } -returnCodes error -result {the specification's q must be a positive number, not '1O'}

    test command-usage {the command with one argument prints its usage} -body {
        variable root
        exec [file join $root tool puctra] wires a
    } -returnCodes error -match glob -result {*puctra wires NETLIST SPEC*}
}
