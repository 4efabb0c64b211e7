namespace eval agreement_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]

    proc folder {name} {
        variable root
        set folder [file join $root build tests agreement $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # CASE
    # The locked rows with a pole target of 20 MHz, and signoff's figures at tt as its sim
    # command leaves them.
    variable signoff_values {
        ac.csv {row,where,value,unit,netlist
f0_at_100n,tt,105.1857,kHz,schematic
f0_tuned,tt,100.0634,kHz,schematic
ibias_tuned,tt,94.7352,nA,schematic
q_100k,tt,9.9941271766,,schematic
supply_current,tt,2.15604,uA,schematic
q_yield,"tt, mean of 40 samples",1.0,,schematic
output_offset,tt,6.72495e-09,mV,schematic}
        ringdown.csv {row,where,value,unit,netlist
q_ringdown,tt,9.99552,,schematic}
        ota.csv {row,where,value,unit,netlist
ota_gain,tt,66.96001,dB,schematic}
        ota.txt {ota tt: vsd_fold_v=0.4451, dc_gain_db=66.96, p2_mhz=28.853, cm_settled=1
row ota_gain, met on the schematic: 66.96001 dB (at least 50) at tt}
    }

    variable datasheet_figures {
        f0_at_100n_tt      {f0_at_100n_khz 105.1857}
        f0_tuned_tt        {f0_tuned_khz 100.0634}
        ibias_tuned_tt     {ibias_tuned_na 94.7352}
        q_100k_tt          {q_100k 9.9941271766}
        q_ringdown_tt      {q_decay 9.99552}
        ota_gain_tt        {dc_gain_db 66.96001}
        supply_current_tt  {idd_ua 2.15604}
        second_pole_tt     {p2_mhz 28.853}
    }

    proc case {name {changes {}} {signoff_changes {}} {yield {}}} {
        variable root
        variable signoff_values
        variable datasheet_figures
        set folder [folder $name]
        set limits [puctra::read_limits [file join $root signoff resonator.limits.toml]]
        set datasheet [file join $folder case.yaml]
        puctra::write_text $datasheet [puctra::datasheet_text tests/agreement.test [puctra::datasheet_parameters $limits 20] sky130A]

        set outcome {}
        dict for {parameter figure} [dict merge $datasheet_figures $changes] {
            dict set outcome $parameter [dict create result SUCCESS figures $figure]
        }
        if {$yield eq ""} { set yield [lrepeat 40 1] }
        dict set outcome q_yield_tt [dict create result SUCCESS figures [dict create q_in_window $yield]]
        puctra::write_text [file join $folder outcome.tcl] "set outcome [list $outcome]"

        set signoff [file join $folder signoff]
        file mkdir $signoff
        dict for {file text} [dict merge $signoff_values $signoff_changes] {
            puctra::write_text [file join $signoff $file] $text
        }
        return [list $datasheet [file join $root signoff resonator.toml] $folder $signoff]
    }

    proc agreement {args} {
        return [puctra::agreement_report {*}[case {*}$args]]
    }

    proc misses {args} {
        catch {agreement {*}$args} message
        return [lrange [split $message \n] [lsearch [split $message \n] misses:]+1 end]
    }

    # AGREEMENT
    test equal {every figure at tt equal to signoff's, the pole from its printed line} -body {
        set lines [agreement equal]
        list [llength $lines] [lindex $lines end]
    } -result {9 {second_pole_tt         ota.p2_mhz         datasheet 28.853, signoff 28.853, ratio 1.00000}}

    test ratio-inside-over {a figure 0.49% over signoff's passes} -body {
        llength [agreement over_inside {q_100k_tt {q_100k 10.04310}}]
    } -result 9

    test ratio-outside-over {a figure 0.51% over signoff's misses} -body {
        misses over_outside {q_100k_tt {q_100k 10.04510}}
    } -result {{q_100k_tt: ratio 1.00510 is outside 0.5%}}

    test ratio-outside-under {a figure 0.51% under signoff's misses} -body {
        misses under_outside {supply_current_tt {idd_ua 2.14504}}
    } -result {{supply_current_tt: ratio 0.99490 is outside 0.5%}}

    test yield-unequal {a yield of 39 in 40 against signoff's 40 in 40 misses} -body {
        misses yield_unequal {} {} [concat [lrepeat 39 1] 0]
    } -result {{q_yield_tt: the datasheet's 0.975 is not signoff's 1.0}}

    test yield-signoff-lower {signoff's yield under the datasheet's misses too} -body {
        misses yield_lower {} [list ac.csv [string map {"samples\",1.0" "samples\",0.975"} [dict get $agreement_tests::signoff_values ac.csv]]]
    } -result {{q_yield_tt: the datasheet's 1.0 is not signoff's 0.975}}

    test yield-sample-missing {a yield over 39 samples misses, though all are in the window} -body {
        misses yield_missing {} {} [lrepeat 39 1]
    } -result {{q_yield_tt has 39 samples, where the locked row q_yield takes 40}}

    # The two Q rows agree within 0.02%, so only their figures can tell a swap.
    test figure-swapped {a parameter whose figure is another row's misses} -body {
        lassign [case figure_swapped] datasheet config folder signoff
        set text [puctra::read_text $datasheet datasheet]
        set start [string first "  q_100k_tt:" $text]
        set end [string first "  q_100k_slow_cold:" $text]
        set block [string map {"q_100k:" "q_decay:" "ac_tb.sch" "ringdown_tb.sch" "\[q_100k\]" "\[q_decay\]"} [string range $text $start $end-1]]
        puctra::write_text $datasheet [string replace $text $start $end-1 $block]
        catch {puctra::agreement_report $datasheet $config $folder $signoff} message
        lindex [split $message \n] end
    } -result {q_100k_tt holds ringdown.q_decay, where the locked row q_100k holds ac.q_100k}

    test signoff-missing-row {a row that signoff did not give misses} -body {
        misses missing_row {} {ringdown.csv {row,where,value,unit,netlist}}
    } -result {{signoff gave no figure for q_ringdown_tt}}

    test datasheet-missing-figure {a parameter without its figure misses} -body {
        misses missing_figure {ota_gain_tt {}}
    } -result {{the datasheet has no dc_gain_db for ota_gain_tt}}

    # INPUTS
    test garbled-value {a value of signoff's that is not a number fails} -body {
        agreement garbled_value {} {ringdown.csv {row,where,value,unit,netlist
q_ringdown,tt,nan,,schematic}}
    } -returnCodes error -match glob -result {*ringdown.csv holds 'q_ringdown,tt,nan,,schematic', which does not parse}

    test other-netlist {a value on the extracted netlist fails} -body {
        agreement other_netlist {} {ringdown.csv {row,where,value,unit,netlist
q_ringdown,tt,9.99552,,extracted}}
    } -returnCodes error -match glob -result {*holds row q_ringdown on the extracted netlist, not the schematic}

    test no-header {a values file without signoff's header fails} -body {
        agreement no_header {} {ringdown.csv {q_ringdown,tt,9.99552,,schematic}}
    } -returnCodes error -match glob -result {*ringdown.csv does not start with signoff's header of values}

    test no-figures {a folder without signoff's figures fails} -body {
        lassign [case no_figures] datasheet config folder signoff
        file delete -force $signoff
        file mkdir $signoff
        puctra::agreement_report $datasheet $config $folder $signoff
    } -returnCodes error -match glob -result {*holds no figures of signoff}

    test no-outcome {a datasheet folder without its outcome fails} -body {
        lassign [case no_outcome] datasheet config folder signoff
        file delete [file join $folder outcome.tcl]
        puctra::agreement_report $datasheet $config $folder $signoff
    } -returnCodes error -match glob -result {cannot read datasheet outcome *outcome.tcl}
}
