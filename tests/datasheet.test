namespace eval datasheet_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests datasheet]
    variable lock [file join $root signoff resonator.limits.toml]

    proc failure {script} {
        if {![catch {uplevel 1 $script} message]} { return "no error" }
        return $message
    }

    proc written {name text} {
        variable work
        file mkdir $work
        set path [file join $work $name]
        puctra::write_text $path $text
        return $path
    }

    # LOCKED LIMITS
    # A small lock of one corner and one row, where the row's fourth line is line 10.
    variable corner {{name = "tt"} {process = "tt"} {vdd = 1.8} {temp = 27}}
    variable spec {{name = "gain"} {figure = "ota.dc_gain_db"} {min = 50}}

    proc read_lock {name corner spec} {
        set lines [concat {{[[corner]]}} $corner {{[[spec]]}} $spec]
        return [puctra::read_limits [written $name.toml [join $lines \n]]]
    }

    proc with_line {name line} {
        variable corner
        variable spec
        return [read_lock $name $corner [concat $spec [list $line]]]
    }

    test limits-locked {the lock has four corners and ten rows, each with its corners filled in} -body {
        set limits [puctra::read_limits $lock]
        list [dict keys [dict get $limits corners]] [dict get $limits corners tt] \
            [dict map {name row} [dict get $limits rows] { dict get $row corners }]
    } -result {{tt slow_cold fast_hot slow_hot} {name tt process tt vdd 1.8 temp 27 res typical cap typical} {f0_at_100n tt f0_tuned {tt slow_cold fast_hot slow_hot} ibias_tuned {tt slow_cold fast_hot slow_hot} q_100k {tt slow_cold fast_hot slow_hot} q_ringdown {tt slow_cold fast_hot slow_hot} ota_gain {tt slow_cold fast_hot slow_hot} supply_current {tt slow_cold fast_hot slow_hot} q_yield tt area {tt slow_cold fast_hot slow_hot} dynamic_range {tt slow_cold fast_hot slow_hot}}}

    test limits-small {the small lock reads with its defaults} -body {
        read_lock small $corner $spec
    } -result {corners {tt {name tt process tt vdd 1.8 temp 27 res typical cap typical}} rows {gain {name gain figure ota.dc_gain_db min 50 corners tt stretch 0 samples 0 statistic {}}}}

    test limits-garbled {a line without an equals sign fails, naming its line} -body {
        with_line garbled {max 3}
    } -returnCodes error -match glob -result {*garbled.toml line 10: 'max 3' does not parse}

    test limits-inline-table {an inline table value fails} -body {
        with_line inline {at = {temp = [-40, 125]}}
    } -returnCodes error -match glob -result {*inline.toml line 10: value '{temp = \[-40, 125\]}' does not parse}

    test limits-unknown-key {a key that a row does not take fails} -body {
        with_line unknown_key {limit = 3}
    } -returnCodes error -match glob -result {*unknown_key.toml line 10: spec key limit is not read here}

    test limits-key-twice {a key given twice in one table fails} -body {
        with_line twice {min = 40}
    } -returnCodes error -match glob -result {*twice.toml line 10: min given twice}

    test limits-unknown-table {a table other than corner and spec fails} -body {
        list [failure { with_line unknown_table {[[pin]]} }] [failure { with_line plain_table {[tool]} }]
    } -match glob -result {{*unknown_table.toml line 10: a \[\[pin\]\] table is not read here} {*plain_table.toml line 10: '\[tool\]' does not parse}}

    test limits-no-limit {a row with neither min nor max fails} -body {
        read_lock no_limit $corner [lrange $spec 0 1]
    } -returnCodes error -match glob -result {*no_limit.toml: row gain has neither min nor max}

    test limits-samples {samples of 2.5 or 0 are not a count} -body {
        list [failure { with_line fraction {samples = 2.5} }] [failure { with_line zero {samples = 0} }]
    } -match glob -result {{*fraction.toml: row gain has samples '2.5', which is not a count} {*zero.toml: row gain has samples '0', which is not a count}}

    test limits-process {a corner with an unknown process fails} -body {
        read_lock process [lreplace $corner 1 1 {process = "mm"}] $spec
    } -returnCodes error -match glob -result {*process.toml: corner tt has process mm}

    test limits-undefined-corner {a row naming a corner that the file does not define fails} -body {
        with_line undefined {corners = ["tt", "hot"]}
    } -returnCodes error -match glob -result {*undefined.toml: row gain names corner hot, which the file does not define}

    test limits-min-above-max {a row whose min lies above its max fails} -body {
        with_line crossed {max = 40}
    } -returnCodes error -match glob -result {*crossed.toml: row gain*}

    test limits-boolean-number {a limit given as true fails} -body {
        read_lock boolean_number $corner {{name = "gain"} {figure = "ota.dc_gain_db"} {min = true}}
    } -returnCodes error -match glob -result {*boolean_number.toml: row gain has min 'true'}

    test limits-stretch-garbled {a stretch that is not true or false fails} -body {
        with_line stretch_garbled {stretch = 1}
    } -returnCodes error -match glob -result {*stretch_garbled.toml: row gain has stretch '1'}

    test limits-empty {an empty file fails} -body {
        puctra::read_limits [written empty.toml ""]
    } -returnCodes error -match glob -result {*empty.toml names no corner}

    test limits-missing {a missing file fails} -body {
        puctra::read_limits [file join $work absent.toml]
    } -returnCodes error -match glob -result {cannot read limits file *absent.toml}

    # PARAMETERS
    proc locked_parameters {} {
        variable lock
        return [puctra::datasheet_parameters [puctra::read_limits $lock] 1.23456]
    }

    test parameters-binding {one parameter for each binding row at each of its corners, stretch rows left out} -body {
        set parameters [locked_parameters]
        set counts {}
        dict for {name parameter} $parameters { dict incr counts [dict get $parameter row] }
        list [dict size $parameters] $counts
    } -result {30 {f0_at_100n 1 f0_tuned 4 ibias_tuned 4 q_100k 4 q_ringdown 4 ota_gain 4 supply_current 4 q_yield 1 second_pole 4}}

    test parameters-second-pole {the second pole at every corner holds the pole target, rounded up at four decimals, as its minimum} -body {
        set parameters [locked_parameters]
        lmap corner {tt slow_cold fast_hot slow_hot} {
            dict filter [dict get $parameters second_pole_$corner] key bench figure limits corner temperature vdd
        }
    } -result {{corner tt bench ota figure p2_mhz limits {min 1.2346} temperature 27 vdd 1.8} {corner slow_cold bench ota figure p2_mhz limits {min 1.2346} temperature -40 vdd 1.62} {corner fast_hot bench ota figure p2_mhz limits {min 1.2346} temperature 85 vdd 1.62} {corner slow_hot bench ota figure p2_mhz limits {min 1.2346} temperature 85 vdd 1.98}}

    test parameters-mean {the mean of the samples is CACE's average, and other rows take none} -body {
        set parameters [locked_parameters]
        list [dict filter [dict get $parameters q_yield_tt] key limits calculation samples] \
            [lsort -unique [lmap {name parameter} [dict remove $parameters q_yield_tt] { dict get $parameter calculation }]]
    } -result {{limits {min 0.95} calculation average samples 40} {{}}}

    test parameters-sigma {a statistic that CACE cannot state fails} -body {
        set limits [puctra::read_limits $lock]
        dict set limits rows q_yield statistic sigma
        puctra::datasheet_parameters $limits 1.2
    } -returnCodes error -result {row q_yield takes the sigma of its samples, which a CACE spec cannot state}

    test parameters-no-bench {a figure that names no bench fails} -body {
        set limits [puctra::read_limits $lock]
        dict set limits rows ota_gain figure dc_gain_db
        puctra::datasheet_parameters $limits 1.2
    } -returnCodes error -result {row ota_gain has figure dc_gain_db, which names no bench}

    test parameters-pole-target {a pole target of 0, -1 or text fails} -body {
        set limits [puctra::read_limits $lock]
        lmap target {0 -1 fast} { failure { puctra::datasheet_parameters $limits $target } }
    } -result {{the pole target '0' MHz is not a positive number} {the pole target '-1' MHz is not a positive number} {the pole target 'fast' MHz is not a positive number}}

    # WRITING AND READING
    variable sheet ""

    proc locked_sheet {} {
        variable work
        variable sheet
        if {$sheet eq ""} {
            set path [file join $work sheet puctra_resonator.yaml]
            file mkdir [file dirname $path]
            puctra::write_text $path [puctra::datasheet_text tests/datasheet.test [locked_parameters] sky130A]
            set sheet [puctra::read_datasheet $path]
        }
        return $sheet
    }

    test sheet-round-trip {the reader reads back the figure, limits and template of every parameter written} -body {
        set sheet [locked_sheet]
        set differ {}
        dict for {name parameter} [locked_parameters] {
            set limits {}
            foreach {key side} {min minimum max maximum} {
                if {![dict exists $parameter limits $key]} { continue }
                set calculation [dict get $parameter calculation]
                if {$calculation eq ""} { set calculation $side }
                dict set limits $side [dict create value [dict get $parameter limits $key] calculation $calculation]
            }
            set expected [dict create template [dict get $parameter bench]_tb.sch figure [dict get $parameter figure] limits $limits]
            if {[dict filter [dict get $sheet parameters $name] key template figure limits] ne $expected} { lappend differ $name }
        }
        list [dict get $sheet name] [dict size [dict get $sheet parameters]] $differ
    } -result {puctra_resonator 30 {}}

    test sheet-conditions {a corner's parameter runs once at its corner, with the defaults for the rest} -body {
        dict get [locked_sheet] parameters f0_tuned_slow_cold condition_sets
    } -result {{corner slow_cold temperature -40 vdd 1.62 ibias 100 seed 1 mismatch 0}}

    test sheet-seeds {q_yield runs 40 seeds in order, each with mismatch} -body {
        set sets [dict get [locked_sheet] parameters q_yield_tt condition_sets]
        set seeds {}
        for {set seed 1} {$seed <= 40} {incr seed} { lappend seeds $seed }
        list [llength $sets] [expr {[lmap set $sets { dict get $set seed }] eq $seeds}] \
            [lsort -unique [lmap set $sets { dict remove $set seed }]]
    } -result {40 1 {{corner tt temperature 27 vdd 1.8 ibias 100 mismatch 1}}}

    # A small datasheet of one parameter, changed by a map of its text.
    variable small_sheet {name: puctra_small
paths:
  root: ..
default_conditions:
  corner:
    typical: tt
parameters:
  gain:
    spec:
      dc_gain_db:
        minimum:
          value: 50
    tool:
      ngspice:
        template: ota_tb.sch}

    proc read_sheet {name changes} {
        variable small_sheet
        return [puctra::read_datasheet [written $name.yaml [string map $changes $small_sheet]]]
    }

    test sheet-small {the small datasheet reads} -body {
        dict get [read_sheet small {}] parameters
    } -result {gain {template ota_tb.sch figure dc_gain_db limits {minimum {value 50 calculation minimum}} display gain condition_sets {{corner tt}}}}

    test sheet-missing {a missing datasheet fails} -body {
        puctra::read_datasheet [file join $work absent.yaml]
    } -returnCodes error -match glob -result {cannot read datasheet *absent.yaml}

    test sheet-not-yaml {text that is not YAML fails} -body {
        read_sheet not_yaml {"name: puctra_small" "name: \"puctra_small"}
    } -returnCodes error -match glob -result {*not_yaml.yaml line 1: 'name: "puctra_small' is not a form that the datasheet uses}

    # tcllib's reader never returns on these two.
    test sheet-colons {a line of colons fails before the YAML reader sees it} -body {
        puctra::read_datasheet [written colons.yaml ": :"]
    } -returnCodes error -match glob -result {*colons.yaml line 1: ': :' is not a form that the datasheet uses}

    test sheet-odd-indent {a list item under a key, then an odd indent, fails} -body {
        puctra::read_datasheet [written odd_indent.yaml "a: b\n  - c\n d:"]
    } -returnCodes error -match glob -result {*odd_indent.yaml line 2: '  - c' is not a form that the datasheet uses}

    test sheet-two-figures {a parameter with two figures fails} -body {
        read_sheet two_figures {"    tool:" "      gain_db:\n        minimum:\n          value: 1\n    tool:"}
    } -returnCodes error -match glob -result {*two_figures.yaml: parameter gain does not hold exactly one figure}

    test sheet-no-number {a limit without a number fails} -body {
        read_sheet no_number {"value: 50" "value: any"}
    } -returnCodes error -match glob -result {*no_number.yaml: parameter gain has no number for its minimum}

    test sheet-typical {a typical limit fails} -body {
        read_sheet typical {minimum: typical:}
    } -returnCodes error -match glob -result {*typical.yaml: parameter gain has a typical limit, which is not read here}

    test sheet-calculation {an unknown calculation fails} -body {
        read_sheet median {"value: 50" "value: 50\n          calculation: median"}
    } -returnCodes error -match glob -result {*median.yaml: parameter gain takes the median, which is not read here}

    # CONDITION SETS
    # CACE's generate_condition_sets steps the first condition on every set.
    test conditions-order {the first condition varies fastest} -body {
        puctra::condition_sets {a {1 2} b {x y z}}
    } -result {{a 1 b x} {a 2 b x} {a 1 b y} {a 2 b y} {a 1 b z} {a 2 b z}}

    test conditions-single {single values make one set} -body {
        puctra::condition_sets {a 1 b 2}
    } -result {{a 1 b 2}}

    # VALUES AND VERDICTS
    test value-worst {minimum and maximum pick from unequal values in both orders} -body {
        lmap calculation {minimum minimum maximum maximum} values {{1 2} {2 1} {1 2} {2 1}} {
            puctra::datasheet_value $values $calculation
        }
    } -result {1 1 2 2}

    test value-average {the average of the values} -body {
        puctra::datasheet_value {1 2 4 5} average
    } -result 3.0

    test value-garbled {no values, or an unknown calculation, fail} -body {
        list [failure { puctra::datasheet_value {} minimum }] [failure { puctra::datasheet_value {1 2} median }]
    } -result {{no values} {calculation median is not read here}}

    variable window {figure q limits {minimum {value 8 calculation minimum} maximum {value 12.5 calculation maximum}}}

    proc verdict {result values} {
        variable window
        return [puctra::judged $window [dict create result $result figures [dict create q $values]]]
    }

    test judged-inside {values just inside both limits, and on them, pass} -body {
        list [verdict SUCCESS {8.001 12.499}] [verdict SUCCESS {12.5 8}]
    } -result {{SUCCESS {12.499 / 8.001}} {SUCCESS {12.5 / 8}}}

    test judged-past-minimum {a value just under the minimum fails in either order} -body {
        list [verdict FAILURE {7.999 10}] [verdict FAILURE {10 7.999}]
    } -result {{FAILURE {10 / 7.999}} {FAILURE {10 / 7.999}}}

    test judged-past-maximum {a value just over the maximum fails in either order} -body {
        list [verdict FAILURE {12.501 10}] [verdict FAILURE {10 12.501}]
    } -result {{FAILURE {10 / 12.501}} {FAILURE {10 / 12.501}}}

    test judged-average {38 of 40 samples in the window pass an average of 0.95, 37 do not} -body {
        set parameter {figure q_in_window limits {minimum {value 0.95 calculation average}}}
        lmap {result inside} {SUCCESS 38 FAILURE 37} {
            set values [concat [lrepeat $inside 1] [lrepeat [expr {40 - $inside}] 0]]
            puctra::judged $parameter [dict create result $result figures [dict create q_in_window $values]]
        }
    } -result {{SUCCESS 0.95} {FAILURE 0.925}}

    test judged-disagrees {a verdict of CACE's that the values contradict is an error} -body {
        list [verdict SUCCESS {7.999 10}] [verdict FAILURE {9 10}]
    } -result {{ERROR {10 / 7.999}} {ERROR {10 / 9}}}

    test judged-no-figure {a missing or empty figure is an error} -body {
        list [puctra::judged $window {result SUCCESS figures {}}] [verdict SUCCESS {}]
    } -result {{ERROR {}} {ERROR {}}}

    test judged-passed-through {results ERROR and MISSING pass through} -body {
        list [verdict ERROR {9 10}] [puctra::judged $window {result MISSING figures {}}]
    } -result {{ERROR {}} {MISSING {}}}

    # CORNERS LIBRARY
    proc sections {} {
        variable lock
        set text [puctra::corners_library [puctra::read_limits $lock] [file join $::env(PDK_ROOT) $::env(PDK)]]
        set sections {}
        foreach line [split $text \n] {
            switch -- [lindex $line 0] {
                .lib { set name [lindex $line 1] }
                .include { dict lappend sections $name [lindex $line 1] }
            }
        }
        return $sections
    }

    test corners-files {tt and slow_cold include the files of their process, resistors and capacitors} -body {
        set sections [sections]
        lmap name {tt slow_cold} { lmap path [dict get $sections $name] { file rootname [file tail $path] } }
    } -result {{parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet models_bjt models_diodes models_resistors models_capacitors tt specialized_cells res_typical__cap_typical res_typical__cap_typical__lin} {parameters_fet_ss parameters_res_high parameters_cap_high models_global models_fet models_bjt models_diodes models_resistors models_capacitors ss specialized_cells res_high__cap_high res_high__cap_high__lin}}

    test corners-kit {a section a locked corner, and every included file is in the kit} -body {
        set sections [sections]
        set absent {}
        dict for {name paths} $sections {
            foreach path $paths {
                if {![file isfile $path]} { lappend absent $path }
            }
        }
        list [dict keys $sections] $absent
    } -result {{tt slow_cold fast_hot slow_hot} {}}

    # TEMPLATES
    test template-escaped {the template keeps the testbench and holds every placeholder escaped} -body {
        set text [puctra::cace_template "v {xschem version=3.4.5 file_version=1.2}\n\n"]
        set names [lmap name [regexp -all -inline {CACE\\\{[A-Za-z_]+\\\}} $text] { string range $name 6 end-2 }]
        list [lindex [split $text \n] 0] [lsort -unique $names] [regexp {CACE\{} $text]
    } -result {{v {xschem version=3.4.5 file_version=1.2}} {DUT_path N corner filename ibias mismatch seed simpath temperature templates vdd} 0}

    variable conditions {templates /kit/templates corner slow_cold DUT_path /design/puctra_resonator.spice temperature -40 vdd 1.62 ibias 100 seed 7 mismatch 1}

    test filled-block {the filled block holds the values and no placeholder} -body {
        puctra::filled_block $conditions
    } -result {{.lib /kit/templates/corners.lib slow_cold} {.include /design/puctra_resonator.spice} {.temp -40} {.param vdd=1.62} {.param ibias_na=100} {.option seed=7} {.param MC_MM_SWITCH=1}}

    test filled-block-missing {a missing condition fails} -body {
        puctra::filled_block [dict remove $conditions seed]
    } -returnCodes error -result {no value for seed in '.option seed=CACE{seed}'}

    # REPORT
    variable report_sheet {name puctra_small parameters {
        gain_tt {figure dc_gain_db limits {minimum {value 50 calculation minimum}} condition_sets {{corner tt}}}
        current_tt {figure idd_ua limits {maximum {value 3 calculation maximum}} condition_sets {{corner tt seed 1} {corner tt seed 2}}}
    }}
    variable chosen {path ngspice python /usr/bin/python3 message {CACE does not import}}

    test markdown-rows {a passing and a failing parameter, and the failing one missed} -body {
        lassign [puctra::datasheet_markdown $report_sheet \
            {gain_tt {result SUCCESS figures {dc_gain_db {55 52}}} current_tt {result FAILURE figures {idd_ua {2.5 3.2}}}} \
            $chosen] text missed
        list [lrange [split $text \n] end-1 end] $missed
    } -result {{{| gain_tt | dc_gain_db | at least 50 | 1 | 52 | pass |} {| current_tt | idd_ua | at most 3 | 2 | 3.2 | fail |}} {{current_tt (fail)}}}

    test markdown-canceled {a parameter that CACE canceled is missed} -body {
        lassign [puctra::datasheet_markdown $report_sheet \
            {gain_tt {result CANCELED figures {}} current_tt {result SUCCESS figures {idd_ua {2.5 2.9}}}} \
            $chosen] text missed
        lmap entry $missed { lindex $entry 0 }
    } -result {gain_tt}
}

