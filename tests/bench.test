namespace eval bench_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]

    # The committed ota bench, run on a stand-in cell whose inner nodes and outputs are set directly,
    # so each figure's picking and threshold can be checked against known values.
    proc run_bench {name stand_in} {
        variable root
        set bench [split [string trimright [puctra::read_text [file join $root benches ota.spice] bench]] \n]
        if {[string trim [lindex $bench end]] ne ".end"} { error "benches/ota.spice does not end with .end" }

        set folder [file join $root build tests bench $name]
        file mkdir $folder
        set deck [file join $folder bench.spice]
        puctra::write_text $deck [join [list {*}[lrange $bench 0 end-1] ".param vdd=1.8" \
            ".subckt puctra_ota vdd vss ibias vcm inp inn outp outn" {*}$stand_in .ends .end] \n]

        # The stand-in breaks the AC measures, so lines that do not parse are passed over here.
        catch {exec ngspice -b $deck 2>@1} output
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} { dict set values $key $value }
        }
        return $values
    }

    proc inner_nodes {fold_a fold_b} {
        return [list "Vfold_a fold_a vss $fold_a" "Vfold_b fold_b vss $fold_b" "Vtail tail vss 0.25" \
            "Vsink_a sink_a vss 0.15" "Vsink_b sink_b vss 0.17" "Rbias ibias vss 10meg"]
    }

    proc fold_stand_in {fold_a fold_b} {
        return [list {*}[inner_nodes $fold_a $fold_b] "Rp outp vss 1meg" "Rn outn vss 1meg"]
    }

    proc common_mode_stand_in {cm} {
        return [list {*}[inner_nodes 1.4 1.4] "Bp outp vss V = $cm" "Bn outn vss V = $cm"]
    }

    # A common mode that steps by a kick over 10 us and then decays with a time constant.
    proc decay_stand_in {tau {kick 0.05}} {
        common_mode_stand_in "0.9 + (time < 20u ? 0 : (time < 30u ? $kick * (time - 20u) / 10u : $kick * exp(-(time - 30u) / $tau)))"
    }

    # FOLDING SOURCE HEADROOM
    test vsd-least-a {the lower of two folding sources is reported, side a} -body {
        dict get [run_bench vsd_a [fold_stand_in 1.45 1.35]] vsd_fold_v
    } -result 3.500000e-01

    test vsd-least-b {the lower of two folding sources is reported, side b} -body {
        dict get [run_bench vsd_b [fold_stand_in 1.35 1.45]] vsd_fold_v
    } -result 3.500000e-01

    test tail-voltage {the tail node is reported as it is} -body {
        dict get [run_bench tail [fold_stand_in 1.4 1.4]] v_tail_v
    } -result 2.500000e-01

    test sink-voltage {the sink of side a is reported} -body {
        dict get [run_bench sink [fold_stand_in 1.4 1.4]] v_sink_v
    } -result 1.500000e-01

    # COMMON-MODE SETTLING
    # cm_late is exp(-120u / tau), which crosses 1% at tau = 120u / ln(100) = 26.06 us.
    test cm-settled {a decay just faster than the limit settles} -body {
        set values [run_bench cm_fast [decay_stand_in 25.5u]]
        list [dict get $values cm_settled] [format %.0f [dict get $values cm_settle_us]]
    } -result {1.000000e+00 117}

    test cm-not-settled {a decay just slower than the limit does not} -body {
        dict get [run_bench cm_slow [decay_stand_in 26.6u]] cm_settled
    } -result 0.000000e+00

    test cm-kick-enough {a kick just over 25 mV that decays fast settles} -body {
        dict get [run_bench cm_kick_enough [decay_stand_in 10u 0.0255]] cm_settled
    } -result 1.000000e+00

    test cm-kick-small {a kick just under 25 mV leaves the loop untested} -body {
        dict get [run_bench cm_kick_small [decay_stand_in 10u 0.0245]] cm_settled
    } -result 0.000000e+00

    test cm-growing {a growing oscillation does not settle} -body {
        set stand_in [common_mode_stand_in \
            "0.9 + (time < 20u ? 0 : 0.05 * sin(2 * pi * 50k * (time - 20u)) * exp((time - 20u) / 100u))"]
        dict get [run_bench cm_growing $stand_in] cm_settled
    } -result 0.000000e+00
}
