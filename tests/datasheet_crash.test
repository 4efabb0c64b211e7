namespace eval datasheet_crash_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable case [file join $root tests cases datasheet_crash]
    variable folder [file join $root build tests datasheet_crash]

    # The bench's transient stops with "Timestep too small" and its figure is printed all the
    # same, inside its limits. The datasheet must fail on that row on the path that the probe chose
    # for this build, and on the other path as well.
    proc crash_run {path_record} {
        variable root
        variable case
        variable folder
        file delete -force $folder
        file mkdir $folder
        file copy $path_record [file join $folder path.txt]

        set decks [file join $folder decks]
        file mkdir $decks
        exec xschem -n -s -q -x --rcfile [file join $root build xschem xschemrc] --tcl {set undo_type memory} \
            -o $decks -N crash.spice [file join $case crash_tb.sch] 2>@1
        set code [catch {puctra::datasheet_command [file join $case datasheet_crash.yaml] \
            [file join $root signoff resonator.toml] $case $decks \
            [file join $root build netlist puctra_resonator.spice] $folder 2} message]
        set report [puctra::read_text [file join $folder report.md] report]
        return [list $code $message [regexp -line {^\| crash_tt \| f0_tuned_khz \| .* \| error \|$} $report]]
    }

    test chosen-path {the crash fails the datasheet on the chosen path and names its row} -body {
        variable root
        lassign [crash_run [file join $root build datasheet path.txt]] code message listed
        list $code [string match {the datasheet (* path) misses crash_tt (error);*} $message] $listed
    } -result {1 1 1}

    test ngspice-path {the crash fails the datasheet on the ngspice path too} -body {
        variable root
        set record [file join $root build tests datasheet_crash_ngspice.txt]
        puctra::write_text $record "path ngspice\npython none\nprobe written by tests/datasheet_crash.test"
        lassign [crash_run $record] code message listed
        list $code [string match {the datasheet (ngspice path) misses crash_tt (error);*} $message] $listed
    } -result {1 1 1}
}
