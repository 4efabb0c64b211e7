namespace eval devices_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests devices]
    variable sizes [file join $root build sizing sizes.tcl]
    variable resonator [file join $root build netlist puctra_resonator.spice]

    proc failure {script} {
        if {![catch {uplevel 1 $script} message]} { return "no error" }
        return $message
    }

    # A built netlist, the resonator's unless named, with one edit, written under build/tests.
    proc edited {name edit {cell puctra_resonator}} {
        variable root
        variable work
        file mkdir $work
        set path [file join $work $name.spice]
        puctra::write_text $path [{*}$edit [puctra::read_text [file join $root build netlist $cell.spice] netlist]]
        return $path
    }

    proc replaced {from to text} {
        set count [regsub -line -- $from $text $to text]
        if {$count != 1} { error "the edit '$from' matched $count lines" }
        return $text
    }

    # A second device with the lines of another, continuation and all.
    proc duplicated {name copy text} {
        if {![regexp -line -- "^$name .*\n(\\+ .*\n)*" $text statement]} { error "the netlist has no $name" }
        return [string map [list $statement "$statement$copy [string range $statement [string length $name] end]"] $text]
    }

    # One edit inside the statement of one device, continuation lines included.
    proc in_statement {name from to text} {
        if {![regexp -line -- "^$name .*\n(\\+ .*\n)*" $text statement]} { error "the netlist has no $name" }
        if {[regsub -- $from $statement $to edited] != 1} { error "the edit '$from' does not match $name" }
        return [string map [list $statement $edited] $text]
    }

    # One device of puctra_loads placed beside Xloads instead.
    proc moved_up {name text} {
        if {![regexp -line -- "^$name .*\n" $text unit]} { error "the netlist has no $name" }
        set text [string map [list $unit {}] $text]
        return [replaced {^(Xloads .*\n)} "\\1$unit" $text]
    }

    proc without_cell {cell text} {
        set count [regsub -- "\n\\.subckt $cell .*?\n\\.ends\n" $text "\n" text]
        if {$count != 1} { error "the netlist holds $cell $count times" }
        return $text
    }

    # Another specification's top cell over the committed proof-case cells, as xschem netlists
    # it when the built schematics are not on its path.
    proc other_top {} {
        variable root
        variable work
        variable cases
        set folder [file join $work other_top]
        file delete -force $folder
        puctra::views_report [file join $cases sizes_f0_200k.tcl] $folder
        foreach cell {puctra_ota puctra_gq puctra_bias puctra_loads} { file delete [file join $folder $cell.sch] }
        set rcfile [file join $root build xschem xschemrc]
        if {![file readable $rcfile]} { error "cannot read $rcfile, which make netlist writes" }
        exec xschem -n -s -q -x --rcfile $rcfile --tcl "set top_is_subckt 1; set undo_type memory" \
            -o $folder -N puctra_resonator.spice [file join $folder puctra_resonator.sch]
        return [file join $folder puctra_resonator.spice]
    }

    # BUILT NETLISTS
    test devices-built {every built cell netlist holds the sizes it was built from} -body {
        lmap cell {puctra_ota puctra_gq puctra_bias puctra_loads puctra_resonator} {
            regexp -inline {the [0-9]+ instances} \
                [puctra::check_devices [file join $root build netlist $cell.spice] $sizes]
        }
    } -result {{{the 40 instances}} {{the 9 instances}} {{the 6 instances}} {{the 16 instances}} {{the 76 instances}}}

    # ONE DEVICE OFF
    test devices-width {one device's W changed fails, naming the cell and the device} -body {
        failure { puctra::check_devices [edited width {replaced {^(XMtail .* W=)1 } {\13 }}] $sizes }
    } -match glob -result {*does not hold the sizes of*:
  puctra_ota XMtail has W 3, and the sizes give 1}

    test devices-length {one device's L changed fails} -body {
        failure { puctra::check_devices [edited length {replaced {^(XMsource_p .* L=)4 } {\18 }}] $sizes }
    } -match glob -result {*
  puctra_gq XMsource_p has L 8, and the sizes give 4}

    test devices-count {a unit count changed in m and mult fails on both} -body {
        failure { puctra::check_devices [edited count {in_statement XMdiode {mult=8 m=8} {mult=7 m=7}}] $sizes }
    } -match glob -result {*
  puctra_bias XMdiode has m 7, and the sizes give 8
  puctra_bias XMdiode has mult 7, and the sizes give 8}

    test devices-model-lvt {a low-threshold device in place of the sized one fails} -body {
        failure { puctra::check_devices [edited model_lvt {replaced {^(XMmirror \S+ \S+ \S+ \S+ \S+)} {\1_lvt}}] $sizes }
    } -match glob -result {*
  puctra_bias XMmirror has model sky130_fd_pr__nfet_01v8_lvt, and the sizes give sky130_fd_pr__nfet_01v8}

    test devices-sink-drawn {one sink unit less on side b in the drawing alone fails} -body {
        failure { puctra::check_devices [edited sink {in_statement XMsink_b {mult=10 m=10} {mult=9 m=9}}] $sizes }
    } -match glob -result {*
  puctra_ota XMsink_b has m 9, and the sizes give 10
  puctra_ota XMsink_b has mult 9, and the sizes give 10}

    test devices-series {a stack one device short is named by its count} -body {
        failure { puctra::check_devices [edited series {replaced {^XMlevel_n5 .*\n(\+ .*\n)?} {}}] $sizes }
    } -match glob -result {*
  puctra_ota has 4 devices of level_n in series, and the sizes give 5}

    test devices-extra {a device that the sizes do not give fails} -body {
        failure { puctra::check_devices [edited extra {duplicated XMsink_b XMsink_c}] $sizes }
    } -match glob -result {*
  puctra_ota has XMsink_c, which the sizes do not give}

    test devices-load {a load unit of another width in puctra_loads fails} -body {
        failure { puctra::check_devices [edited load {replaced {^(XCload_b_n4 .*)W=15.66} {\1W=7.83}}] $sizes }
    } -match glob -result {*
  puctra_loads XCload_b_n4 has W 7.83, and the sizes give 15.66}

    test devices-load-own {a load unit of another width in the loads' own netlist fails} -body {
        failure { puctra::check_devices [edited load_own {replaced {^(XCload_outp1 .*)W=15.66} {\1W=15.67}} puctra_loads] $sizes }
    } -match glob -result {*
  puctra_loads XCload_outp1 has W 15.67, and the sizes give 15.66}

    test devices-load-in-top {a unit moved out of puctra_loads into the resonator fails in both cells} -body {
        failure { puctra::check_devices [edited load_in_top {moved_up XCload_outp4}] $sizes }
    } -match glob -result {*:
  puctra_resonator has XCload_outp4, which the sizes do not give
  puctra_loads has no XCload_outp4}

    # CELLS
    test devices-cell-missing {a netlist without one embedded cell fails} -body {
        failure { puctra::check_devices [edited no_gq {without_cell puctra_gq}] $sizes }
    } -match glob -result {*
  *no_gq.spice holds no subcircuit puctra_gq}

    test devices-loads-missing {a netlist without puctra_loads fails} -body {
        failure { puctra::check_devices [edited no_loads {without_cell puctra_loads}] $sizes }
    } -match glob -result {*
  *no_loads.spice holds no subcircuit puctra_loads}

    test devices-loads-unplaced {a resonator without Xloads fails} -body {
        failure { puctra::check_devices [edited no_xloads {replaced {^Xloads .*\n} {}}] $sizes }
    } -match glob -result {*
  puctra_resonator has no Xloads}

    test devices-other-top {the proof-case cells under another specification's top cell fail} -body {
        set message [failure { puctra::check_devices [other_top] [file join $cases sizes_f0_200k.tcl] }]
        list [string match {*does not hold the sizes of*sizes_f0_200k.tcl:*} $message] \
            [regexp -line {^  puctra_ota XMtail has W 1, and the sizes give 2$} $message] \
            [regexp -line {^  puctra_ota has 5 devices of level_p in series, and the sizes give 6$} $message]
    } -result {1 1 1}

    # INPUTS
    test devices-no-ends {a subcircuit without .ends fails} -body {
        puctra::check_devices [file join $cases devices_no_ends.spice] $sizes
    } -returnCodes error -match glob -result {*devices_no_ends.spice: puctra_bias has no .ends}

    test devices-width-text {a W that is not a number fails} -body {
        puctra::check_devices [file join $cases devices_width_text.spice] $sizes
    } -returnCodes error -result {XMdiode has W=one, which is not a number}

    test devices-plain-mosfet {a line that is no instance fails} -body {
        puctra::check_devices [file join $cases devices_plain_mosfet.spice] $sizes
    } -returnCodes error -match glob -result {*: 'Mdiode ibias ibias vss vss *' does not parse as a line of a cell netlist}

    test devices-empty {a netlist without a subcircuit fails} -body {
        puctra::check_devices [file join $cases empty.spice] $sizes
    } -returnCodes error -match glob -result {*empty.spice holds no subcircuit}

    test devices-no-sizes {a missing sizes file fails} -body {
        puctra::check_devices $resonator [file join $cases absent_sizes.tcl]
    } -returnCodes error -match glob -result {cannot read sizes file *absent_sizes.tcl}

    test devices-no-netlist {a missing netlist fails} -body {
        puctra::check_devices [file join $cases absent.spice] $sizes
    } -returnCodes error -match glob -result {cannot read netlist *absent.spice}
}
