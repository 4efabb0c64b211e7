namespace eval lef_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests lef]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # A case file with edits, each a pair of texts that must each match once, written under
    # build/tests.
    proc edited {name case edits} {
        variable work
        set text [puctra::read_text [case $case] case]
        foreach {from to} $edits {
            set at [string first $from $text]
            if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} { error "the edit '$from' does not match once" }
            set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
        }
        file mkdir $work
        set path [file join $work $name[file extension $case]]
        puctra::write_text $path $text
        return $path
    }

    proc misses {lef {table ""}} {
        if {$table eq ""} { set table [case lef_ports.md] }
        puctra::lef_pin_misses [puctra::lef_pins $lef puctra_resonator] [puctra::port_table $table]
    }

    # PORT TABLE
    test table-read {the ports of each row, the table of the next section left out} -body {
        puctra::port_table [case lef_ports.md]
    } -result {vdd {direction inout use power} vss {direction inout use ground} ibias {direction input use signal} inp {direction input use signal} inn {direction input use signal} outp {direction output use signal} outn {direction output use signal}}

    test table-missing {a missing port table fails} -body {
        variable work
        puctra::port_table [file join $work absent.md]
    } -returnCodes error -match glob -result {cannot read port table *absent.md}

    test table-no-section {a file without the section "## Ports" fails} -body {
        puctra::port_table [edited no_section lef_ports.md {"## Ports" "## Pins"}]
    } -returnCodes error -match glob -result {*no_section.md has no section "## Ports"}

    test table-no-use {a table without the column "use" fails} -body {
        puctra::port_table [edited no_use lef_ports.md {"| direction | use | meaning |\n| --- | --- | --- | --- |" "| direction | kind | meaning |\n| --- | --- | --- | --- |"}]
    } -returnCodes error -match glob -result {*no_use.md: the port table has no column "use"}

    test table-garbled-row {a row with a cell too few fails} -body {
        puctra::port_table [edited garbled_row lef_ports.md {"| ibias | input | signal |" "| ibias | input signal |"}]
    } -returnCodes error -match glob -result {*garbled_row.md: the port table's row 'ibias | input signal | tuning current' does not parse}

    test table-unknown-direction {a direction that LEF does not know fails} -body {
        puctra::port_table [edited unknown_direction lef_ports.md {"| vdd | inout |" "| vdd | supply |"}]
    } -returnCodes error -match glob -result {*unknown_direction.md: 'supply' is not a LEF direction}

    test table-unknown-use {a use that LEF does not know fails} -body {
        puctra::port_table [edited unknown_use lef_ports.md {"| vss | inout | ground |" "| vss | inout | substrate |"}]
    } -returnCodes error -match glob -result {*unknown_use.md: 'substrate' is not a LEF use}

    test table-empty {a section without a table fails} -body {
        set path [edited empty lef_ports.md {}]
        set text [puctra::read_text $path case]
        puctra::write_text $path [string range $text 0 [string first "| port" $text]-1]
        puctra::port_table $path
    } -returnCodes error -match glob -result {*empty.md has no port table under "## Ports"}

    test table-twice {a port named on two rows fails} -body {
        puctra::port_table [edited twice lef_ports.md {"| ibias |" "| inn |"}]
    } -returnCodes error -match glob -result {*twice.md names inn twice in the port table}

    # LEF READING
    test lef-read {each pin's direction and use, the other macro's pin left out} -body {
        dict get [puctra::lef_pins [case lef_typed.lef] puctra_resonator] vdd
    } -result {direction inout use power}

    test lef-pins {the pins in the LEF's order} -body {
        dict keys [puctra::lef_pins [case lef_typed.lef] puctra_resonator]
    } -result {vss vdd ibias inp inn outp outn}

    test lef-comment {a comment line is read past} -body {
        dict get [puctra::lef_pins [edited comment lef_typed.lef {"VERSION 5.7 ;" "# written by a generator\nVERSION 5.7 ;"}] puctra_resonator] vss
    } -result {direction inout use ground}

    test lef-missing {a missing LEF fails} -body {
        variable work
        puctra::lef_pins [file join $work absent.lef] puctra_resonator
    } -returnCodes error -match glob -result {cannot read LEF *absent.lef}

    test lef-no-macro {a LEF without the macro fails} -body {
        puctra::lef_pins [case lef_typed.lef] puctra_loads
    } -returnCodes error -match glob -result {*lef_typed.lef has no macro puctra_loads}

    test lef-garbled {a statement without its semicolon fails} -body {
        puctra::lef_pins [edited garbled lef_typed.lef {"USE POWER ;" "USE POWER"}] puctra_resonator
    } -returnCodes error -match glob -result {*garbled.lef line 34: 'USE POWER' does not parse}

    test lef-wrong-end {a pin closed under another name fails} -body {
        puctra::lef_pins [edited wrong_end lef_typed.lef {"END outp" "END outn"}] puctra_resonator
    } -returnCodes error -match glob -result {*wrong_end.lef line 77: 'END outn' does not parse}

    test lef-cut-short {a LEF that ends inside a pin fails} -body {
        set path [edited cut_short lef_typed.lef {}]
        set text [puctra::read_text $path case]
        puctra::write_text $path [string range $text 0 [string first "  END outn" $text]-1]
        puctra::lef_pins $path puctra_resonator
    } -returnCodes error -match glob -result {*cut_short.lef ends inside PIN outn}

    test lef-pin-outside {a pin outside any macro fails} -body {
        puctra::lef_pins [edited pin_outside lef_typed.lef {"END puctra_other\n" "END puctra_other\n  PIN stray\n  END stray\n"}] puctra_resonator
    } -returnCodes error -match glob -result {*pin_outside.lef line 19: 'PIN stray' does not parse}

    test lef-second-use {a pin with two USE statements fails} -body {
        puctra::lef_pins [edited second_use lef_typed.lef {"USE GROUND ;" "USE GROUND ;\n    USE POWER ;"}] puctra_resonator
    } -returnCodes error -match glob -result {*second_use.lef line 27: vss has a second USE}

    test lef-second-pin {a macro with a pin twice fails} -body {
        puctra::lef_pins [edited second_pin lef_typed.lef {"END inn" "END inn\n  PIN inn\n  END inn"}] puctra_resonator
    } -returnCodes error -match glob -result {*second_pin.lef line 68: puctra_resonator has a second pin inn}

    # VERDICT
    test verdict-typed {a LEF with every pin typed as the table meets it} -body {
        misses [case lef_typed.lef]
    } -result {}

    test verdict-vdd-signal {vdd typed as a signal pin misses} -body {
        misses [edited vdd_signal lef_typed.lef {"USE POWER ;" "USE SIGNAL ;"}]
    } -result {{vdd has USE SIGNAL where the port table has power}}

    test verdict-no-use {vdd and vss without USE read as signal pins and miss} -body {
        misses [edited no_use lef_typed.lef {"USE POWER ;\n" "" "USE GROUND ;\n" ""}]
    } -result {{vdd has no USE, which reads as SIGNAL, where the port table has power} {vss has no USE, which reads as SIGNAL, where the port table has ground}}

    test verdict-swapped-supplies {vdd and vss with their uses swapped both miss} -body {
        misses [edited swapped lef_typed.lef {"USE POWER ;" "USE GROUND ;" "USE GROUND ;\n    PORT\n      LAYER met2 ;\n        RECT -33.140" "USE POWER ;\n    PORT\n      LAYER met2 ;\n        RECT -33.140"}]
    } -result {{vdd has USE GROUND where the port table has power} {vss has USE POWER where the port table has ground}}

    test verdict-direction {an output typed as an input misses} -body {
        misses [edited outp_input lef_typed.lef {"DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 8.360000 ;\n    ANTENNADIFFAREA 2.093800 ;\n    PORT\n      LAYER met3 ;\n        RECT 40.000" "DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA 8.360000 ;\n    ANTENNADIFFAREA 2.093800 ;\n    PORT\n      LAYER met3 ;\n        RECT 40.000"}]
    } -result {{outp has DIRECTION INPUT where the port table has output}}

    test verdict-no-direction {a pin without DIRECTION misses} -body {
        misses [edited no_direction lef_typed.lef {"PIN ibias\n    DIRECTION INPUT ;\n" "PIN ibias\n"}]
    } -result {{ibias has no DIRECTION where the port table has input}}

    test verdict-missing-pin {a port without its pin misses} -body {
        set path [edited no_outn lef_typed.lef {}]
        set text [puctra::read_text $path case]
        regsub {  PIN outn\n.*?  END outn\n} $text {} text
        puctra::write_text $path $text
        misses $path
    } -result {{outn has no pin}}

    test verdict-extra-pin {a pin that the table does not name misses} -body {
        misses [edited extra_pin lef_typed.lef {"  OBS" "  PIN vcm\n    DIRECTION INPUT ;\n  END vcm\n  OBS"}]
    } -result {{vcm is a pin that the port table does not name}}

    # REPORT
    test report-typed {the report names every port with its direction and use} -body {
        lrange [puctra::lef_report [case lef_typed.lef] [case lef_ports.md] puctra_resonator] 0 1
    } -result {{puctra_resonator: every pin of */lef_typed.lef has the port table's direction and use} {vdd    DIRECTION INOUT  USE POWER}} -match glob

    test report-miss {a miss fails the report and names each pin} -body {
        puctra::lef_report [edited report_miss lef_typed.lef {"USE GROUND ;" "USE SIGNAL ;"}] [case lef_ports.md] puctra_resonator
    } -returnCodes error -match glob -result {*report_miss.lef misses the port table of *lef_ports.md:
vss has USE SIGNAL where the port table has ground}

    test command-usage {the command with one argument prints its usage} -body {
        variable root
        exec [file join $root tool puctra] lef a
    } -returnCodes error -match glob -result {*puctra lef LEF PORT_TABLE*}
}
