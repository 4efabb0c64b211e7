namespace eval shift_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc report {netlist limits {figures shift_figures}} {
        puctra::shift_report [case $netlist] [case shift_sizing/sizes.tcl] [case $limits] [case $figures]
    }

    # EXTRACTED NETLIST
    test netlist-read {the cell's capacitors with their suffixes, its devices and resistor passed over} -body {
        lmap capacitor [puctra::extracted_capacitors [case shift_resonator.spice] puctra_resonator] {
            lassign $capacitor a b value
            list $a $b [format %.3g [expr {$value * 1e15}]]
        }
    } -result {{outp vss 30} {outn vss 30} {outn outp 10} {b_p vss 20} {b_n untied_substrate 20} {b_n b_p 5} {outp b_p 2}}

    test netlist-missing {a missing netlist fails} -body {
        variable root
        puctra::extracted_capacitors [file join $root build tests shift absent.spice] puctra_resonator
    } -returnCodes error -match glob -result {cannot read extracted netlist *absent.spice}

    test netlist-garbled {a capacitor whose value does not parse fails} -body {
        puctra::extracted_capacitors [case shift_garbled.spice] puctra_resonator
    } -returnCodes error -match glob -result {*shift_garbled.spice: 'Cw2 outn outp 10f.f' does not parse}

    test netlist-stray {a line that is neither a device instance, a capacitor nor a resistor fails} -body {
        puctra::extracted_capacitors [case shift_stray.spice] puctra_resonator
    } -returnCodes error -match glob -result {*shift_stray.spice: 'Lstray outp outn 1n' is neither a device instance, a capacitor nor a resistor}

    test netlist-no-cell {a netlist without the cell fails} -body {
        puctra::extracted_capacitors [case shift_resonator.spice] puctra_loads
    } -returnCodes error -match glob -result {*shift_resonator.spice has no subcircuit puctra_loads}

    # WIRING OF A PAIR
    # outp holds 30 + 10 + 2 fF and outn 30 + 10 fF, and their 10 fF counts again: 51 fF.
    # b_p holds 20 + 5 + 2 fF and b_n 20 + 5 fF, and their 5 fF counts again: 31 fF.
    test wiring-pairs {each pair's wiring as worked out above} -body {
        set path [case shift_resonator.spice]
        set capacitors [puctra::extracted_capacitors $path puctra_resonator]
        lmap {plus minus} {outp outn b_p b_n} {
            format %.2f [expr {[puctra::pair_wiring $capacitors $plus $minus $path] * 1e15}]
        }
    } -result {51.00 31.00}

    test wiring-bare-node {a node without any capacitor fails} -body {
        puctra::pair_wiring {{b_p vss 2e-14}} b_p b_n case.spice
    } -returnCodes error -result {case.spice hangs no capacitor on b_n}

    # LOCKED CORNERS
    test corners-read {each corner's name and capacitor file, nom where it gives no cap} -body {
        puctra::shift_corners [case shift_limits.toml]
    } -result {tt nom slow_cold high fast_hot low}

    test corners-unnamed {a corner without a name fails} -body {
        puctra::shift_corners [case shift_limits_unnamed.toml]
    } -returnCodes error -match glob -result {*shift_limits_unnamed.toml: a \[\[corner\]\] table has no name}

    # MIM AT A CORNER
    # Four units of 15.66 um a node. The kit's nominal 2 fF/um2 and dw 0.15 um give
    # 4 x 2 x 15.81^2 = 1999.65 fF, high adds 0.23 fF/um2 and 0.095 um for
    # 4 x 2.23 x 15.905^2 = 2256.48 fF, and low takes 0.22 fF/um2 and 0.095 um off for
    # 4 x 1.78 x 15.715^2 = 1758.36 fF.
    test mim-corners {the MiM of a node at nom, high and low} -body {
        lmap cap {nom high low} {
            format %.2f [expr {[puctra::corner_mim $cap {w 15.66 l 15.66} 4] * 1e15}]
        }
    } -result {1999.65 2256.48 1758.36}

    test mim-garbled-delta {a garbled corner delta fails} -body {
        puctra::parse_mim ".param sw_cap_mim_ca = {2e-15+corner_factor*oops}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}" case.spice
    } -returnCodes error -result {case.spice has no sw_cap_mim_ca that parses}

    # DEVICES ON THE NODES
    test devices-read {the devices are each pair's node less its MiM} -body {
        dict map {pair value} [puctra::shift_devices [case shift_sizing/sizes.tcl] 400e-15] { format %.2f [expr {$value * 1e15}] }
    } -result {A 20.00 B 10.00}

    test devices-other-mim {predictions for another MiM than the sizes' fail} -body {
        puctra::shift_devices [case shift_sizing/sizes.tcl] 1999.65e-15
    } -returnCodes error -match glob -result {*predictions.tcl was written for a MiM of 400.00 fF a node, and the sizes give 1999.65 fF}

    # SIMULATED FIGURES
    test figures-read {f0 at 100 nA and Q at 100 kHz from signoff's line} -body {
        puctra::shift_figures [case shift_figures] layout slow_cold
    } -result {f0 91.10148 q 10.6}

    test figures-missing {a missing figure file fails} -body {
        puctra::shift_figures [case shift_figures] layout absent
    } -returnCodes error -match glob -result {cannot read figures *shift_figures/layout_absent.txt}

    test figures-garbled {a figure that does not parse fails} -body {
        puctra::shift_figures [case shift_figures] layout garbled
    } -returnCodes error -match glob -result {*layout_garbled.txt gives f0_at_100n_khz '9o.242' at garbled, which is not a positive number}

    test figures-other-corner {a file whose line is for another corner fails} -body {
        puctra::shift_figures [case shift_figures] layout stray
    } -returnCodes error -match glob -result {*layout_stray.txt holds 0 lines 'ac stray: ...' where it should hold one}

    # VERDICT
    test verdict-inside-high {a corner 0.99% over passes} -body {
        puctra::shift_verdict {tt 0.0099} 0.01
    } -result {tt 0.0099}

    test verdict-past-high {a corner 1.01% over fails} -body {
        puctra::shift_verdict {tt 0.0101} 0.01
    } -returnCodes error -result {worst tt, whose predicted f0 lies +1.010% from the simulated one, outside 1%}

    test verdict-inside-low {a corner 0.99% under passes} -body {
        puctra::shift_verdict {slow_hot -0.0099} 0.01
    } -result {slow_hot -0.0099}

    test verdict-past-low {a corner 1.01% under fails} -body {
        puctra::shift_verdict {slow_hot -0.0101} 0.01
    } -returnCodes error -result {worst slow_hot, whose predicted f0 lies -1.010% from the simulated one, outside 1%}

    test verdict-worst-second {the worst corner is named when it comes second} -body {
        puctra::shift_verdict {tt 0.002 slow_cold -0.006} 0.01
    } -result {slow_cold -0.006}

    test verdict-worst-first {the worst corner is named when it comes first} -body {
        puctra::shift_verdict {slow_cold -0.006 tt 0.002} 0.01
    } -result {slow_cold -0.006}

    # REPORT
    # The layout's figures put slow_cold 0.99% over its prediction and fast_hot 0.5% under.
    test report-case {the case's table, with slow_cold just inside the limit} -body {
        join [report shift_resonator.spice shift_limits.toml] \n
    } -result [join {
        {devices on a node from the predictions at tt: 20.00 fF on pair A, 10.00 fF on pair B}
        {                           wiring, fF     f0 at 100 nA, kHz                        f0 shift                    Q at 100 kHz}
        {corner      MiM, fF        A        B  schematic  extracted  simulated  predicted     error  schematic  extracted     shift}
        {tt           400.00    51.00    31.00    100.000     91.051     -8.95%     -8.95%   +0.000%     10.000     10.200    +2.00%}
        {slow_cold    454.51    51.00    31.00    100.000     91.101     -8.90%     -8.00%   +0.990%     10.500     10.600    +0.95%}
        {fast_hot     349.27    51.00    31.00    100.000     90.388     -9.61%    -10.06%   -0.500%      9.500      9.600    +1.05%}
        {worst slow_cold, whose predicted f0 lies +0.990% from the simulated one, within 1%}} \n]

    test report-past {a corner 1.01% from its prediction fails after the table} -body {
        report shift_resonator.spice shift_limits_past.toml
    } -returnCodes error -match glob -result "*\npast * -1.010% *\nworst past, whose predicted f0 lies -1.010% from the simulated one, outside 1%"

    test report-missing-figures {a folder without the figures fails} -body {
        variable root
        puctra::shift_report [case shift_resonator.spice] [case shift_sizing/sizes.tcl] [case shift_limits.toml] \
            [file join $root build tests shift absent]
    } -returnCodes error -match glob -result {cannot read figures *absent/schematic_tt.txt}

    test report-garbled {the report on a garbled netlist fails} -body {
        report shift_garbled.spice shift_limits.toml
    } -returnCodes error -match glob -result {*: 'Cw2 outn outp 10f.f' does not parse}

    test report-missing-netlist {the report on a missing netlist fails} -body {
        report absent.spice shift_limits.toml
    } -returnCodes error -match glob -result {cannot read extracted netlist *absent.spice}

    test command-usage {the command with three arguments prints its usage} -body {
        variable root
        exec [file join $root tool puctra] shift a b c
    } -returnCodes error -match glob -result {*puctra shift EXTRACTED SIZES LIMITS FIGURES*}
}