namespace eval datasheet_config_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable work [file join $root build tests datasheet config]

    proc written {name text} {
        variable work
        file mkdir $work
        set path [file join $work $name]
        puctra::write_text $path $text
        return $path
    }

    # SIGNOFF CONFIGURATION
    test config-project {the project's configuration names its limits and the measures its benches may fail} -body {
        variable root
        set config [puctra::read_signoff_config [file join $root signoff resonator.toml]]
        list [dict get $config limits] [dict get $config may_fail]
    } -result {signoff/resonator.limits.toml {ota {} ac {f_low f_high} ringdown {} startup startup}}

    test config-no-include {a configuration without an included limits file fails} -body {
        puctra::read_signoff_config [written no_include.toml "\[\[bench\]\]\nname = \"ac\""]
    } -returnCodes error -match glob -result {*no_include.toml includes no limits file}

    test config-garbled {a garbled line fails with its number} -body {
        puctra::read_signoff_config [written garbled.toml "include = \"a.toml\"\n\[\[bench\]\]\nname \"ac\""]
    } -returnCodes error -match glob -result {*garbled.toml line 3: 'name "ac"' does not parse}

    test config-bench-unnamed {a bench without a name fails} -body {
        puctra::read_signoff_config [written unnamed.toml "include = \"a.toml\"\n\[\[bench\]\]\nmay_fail = \[\"f_low\"\]"]
    } -returnCodes error -match glob -result {*unnamed.toml: a ??bench?? table has no name}

    # MEASURES THAT MAY FAIL
    test may-fail-written {each template's line lists its bench's measures, and a bench signoff does not run lists none} -body {
        set sheet [dict create parameters {a {template ac_tb.sch} b {template crash_tb.sch} c {template ac_tb.sch}}]
        set text [puctra::may_fail_text $sheet {ac {f_low f_high} ota {}}]
        set folder [file join $datasheet_config_tests::work may_fail]
        file mkdir $folder
        puctra::write_text [file join $folder may_fail.txt] $text
        puctra::read_may_fail $folder
    } -result {ac_tb {f_low f_high} crash_tb {}}

    test may-fail-garbled {a line that does not parse fails} -body {
        set folder [file join $datasheet_config_tests::work may_fail_garbled]
        file mkdir $folder
        puctra::write_text [file join $folder may_fail.txt] "ac_tb f_low, f_high"
        puctra::read_may_fail $folder
    } -returnCodes error -match glob -result {*may_fail.txt holds 'ac_tb f_low, f_high', which does not parse}

    test may-fail-missing {a folder without the list fails} -body {
        puctra::read_may_fail [file join $datasheet_config_tests::work absent]
    } -returnCodes error -match glob -result {cannot read measures that may fail *may_fail.txt}

    # VOID RUNS
    variable failed "Error: measure  f_low  when(WHEN) : out of interval\n meas ac f_low when r=0.5 rise=last failed!\nq = 1"

    test void-listed {a failed measure on the list leaves the run whole} -body {
        variable failed
        puctra::void_line $failed {f_low f_high}
    } -result {}

    test void-unlisted {a failed measure off the list voids the run} -body {
        variable failed
        puctra::void_line $failed {f_high}
    } -result {Error: measure  f_low  when(WHEN) : out of interval}

    test void-aborted {an analysis that stopped part way voids the run} -body {
        puctra::void_line "doAnalyses: TRAN:  Timestep too small; time = 2e-08\ntran simulation(s) aborted\nq = 1" {}
    } -result {doAnalyses: TRAN:  Timestep too small; time = 2e-08}

    test void-error {any other error voids the run} -body {
        puctra::void_line "q = 1\nerror: singular matrix" {f_low}
    } -result {error: singular matrix}

    test void-clean {a clean run is whole} -body {
        puctra::void_line "Note: Starting dynamic gmin stepping\nq = 1" {}
    } -result {}
}
