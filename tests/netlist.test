namespace eval netlist_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable symbol [file join $root xschem puctra_ota.sym]

    # NUMBERS
    test number-suffix {scale suffixes} -body {
        lmap text {2p 1.5e-15 3meg 1m 10k 5F 1e9} { format %.6g [puctra::spice_number $text] }
    } -result {2e-12 1.5e-15 3e+06 0.001 10000 5e-15 1e+09}

    test number-garbled {a garbled number fails} -body {
        puctra::spice_number 1.2.3f
    } -returnCodes error -result {not a number: 1.2.3f}

    test number-unknown-suffix {an unknown suffix fails} -body {
        puctra::spice_number 5x
    } -returnCodes error -result {not a number: 5x}

    # LINES
    test lines-continuation {continuations join, comments drop} -body {
        puctra::spice_lines [file join $cases subckt_good.spice]
    } -result {{.subckt puctra_ota vdd vss ibias vcm inp inn outp outn} {XM1 fold_a inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1} .ends}

    test lines-missing {a missing netlist fails} -body {
        puctra::spice_lines [file join $cases absent.spice]
    } -returnCodes error -match glob -result {cannot read netlist *absent.spice}

    # SYMBOL PINS
    test pins-order {pins come in the symbol's order} -body {
        puctra::symbol_pins $symbol
    } -result {vdd vss ibias vcm inp inn outp outn}

    test pins-none {a symbol without pins fails} -body {
        puctra::symbol_pins [file join $cases no_pins.sym]
    } -returnCodes error -match glob -result {symbol *no_pins.sym has no pins}

    # SUBCIRCUIT HEADER
    test subckt-good {a cell netlist that opens with its subcircuit passes} -body {
        puctra::check_subckt [file join $cases subckt_good.spice] $symbol
    } -result {puctra_ota: .subckt with ports vdd vss ibias vcm inp inn outp outn}

    test subckt-commented {xschem without top_is_subckt comments out the header} -body {
        puctra::check_subckt [file join $cases subckt_commented.spice] $symbol
    } -returnCodes error -match glob -result {*opens with 'XM1 fold_a*', not .subckt puctra_ota}

    test subckt-swapped {outputs in the wrong order fail} -body {
        puctra::check_subckt [file join $cases subckt_swapped.spice] $symbol
    } -returnCodes error -match glob -result {*ports are 'vdd vss ibias vcm inp inn outn outp'*}

    test subckt-other-cell {another cell's subcircuit fails} -body {
        puctra::check_subckt [file join $cases subckt_other_cell.spice] $symbol
    } -returnCodes error -match glob -result {*opens subcircuit puctra_gq, not puctra_ota}

    test subckt-parameters {subcircuit parameters are not ports} -body {
        puctra::check_subckt [file join $cases subckt_parameters.spice] $symbol
    } -result {puctra_ota: .subckt with ports vdd vss ibias vcm inp inn outp outn}

    test subckt-empty {an empty netlist fails} -body {
        puctra::check_subckt [file join $cases empty.spice] $symbol
    } -returnCodes error -match glob -result {*has no statements}

    test subckt-built {the built netlist of puctra_ota matches its symbol} -body {
        puctra::check_subckt [file join $root build netlist puctra_ota.spice] $symbol
    } -result {puctra_ota: .subckt with ports vdd vss ibias vcm inp inn outp outn}
}
