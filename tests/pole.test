namespace eval pole_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]

    # Small-signal values of the fixture's three devices on fold_a: the input, a folding source
    # netlisted the other way round (negative vds), and the cascode.
    variable values [dict create \
        device0_vds 0.5 device0_gm 1.3e-6 device0_cdd 0 device0_capbd 1.6e-15 device0_cgdo 1e-15 \
        device0_cdg -3.5e-15 \
        device1_vds -0.4 device1_cdd 0.2e-15 device1_css 40e-15 device1_capbs 2.2e-15 device1_cgso 0.3e-15 \
        device2_vds 0.4 device2_gm 2.6e-6 device2_gmbs 0.5e-6 device2_gds 0.04e-6 \
        device2_css 1.6e-15 device2_capbs 1e-15 device2_cgso 0.1e-15]
    variable roles {cascode_gate vcasp input_gate inp other_input inn mirror fold_b}

    proc fixture {} {
        variable cases
        return [puctra::node_elements [file join $cases extracted_fold.spice] puctra_ota fold_a]
    }

    # NODE
    test node-couplings {capacitors on the node add up by net, inside the cell only} -body {
        lmap {net value} [dict get [fixture] couplings] { list $net [format %.4g [expr {$value * 1e15}]] }
    } -result {{vss 1.5} {outn 0.25} {fold_b 0.5} {inp 0.1} {inn 0.05}}

    test node-devices {drain or source on the node, in either orientation} -body {
        lmap device [dict get [fixture] devices] { list [dict get $device name] [dict get $device terminals] }
    } -result {{x0 d} {x1 s} {x2 s}}

    test node-missing-cell {a netlist without the cell fails} -body {
        puctra::node_elements [file join $cases extracted_fold.spice] puctra_bias fold_a
    } -returnCodes error -match glob -result {*has no subcircuit puctra_bias}

    test node-missing-node {a node that no transistor touches fails} -body {
        puctra::node_elements [file join $cases extracted_fold.spice] puctra_ota fold_c
    } -returnCodes error -match glob -result {*no transistor of puctra_ota has a drain or source on fold_c}

    test node-garbled {a garbled capacitor value fails} -body {
        puctra::node_elements [file join $cases extracted_garbled.spice] puctra_ota fold_a
    } -returnCodes error -result {not a number: 1.2.3f}

    # HAND CALCULATION
    # Cn1 = 2.4 + (1.6 + 1) + (0.2 + 2.2 + 0.3) + (1.6 + 1 + 0.1) = 10.4 fF, G4 = 3.14 uS, so the folding
    # pole is 48.05 MHz. In differential mode the 0.5 fF to fold_b counts twice, 10.9 fF and 45.85 MHz.
    # The zero is 1.3u / (2 pi (3.5 + 1 + 0.1 - 0.05) fF) = 45.47 MHz.
    test hand-pole {the hand figures of the fixture} -body {
        variable values
        variable roles
        set pole [puctra::second_pole [dict get [fixture] devices] $values [dict get [fixture] couplings] $roles]
        lmap key {cn1_ff differential_ff g4_us fold_pole_mhz zero_mhz p2_hand_mhz p2_paper_mhz} {
            format %.2f [dict get $pole $key]
        }
    } -result {10.40 10.90 3.14 48.05 45.47 22.83 19.89}

    test hand-orientation {a reversed folding source counts its drain's intrinsic capacitance} -body {
        variable values
        variable roles
        set forward [dict replace $values device1_vds 0.4 device1_css 0.2e-15 device1_cdd 40e-15]
        set pole [puctra::second_pole [dict get [fixture] devices] $forward [dict get [fixture] couplings] $roles]
        format %.2f [dict get $pole cn1_ff]
    } -result 10.40

    test hand-no-cascode {a folding node without the named cascode gate fails} -body {
        variable values
        variable roles
        puctra::second_pole [dict get [fixture] devices] $values [dict get [fixture] couplings] \
            [dict replace $roles cascode_gate vcasn]
    } -returnCodes error -result {no cascode with gate vcasn conducts on the folding node}

    test hand-missing-value {a value that ngspice did not print fails} -body {
        variable values
        variable roles
        puctra::second_pole [dict get [fixture] devices] [dict remove $values device1_capbs] \
            [dict get [fixture] couplings] $roles
    } -returnCodes error -result {ngspice printed no value for device1_capbs}

    # COMPARISON
    test compare-inside-high {just inside 15% above} -body {
        format %.3f [puctra::compare_frequency p2 11.49 10]
    } -result 1.149

    test compare-outside-high {just outside 15% above} -body {
        puctra::compare_frequency p2 11.51 10
    } -returnCodes error -match glob -result {p2 simulated 11.510 MHz is 1.151 times*}

    test compare-inside-low {just inside 15% below} -body {
        format %.3f [puctra::compare_frequency p2 8.51 10]
    } -result 0.851

    test compare-outside-low {just outside 15% below} -body {
        puctra::compare_frequency p2 8.49 10
    } -returnCodes error -match glob -result {p2 simulated 8.490 MHz is 0.849 times*}

    test compare-double {the paper's factor of two fails} -body {
        puctra::compare_frequency p2 20 10
    } -returnCodes error -match glob -result {*2.000 times*}

    test compare-half {half the hand value fails} -body {
        puctra::compare_frequency p2 5 10
    } -returnCodes error -match glob -result {*0.500 times*}

    test compare-garbled {a value that is not a frequency fails} -body {
        puctra::compare_frequency p2 nan 10
    } -returnCodes error -result {p2 simulated 'nan' is not a frequency}

    test compare-zero {a zero hand value fails} -body {
        puctra::compare_frequency p2 10 0
    } -returnCodes error -result {p2 by hand '0' is not a frequency}

    # NGSPICE OUTPUT
    test printed-parse {name = number lines, with meas spacing} -body {
        puctra::printed_values "p2_mhz = 2.5e+01\nphase_1meg          =  -9.2e+01\nNote: no compatibility mode"
    } -result {p2_mhz 2.5e+01 phase_1meg -9.2e+01}

    test printed-garbled {a value that does not parse fails} -body {
        puctra::printed_values "p2_mhz = abc"
    } -returnCodes error -result {ngspice printed 'p2_mhz = abc', which does not parse}

    test printed-nan {a failed measurement printed as nan fails} -body {
        puctra::printed_values "p2_mhz = nan"
    } -returnCodes error -result {ngspice printed 'p2_mhz = nan', which does not parse}
}
