namespace eval figures_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable cases [file join [testsDirectory] cases]

    # A run folder as CACE leaves it, with what ngspice printed on each stream.
    proc run_folder {name stdout {stderr ""}} {
        variable root
        set folder [file join $root build tests figures $name]
        file delete -force $folder
        file mkdir $folder
        puctra::write_text [file join $folder ngspice_stdout.out] $stdout
        if {$stderr ne ""} { puctra::write_text [file join $folder ngspice_stderr.out] $stderr }
        return $folder
    }

    # The script as CACE calls it, in the machine's Python, which is all that it needs. With a
    # list of measures that may fail, the run's folder stands for the templates' folder.
    proc postprocess {folder {may_fail ""}} {
        variable root
        set script [file join $root cace scripts]
        set conditions [format {{"simpath": '%s'}} $folder]
        if {$may_fail ne ""} {
            puctra::write_text [file join $folder may_fail.txt] "# measures that may fail\n$may_fail"
            set conditions [format {{"simpath": '%s', "templates": '%s', "filename": "ac_tb"}} $folder $folder]
        }
        set call [format {import sys; sys.path.insert(0, '%s'); import figures; r = figures.postprocess({}, %s); print(sorted(r.items()))} \
            $script $conditions]
        return [exec env CACE_ROOT=$root python3 -c $call 2>@1]
    }

    # FIGURES
    test printed {every "name = number" line, in order} -body {
        postprocess [run_folder printed "No. of Data Rows : 401\nq_100k = 9.994127e+00\nf_peak              =  1.040211e+05 at=  1.040211e+05\nQ_100K = 10.5"]
    } -result {[('q_100k', [9.994127, 10.5])]}

    test garbled {a figure printed as nan fails} -body {
        postprocess [run_folder garbled "q_100k = nan"]
    } -returnCodes error -match glob -result {*holds 'q_100k = nan', which does not parse*}

    # MEASURES
    variable failed_f_low "Error: measure  f_low  when(WHEN) : out of interval\n meas ac f_low when r=0.5 rise=last failed!\nq_100k = 10"

    test measure-listed {a failed measure that the bench may fail leaves the run whole} -body {
        variable failed_f_low
        postprocess [run_folder measure_listed $failed_f_low] "ac_tb f_low f_high"
    } -result {[('q_100k', [10.0])]}

    test measure-unlisted {a failed measure that the bench may not fail voids the run} -body {
        variable failed_f_low
        postprocess [run_folder measure_unlisted $failed_f_low] "ac_tb f_high"
    } -returnCodes error -match glob -result {*Error: measure  f_low  when(WHEN) : out of interval*}

    test measure-no-list {a template that names no folder of lists lets no measure fail} -body {
        variable failed_f_low
        postprocess [run_folder measure_no_list $failed_f_low]
    } -returnCodes error -match glob -result {*Error: measure  f_low*}

    test measure-bench-missing {a list without the run's bench fails} -body {
        variable failed_f_low
        postprocess [run_folder measure_bench_missing $failed_f_low] "ota_tb"
    } -returnCodes error -match glob -result {*may_fail.txt has no line for ac_tb*}

    test aborted {a transient that stops part way voids the run, its printed figure too} -body {
        postprocess [run_folder aborted "f0_tuned_khz = 1.000000e+02" "doAnalyses: TRAN:  Timestep too small; time = 2.4e-08\ntran simulation(s) aborted"]
    } -returnCodes error -match glob -result {*Timestep too small*}

    test error-line {any other error of ngspice voids the run} -body {
        postprocess [run_folder error_line "Error: incomplete or empty netlist\nq_100k = 10"]
    } -returnCodes error -match glob -result {*Error: incomplete or empty netlist*}

    test no-output {a run folder without ngspice's output fails} -body {
        variable root
        set folder [run_folder no_output ""]
        file delete [file join $folder ngspice_stdout.out]
        postprocess $folder
    } -returnCodes error -match glob -result {*No such file*ngspice_stdout.out*}

    # RINGDOWN
    # The tank deck of tests/ringdown.test at its own Q of 10 writes ringdown.txt where it runs.
    test ringdown {a run that leaves ringdown.txt gets the decay that puctra ringdown fits} -body {
        variable cases
        set folder [run_folder ringdown "ibias_tuned_na = 94.7"]
        file copy [file join $cases ringdown_tank.spice] [file join $folder tank.spice]
        exec sh -c "cd '$folder' && ngspice -b tank.spice > tank.out 2>&1"
        set result [postprocess $folder]
        regexp {'q_decay', \[([0-9.]+)\]} $result -> q
        list [string match {*('ibias_tuned_na', \[94.7\])*} $result] [expr {abs($q / 10.0 - 1) < 0.01}]
    } -result {1 1}

    test ringdown-broken {a waveform that puctra ringdown cannot fit fails the run} -body {
        variable cases
        set folder [run_folder ringdown_broken "ibias_tuned_na = 94.7"]
        file copy [file join $cases ringdown_nan.txt] [file join $folder ringdown.txt]
        postprocess $folder
    } -returnCodes error -match glob -result {*puctra ringdown failed on*}
}
