namespace eval ngspice_path_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable cases [file join [testsDirectory] cases]

    # A datasheet folder of its own, whose library holds the corners of the cases.
    proc folder {name} {
        variable root
        variable cases
        set folder [file join $root build tests ngspice_path $name]
        file delete -force $folder
        file mkdir [file join $folder templates]
        file copy [file join $cases ngspice_path_corners.lib] [file join $folder templates corners.lib]
        set benches [lmap path [glob -directory $cases -tails ngspice_path_*.spice ringdown_tank.spice] { file rootname $path }]
        set lines [lmap bench [lsort $benches] { expr {$bench eq "ngspice_path_divider" ? "${bench}_tb never_v" : "${bench}_tb"} }]
        puctra::write_text [file join $folder templates may_fail.txt] [join [concat {{# measures that may fail}} $lines] \n]
        return $folder
    }

    proc conditions {args} {
        return [dict merge {corner tt temperature 27 vdd 1.8 ibias 100 seed 1 mismatch 0} $args]
    }

    # A parameter on a deck of the cases. Limits come as side, value and calculation.
    proc parameter {bench figure limits {condition_sets ""}} {
        if {$condition_sets eq ""} { set condition_sets [list [conditions]] }
        set sides {}
        foreach {side value calculation} $limits {
            dict set sides $side [dict create value $value calculation $calculation]
        }
        return [dict create template ${bench}_tb.sch figure $figure limits $sides display $figure \
            condition_sets $condition_sets]
    }

    proc seeded {seeds} {
        return [puctra::condition_sets [dict create corner tt temperature 27 vdd 1.8 ibias 100 seed $seeds mismatch 0]]
    }

    proc run {name parameters {jobs 2}} {
        variable cases
        set sheet [dict create name ngspice_path_divider paths {} parameters $parameters]
        return [puctra::ngspice_datasheet $sheet $cases [file join $cases ngspice_path_cell.spice] [folder $name] $jobs]
    }

    # Each result beside the verdict that puctra::judged gives for it.
    proc verdicts {parameters outcome} {
        set verdicts {}
        dict for {name parameter} $parameters {
            set judged [lindex [puctra::judged $parameter [dict get $outcome $name]] 0]
            lappend verdicts $name [dict get $outcome $name result] $judged
        }
        return $verdicts
    }

    # LIMITS
    test pass {a figure inside both limits passes} -body {
        set parameters [dict create divider \
            [parameter ngspice_path_divider middle_v {minimum 0.8999 minimum maximum 0.9001 maximum}]]
        set outcome [run pass $parameters]
        list [verdicts $parameters $outcome] [dict get $outcome divider figures]
    } -result {{divider SUCCESS SUCCESS} {middle_v 9.000000e-01}}

    test minimum-missed {a figure just under its minimum fails} -body {
        set parameters [dict create divider \
            [parameter ngspice_path_divider middle_v {minimum 0.9001 minimum maximum 1 maximum}]]
        verdicts $parameters [run minimum $parameters]
    } -result {divider FAILURE FAILURE}

    test maximum-missed {a figure just over its maximum fails} -body {
        set parameters [dict create divider \
            [parameter ngspice_path_divider middle_v {minimum 0.8 minimum maximum 0.8999 maximum}]]
        verdicts $parameters [run maximum $parameters]
    } -result {divider FAILURE FAILURE}

    # The slow corner triples the upper resistor, so 1.2 V divides to 0.3 V.
    test conditions {the corner and supply of a condition set reach the run} -body {
        set parameters [dict create slow [parameter ngspice_path_divider middle_v {maximum 1 maximum} \
            [list [conditions corner slow vdd 1.2]]]]
        dict get [run conditions $parameters] slow figures
    } -result {middle_v 3.000000e-01}

    # VOID RUNS
    test aborted {a run whose transient stops part way errs, though its figure printed} -body {
        set parameters [dict create aborted [parameter ngspice_path_aborted middle_v {maximum 1 maximum}]]
        verdicts $parameters [run aborted $parameters]
    } -result {aborted ERROR ERROR}

    test error-line {an error line of ngspice voids the run, a failed measure alone does not} -body {
        set parameters [dict create error_line [parameter ngspice_path_error_line middle_v {maximum 1 maximum}] \
            divider [parameter ngspice_path_divider middle_v {maximum 1 maximum}]]
        verdicts $parameters [run error_line $parameters]
    } -result {error_line ERROR ERROR divider SUCCESS SUCCESS}

    test measure-unlisted {a failed measure that the bench may not fail voids the run} -body {
        variable cases
        set parameters [dict create divider [parameter ngspice_path_divider middle_v {maximum 1 maximum}]]
        set folder [folder measure_unlisted]
        puctra::write_text [file join $folder templates may_fail.txt] "ngspice_path_divider_tb"
        set sheet [dict create name ngspice_path_divider paths {} parameters $parameters]
        set outcome [puctra::ngspice_datasheet $sheet $cases [file join $cases ngspice_path_cell.spice] $folder 1]
        list [dict get $outcome divider result] [string match {*Error: measure*never_v*} [dict get $outcome divider errors]]
    } -result {ERROR 1}

    # SCHEDULING
    proc good_deck {name} {
        variable root
        set folder [file join $root build tests ngspice_path $name]
        file delete -force $folder
        file mkdir $folder
        set deck [file join $folder good.spice]
        puctra::write_text $deck "* good deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end"
        return $deck
    }

    test gone-folder {a deck whose folder is gone fails alone, and the batch still ends} -body {
        variable root
        set good [good_deck gone_folder]
        set gone [file join $root build tests ngspice_path gone_folder absent gone.spice]
        set ran [puctra::run_decks [list $gone $good] 1]
        list [string match "ngspice failed on $gone: *" [lindex [dict get $ran $gone] 0]] \
            [lindex [dict get $ran $good] 0] [string match {*v(a) = 1.000000e+00*} [lindex [dict get $ran $good] 1]]
    } -result {1 {} 1}

    test gone-folder-batch {run_batch names the deck that could not start} -body {
        variable root
        set good [good_deck gone_batch]
        set gone [file join $root build tests ngspice_path gone_batch absent gone.spice]
        puctra::run_batch [list $good $gone] 1
    } -returnCodes error -match glob -result {ngspice failed on */gone_batch/absent/gone.spice: *}

    # SEEDS
    # The seeded figure is 0.9 V times the seed, so seeds 1 to 3 give 0.9, 1.8 and 2.7 V.
    test average {the average over the seeds is held to the limit} -body {
        set parameters [dict create \
            above [parameter ngspice_path_divider seeded_v {minimum 1.79 average} [seeded {1 2 3}]] \
            below [parameter ngspice_path_divider seeded_v {minimum 1.81 average} [seeded {1 2 3}]]]
        set outcome [run average $parameters]
        list [verdicts $parameters $outcome] [dict get $outcome above figures]
    } -result {{above SUCCESS SUCCESS below FAILURE FAILURE} {seeded_v {9.000000e-01 1.800000e+00 2.700000e+00}}}

    test picked {the least and the largest value are picked whichever run gives them} -body {
        set parameters {}
        foreach {order seeds} {rising {1 2 3} falling {3 2 1}} {
            dict set parameters ${order}_minimum \
                [parameter ngspice_path_divider seeded_v {minimum 0.95 minimum} [seeded $seeds]]
            dict set parameters ${order}_maximum \
                [parameter ngspice_path_divider seeded_v {maximum 2.65 maximum} [seeded $seeds]]
            dict set parameters ${order}_inside [parameter ngspice_path_divider seeded_v \
                {minimum 0.85 minimum maximum 2.75 maximum} [seeded $seeds]]
        }
        set outcome [run picked $parameters 3]
        list [verdicts $parameters $outcome] [dict get $outcome falling_inside figures]
    } -result {{rising_minimum FAILURE FAILURE rising_maximum FAILURE FAILURE rising_inside SUCCESS SUCCESS\
falling_minimum FAILURE FAILURE falling_maximum FAILURE FAILURE falling_inside SUCCESS SUCCESS}\
{seeded_v {2.700000e+00 1.800000e+00 9.000000e-01}}}

    # FAILED RUNS
    test figure-missing {a run without its figure is an error, and the other parameter still passes} -body {
        set parameters [dict create \
            present [parameter ngspice_path_divider middle_v {minimum 0.8 minimum}] \
            absent [parameter ngspice_path_divider absent_v {minimum 0.8 minimum}]]
        set outcome [run missing $parameters]
        list [verdicts $parameters $outcome] [dict get $outcome absent errors]
    } -match glob -result {{present SUCCESS SUCCESS absent ERROR ERROR} {{*/ngspice/absent/run_0 printed no absent_v}}}

    test garbled {a figure printed as nan is an error} -body {
        set parameters [dict create garbled [parameter ngspice_path_garbled middle_v {minimum 0.8 minimum}]]
        set outcome [run garbled $parameters]
        list [verdicts $parameters $outcome] [dict get $outcome garbled errors]
    } -match glob -result {{garbled ERROR ERROR} {{*/ngspice/garbled/run_0: ngspice printed 'middle_v = nan', which does not parse}}}

    test exit {a run that exits non-zero is an error though it printed its figure} -body {
        set parameters [dict create \
            exit [parameter ngspice_path_exit middle_v {minimum 0.8 minimum}] \
            divider [parameter ngspice_path_divider middle_v {minimum 0.8 minimum}]]
        set outcome [run exit $parameters]
        list [verdicts $parameters $outcome] [dict get $outcome exit errors]
    } -match glob -result {{exit ERROR ERROR divider SUCCESS SUCCESS} {{ngspice failed on */ngspice/exit/run_0/ngspice_path_exit_tb.spice: *}}}

    # DECKS
    test deck-missing {a template without a deck fails before any run} -body {
        run deck_missing [dict create absent [parameter ngspice_path_absent middle_v {minimum 0.8 minimum}]]
    } -returnCodes error -match glob \
        -result {template ngspice_path_absent_tb.sch has no deck */cases/ngspice_path_absent.spice}

    test deck-threads {a deck that leaves ngspice its default threads is refused} -body {
        run deck_threads [dict create threads [parameter ngspice_path_threads middle_v {minimum 0.8 minimum}]]
    } -returnCodes error -match glob -result {*/ngspice_path_threads.spice does not set num_threads=1}

    test deck-written {a run's deck is the bench closed by the filled block, beside the kit's init file} -body {
        variable root
        variable cases
        run written [dict create divider [parameter ngspice_path_divider middle_v {minimum 0.8 minimum}]]
        set run [file join $root build tests ngspice_path written ngspice divider run_0]
        set deck [split [string trimright [puctra::read_text [file join $run ngspice_path_divider_tb.spice] deck]] \n]
        set bench [split [string trimright [puctra::read_text [file join $cases ngspice_path_divider.spice] bench]] \n]
        set block [puctra::filled_block [conditions \
            templates [file join $root build tests ngspice_path written templates] \
            DUT_path [file join $cases ngspice_path_cell.spice]]]
        list [expr {$deck eq [concat [lrange $bench 0 end-1] $block .end]}] \
            [expr {[puctra::read_text [file join $run .spiceinit] init] \
                eq [puctra::read_text [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice spinit] init]}]
    } -result {1 1}

    # RINGDOWN WAVEFORM
    # The tank of tests/ringdown.test writes its waveform as the ringdown bench does.
    test ringdown {a waveform in the run folder adds the figures of its fit} -body {
        set parameters [dict create tank [parameter ringdown_tank q_decay {minimum 9.9 minimum maximum 10.1 maximum}]]
        set outcome [run ringdown $parameters]
        set values [dict get $outcome tank figures q_decay]
        list [verdicts $parameters $outcome] [llength $values] [expr {[format %.6g $values] eq $values}]
    } -result {{tank SUCCESS SUCCESS} 1 1}
}
