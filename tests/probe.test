namespace eval probe_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable probe [file join [testsDirectory] cases cace_probe cace_probe.yaml]

    proc folder {name} {
        variable root
        set folder [file join $root build tests probe $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # The probe's lines and the path that the datasheet then reads back from its record.
    proc probed {name python} {
        variable probe
        set folder [folder $name]
        set lines [puctra::probe_report $python $probe $folder]
        return [list [lindex $lines 0] [lindex $lines 2] [dict get [puctra::chosen_path $folder] path]]
    }

    proc recorded {name text} {
        set folder [folder $name]
        puctra::write_text [file join $folder path.txt] $text
        return [puctra::chosen_path $folder]
    }

    # PROBE
    test probe-no-python {a Python that does not exist chooses ngspice and says so} -body {
        probed no_python /nonexistent/bin/python
    } -result {{path ngspice} {probe no Python at /nonexistent/bin/python, so CACE cannot import} ngspice}

    # The machine's own Python has no CACE, which this test relies on.
    test probe-no-cace {a Python without CACE chooses ngspice with the import message} -body {
        probed no_cace /usr/bin/python3
    } -result {{path ngspice} {probe CACE does not import: No module named 'cace'} ngspice}

    # .ci/run makes .venv, so a missing one fails here rather than skipping.
    test probe-cace {the project's CACE passes the probe's datasheet and chooses cace} -body {
        variable root
        probed cace [file join $root .venv bin python]
    } -result [list {path cace} "probe CACE passed vgs of $probe" cace]

    # CACE 2.13 lets a parameter pass whose value is exactly 0, even below its minimum. A copy of
    # the probe three folders under the root, as the probe is, prints 0 V.
    test probe-zero {a probe whose figure is exactly 0 chooses ngspice} -body {
        variable root
        set copy [file join $root build probe_zero cace_probe]
        file delete -force [file dirname $copy]
        file mkdir [file dirname $copy]
        file copy [file join $root tests cases cace_probe] $copy
        set yaml [file join $copy cace_probe.yaml]
        puctra::write_text $yaml [string map {tests/cases/cace_probe build/probe_zero/cace_probe} [puctra::read_text $yaml probe]]
        set template [file join $copy templates cace_probe_tb.sch]
        puctra::write_text $template [string map {"let vgs_v = v(d)" "let vgs_v = 0 * v(d)"} [puctra::read_text $template probe]]
        set lines [puctra::probe_report [file join $root .venv bin python] $yaml [folder zero]]
        list [lindex $lines 0] [string match {probe CACE did not pass vgs (failure), though CACE imports*} [lindex $lines 2]]
    } -result {{path ngspice} 1}

    # CACE's stand-in for sys.stdout, left in place by two user scripts that overlapped, sends the
    # console's lines back into CACE's log. The stand-in here counts its lines and passes on only
    # three, since each line fed back is written again at every depth and an unpinned console
    # would go on without end.
    test pinned-console {with the console pinned, a stand-in left as stdout does not feed CACE's log back into itself} -body {
        variable root
        set call [join [list \
            "import sys" \
            "sys.path.insert(0, '[file join $root tool]')" \
            "import cace_run" \
            "from cace.logging import info" \
            "cace_run.pin_console()" \
            "class Stand:" \
            "    lines = 0" \
            "    def write(self, text):" \
            "        Stand.lines += 1" \
            "        if Stand.lines <= 3: info(text.rstrip())" \
            "    def flush(self): pass" \
            "sys.stdout = Stand()" \
            "info('a line while the stand-in is stdout')" \
            "sys.stdout = sys.__stdout__" \
            "print('lines through the stand-in:', Stand.lines)"] \n]
        lindex [split [string trim [exec [file join $root .venv bin python] -c $call 2>@1]] \n] end
    } -result {lines through the stand-in: 0}

    # RECORD
    test chosen-missing {a folder without path.txt has no path} -body {
        puctra::chosen_path [folder missing]
    } -returnCodes error -match glob -result {*path.txt is missing, so no path was chosen; the probe runs first}

    test chosen-garbled {a path.txt without its three lines is refused} -body {
        recorded garbled "path cace\nprobe CACE passed vgs"
    } -returnCodes error -match glob -result {*path.txt does not hold a path, a Python and the probe's message}

    test chosen-other {a path.txt that names another path is refused} -body {
        recorded other "path xyce\npython /usr/bin/python3\nprobe set by hand"
    } -returnCodes error -match glob -result {*path.txt does not hold a path, a Python and the probe's message}
}
