namespace eval node_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]

    # FIT
    # A node of 2 pF with 0.5 H of gyrator, whose susceptance is w C - 1/(w L) at 1 and 2 MHz.
    proc susceptance {frequency} {
        set w [expr {2 * acos(-1) * $frequency}]
        return [expr {$w * 2e-12 - 1 / ($w * 0.5)}]
    }

    test fit-hand {two frequencies give the capacitance and drop the inductance} -body {
        format %.6g [puctra::fitted_capacitance 1e6 [susceptance 1e6] 2e6 [susceptance 2e6]]
    } -result 2e-12

    test fit-order {the frequencies in either order give the same capacitance} -body {
        expr {abs([puctra::fitted_capacitance 2e6 [susceptance 2e6] 1e6 [susceptance 1e6]] / 2e-12 - 1) < 1e-9}
    } -result 1

    test fit-same-frequency {one frequency twice fails} -body {
        puctra::fitted_capacitance 1e6 1e-5 1e6 1e-5
    } -returnCodes error -result {one frequency twice fits no capacitance}

    test fit-garbled {a susceptance that is not a number fails} -body {
        puctra::fitted_capacitance 1e6 nan 2e6 1e-5
    } -returnCodes error -result {the susceptance 'nan' is not a number}

    test fit-negative {a susceptance that falls with frequency fits no capacitance} -body {
        puctra::fitted_capacitance 1e6 2e-5 2e6 0.5e-5
    } -returnCodes error -match glob -result {the node's susceptance fits -* F, not a capacitance}

    # NETLIST AND BENCH
    # The ideal tank with one edit, written under build/tests.
    proc tank_edited {name from to} {
        variable root
        variable cases
        set text [puctra::read_text [file join $cases node_tank.spice] netlist]
        if {[regsub -- $from $text $to text] != 1} { error "the edit '$from' does not match the tank" }
        set folder [file join $root build tests node]
        file mkdir $folder
        set path [file join $folder $name.spice]
        puctra::write_text $path $text
        return $path
    }

    test mims-moved {the MiM units of outp in puctra_loads move onto the given net with their bottom plates on ground} -body {
        variable cases
        set mims [puctra::node_mims [file join $cases node_tank.spice] puctra_resonator outp plate]
        list [llength $mims] [lindex $mims 0]
    } -result {4 {XCload_outp1 plate 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1}}

    test mims-pair-b {the units of b_p, an inner net of the resonator, are found} -body {
        variable cases
        lmap mim [puctra::node_mims [file join $cases node_tank.spice] puctra_resonator b_p plate] { lindex $mim 0 }
    } -result {XCload_b_p1 XCload_b_p2 XCload_b_p3 XCload_b_p4}

    test mims-through-pins {the units are those of the port that Xloads puts on the node} -body {
        set tank [tank_edited crossed {Xloads vss outp outn} {Xloads vss outn outp}]
        lmap mim [puctra::node_mims $tank puctra_resonator outp plate] { lindex $mim 0 }
    } -result {XCload_outn1 XCload_outn2 XCload_outn3 XCload_outn4}

    test mims-missing {a node without MiM units fails} -body {
        variable cases
        puctra::node_mims [file join $cases node_tank.spice] puctra_resonator inp plate
    } -returnCodes error -match glob -result {*node_tank.spice has no MiM unit of puctra_resonator on inp}

    test mims-no-loads-cell {a netlist without puctra_loads fails} -body {
        puctra::node_mims [tank_edited no_loads {\.subckt puctra_loads .*?\.ends\n} {}] puctra_resonator outp plate
    } -returnCodes error -match glob -result {*no_loads.spice holds no subcircuit puctra_loads}

    test mims-unplaced {a resonator without Xloads fails} -body {
        puctra::node_mims [tank_edited unplaced {Xloads [^\n]*\n} {}] puctra_resonator outp plate
    } -returnCodes error -match glob -result {*unplaced.spice: puctra_resonator places no puctra_loads}

    test mims-short-instance {an Xloads with a net too few fails} -body {
        puctra::node_mims [tank_edited short {Xloads vss outp outn b_p b_n} {Xloads vss outp outn b_p}] puctra_resonator outp plate
    } -returnCodes error -match glob -result {*short.spice: Xloads connects 4 nets to the 5 ports of puctra_loads}

    test bench-ibias {the bench's ibias is replaced by the predictions' ibias} -body {
        variable root
        set deck [puctra::bench_with_parameters [file join $root benches ac.spice] {process tt temp 27 vdd 1.8} title {ibias_na 93.5}]
        lsearch -all -inline -regexp $deck {ibias_na\s*=}
    } -result {{.param ibias_na=93.5}}

    test bench-no-ibias {a bench without .param ibias_na fails} -body {
        variable root
        set lines [split [puctra::read_text [file join $root benches ota.spice] bench] \n]
        set folder [file join $root build tests node bench_no_ibias]
        file mkdir $folder
        set bench [file join $folder ota.spice]
        puctra::write_text $bench [join [lsearch -all -inline -not -regexp $lines {^\.param ibias_na=}] \n]
        puctra::bench_with_parameters $bench {process tt temp 27 vdd 1.8} title {ibias_na 93.5}
    } -returnCodes error -match glob -result {bench *ota.spice sets no .param ibias_na}

    test held-inputs {the bench's AC inputs are taken out, and the DC parts stay} -body {
        puctra::without_ac {{Vinp inp vcm dc 0 ac 0.5} {Vinn inn vcm dc 0 ac -0.5} {Vdd vdd 0 {vdd}}} ac.spice
    } -result {{Vinp inp vcm dc 0} {Vinn inn vcm dc 0} {Vdd vdd 0 {vdd}}}

    test held-current-source {an AC current source in the bench fails rather than drive the probed run} -body {
        puctra::without_ac {{Vinp inp vcm dc 0 ac 0.5} {Iin 0 inp ac 1}} ac.spice
    } -returnCodes error -result {bench ac.spice keeps an AC source that a probed run cannot hold}

    # LIMITS
    # Predictions of 2 pF of MiM, 30 fF of devices on pair A, 20 fF on pair B, 100 kHz and Q 10,
    # against simulated figures with one figure changed.
    variable block {ibias_na 100 mim_pf 2 node_a_pf 2.03 node_b_pf 2.02 f0_at_ibias_khz 100 q_at_f0 10}

    proc misses {changes} {
        variable block
        set figures [dict merge {mim_a_pf 2 mim_b_pf 2 node_a_pf 2.03 node_b_pf 2.02 f0_at_ibias_khz 100 q_at_ibias 10} $changes]
        return [lindex [puctra::node_comparison $block $figures] 1]
    }

    test limit-devices-inside {devices on pair A 14.9% under the simulated figure pass} -body {
        llength [misses {node_a_pf 2.03521}]
    } -result 0

    test limit-devices-outside {devices on pair A 15.1% under the simulated figure miss} -body {
        misses {node_a_pf 2.03534}
    } -result {{devices on a node of pair A, fF predicted 30 is 0.849 times the simulated 35.34, outside 15%}}

    test limit-devices-b {devices on pair B 15.1% over the simulated figure miss} -body {
        misses {node_b_pf 2.01737}
    } -result {{devices on a node of pair B, fF predicted 20 is 1.151 times the simulated 17.37, outside 15%}}

    test limit-devices-twice {devices on pair A at half the simulated figure miss} -body {
        llength [misses {node_a_pf 2.06}]
    } -result 1

    test limit-mim-a {a MiM of pair A 1.1% under the prediction misses, and pair B's passes} -body {
        misses {mim_a_pf 1.978 node_a_pf 2.008}
    } -result {{MiM of a node of pair A, pF predicted 2 is 1.011 times the simulated 1.978, outside 1%}}

    test limit-mim-b {a MiM of pair B 1.1% over the prediction misses under pair B's name, and its devices pass} -body {
        misses {mim_b_pf 2.0224 node_b_pf 2.0424}
    } -result {{MiM of a node of pair B, pF predicted 2 is 0.989 times the simulated 2.022, outside 1%}}

    test limit-mim-inside {a MiM 0.9% off passes} -body {
        llength [misses {mim_a_pf 2.018 node_a_pf 2.048 mim_b_pf 1.982 node_b_pf 2.002}]
    } -result 0

    test limit-f0-inside {f0 9.9% under the simulated figure passes} -body {
        llength [misses {f0_at_ibias_khz 110.98}]
    } -result 0

    test limit-f0-outside {f0 10.1% over the simulated figure misses} -body {
        misses {f0_at_ibias_khz 90.8}
    } -result {{f0 at 100 nA, kHz predicted 100 is 1.101 times the simulated 90.8, outside 10%}}

    test limit-q-inside {Q 19.9% over the simulated figure passes} -body {
        llength [misses {q_at_ibias 8.34}]
    } -result 0

    test limit-q-outside {Q 20.1% under the simulated figure misses} -body {
        misses {q_at_ibias 12.52}
    } -result {{Q at 100 nA predicted 10 is 0.799 times the simulated 12.52, outside 20%}}

    test limit-garbled {a simulated figure that is not a number fails} -body {
        misses {q_at_ibias nan}
    } -returnCodes error -match glob -result {*}

    test limit-missing {predictions without the MiM fail} -body {
        puctra::node_comparison {ibias_na 100} {}
    } -returnCodes error -result {ngspice printed no value for mim_pf}

    # STAND-IN RUN
    # The ideal tank has Gm = 0.6283 uS and, a node, C_A = 1.99965 + 0.03 pF, C_B = 1.99965 +
    # 0.01 pF, G_A = 1/8 Mohm and G_B = 1/1 Gohm. By hand w0 = 2 Gm / sqrt(C_A C_B) and
    # w0/Q = G_A/C_A + G_B/C_B.
    proc tank {} {
        set gm 0.6283e-6
        set node_a [expr {1.99965e-12 + 30e-15}]
        set node_b [expr {1.99965e-12 + 10e-15}]
        set w0 [expr {2 * $gm / sqrt($node_a * $node_b)}]
        set q [expr {$w0 / (1 / 8e6 / $node_a + 1 / 1e9 / $node_b)}]
        return [dict create ibias_na 100 vdd_v 1.8 mim_pf 1.99965 node_a_pf [expr {$node_a * 1e12}] \
            node_b_pf [expr {$node_b * 1e12}] f0_at_ibias_khz [expr {$w0 / (2 * acos(-1)) / 1e3}] q_at_f0 $q]
    }

    proc run_tank {name changes} {
        variable root
        variable cases
        set folder [file join $root build tests node $name]
        file mkdir $folder
        set path [file join $folder predictions.tcl]
        puctra::write_text $path [puctra::settings_text tests/node.test \
            [dict create block_predictions [dict merge [tank] $changes]]]
        return [puctra::node_report $path [file join $cases node_tank.spice] [file join $root benches ac.spice] $folder]
    }

    test tank-figures {the run on the ideal tank finds its nodes, f0 and Q by hand} -body {
        run_tank figures {}
        set figures [puctra::read_setting [file join $root build tests node figures node.tcl] figures node]
        set hand [tank]
        list [format %.2f [expr {([dict get $figures node_a_pf] - [dict get $figures mim_a_pf]) * 1e3}]] \
            [format %.2f [expr {([dict get $figures node_b_pf] - [dict get $figures mim_b_pf]) * 1e3}]] \
            [expr {abs([dict get $figures f0_at_ibias_khz] / [dict get $hand f0_at_ibias_khz] - 1) < 0.002}] \
            [expr {abs([dict get $figures q_at_ibias] / [dict get $hand q_at_f0] - 1) < 0.005}]
    } -result {30.00 10.00 1 1}

    test tank-doubled {devices predicted at twice the tank's 30 fF fail the run} -body {
        run_tank doubled [dict create node_a_pf [expr {1.99965 + 0.06}]]
    } -returnCodes error -match glob -result {*devices on a node of pair A, fF predicted 60 is 2.000 times the simulated 30*, outside 15%}

    test tank-missing-netlist {a missing netlist fails} -body {
        variable root
        set folder [file join $root build tests node missing]
        file mkdir $folder
        set path [file join $folder predictions.tcl]
        puctra::write_text $path [puctra::settings_text tests/node.test [dict create block_predictions [tank]]]
        puctra::node_report $path [file join $root build tests node absent.spice] [file join $root benches ac.spice] $folder
    } -returnCodes error -match glob -result {cannot read netlist *absent.spice}
}
