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

    # The script as CACE calls it, in the machine's Python, which is all that it needs.
    proc postprocess {folder} {
        variable root
        set script [file join $root cace scripts]
        set call [format {import sys; sys.path.insert(0, %s); import figures; r = figures.postprocess({}, {"simpath": %s}); print(sorted(r.items()))} \
            '$script' '$folder']
        return [exec env CACE_ROOT=$root python3 -c $call 2>@1]
    }

    # FIGURES
    test printed {every "name = number" line, in order} -body {
        postprocess [run_folder printed "No. of Data Rows : 401\nq_100k = 9.994127e+00\nf_peak              =  1.040211e+05 at=  1.040211e+05\nQ_100K = 10.5"]
    } -result {[('q_100k', [9.994127, 10.5])]}

    test garbled {a figure printed as nan fails} -body {
        postprocess [run_folder garbled "q_100k = nan"]
    } -returnCodes error -match glob -result {*holds 'q_100k = nan', which does not parse*}

    test failed-measure {a failed measure alone leaves the run whole} -body {
        postprocess [run_folder failed_measure "Error: measure  f_low  when(WHEN) : out of interval\n meas ac f_low when r=0.5 rise=last failed!\nq_100k = 10"]
    } -result {[('q_100k', [10.0])]}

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
