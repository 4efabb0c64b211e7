# LOCKED LIMITS
namespace eval puctra {
    variable limit_keys {
        corner {name process vdd temp res cap}
        spec   {name figure cell min max unit about corners reason samples statistic stretch}
    }
}

# TOML as signoff's files use it: [[table]] lines and KEY = VALUE lines. Returns the line number,
# then "table" and its name or "key", the key and the value's text, for each line that holds one.
proc puctra::toml_statements {path what} {
    set statements {}
    set number 0
    foreach raw [split [read_text $path $what] \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> table]} {
            lappend statements [list $number table $table]
        } elseif {[regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key text]} {
            lappend statements [list $number key $key $text]
        } else {
            error "$path line $number: '$line' does not parse"
        }
    }
    return $statements
}

# The lock is read only as far as it goes: [[corner]] and [[spec]] tables whose keys hold a
# number, a string without quotes inside, true or false, or a list of such strings.
proc puctra::read_limits {path} {
    variable limit_keys
    set tables {}
    set kind ""
    foreach statement [toml_statements $path "limits file"] {
        lassign $statement number type key text
        if {$type eq "table"} {
            set kind $key
            if {![dict exists $limit_keys $kind]} { error "$path line $number: a \[\[$kind\]\] table is not read here" }
            lappend tables [list $kind {}]
            continue
        }
        if {[catch {limit_value $text} value]} { error "$path line $number: $value" }
        if {$kind eq ""} { continue }
        if {$key ni [dict get $limit_keys $kind]} { error "$path line $number: $kind key $key is not read here" }
        lassign [lindex $tables end] kind entry
        if {[dict exists $entry $key]} { error "$path line $number: $key given twice" }
        dict set entry $key $value
        lset tables end [list $kind $entry]
    }

    set corners {}
    set rows {}
    foreach table $tables {
        lassign $table kind entry
        if {![dict exists $entry name]} { error "$path: a \[\[$kind\]\] table has no name" }
        set name [dict get $entry name]
        if {$kind eq "corner"} {
            if {[dict exists $corners $name]} { error "$path: corner $name is given twice" }
            dict set corners $name [checked_corner $path $entry]
        } else {
            if {[dict exists $rows $name]} { error "$path: row $name is given twice" }
            dict set rows $name [checked_row $path $entry]
        }
    }
    if {![dict size $corners]} { error "$path names no corner" }
    if {![dict size $rows]} { error "$path names no row" }
    dict for {name row} $rows {
        foreach corner [dict get $row corners] {
            if {![dict exists $corners $corner]} { error "$path: row $name names corner $corner, which the file does not define" }
        }
        if {![llength [dict get $row corners]]} { dict set rows $name corners [dict keys $corners] }
    }
    return [dict create corners $corners rows $rows]
}

# From signoff's configuration, the limits file that it includes and the measures that each bench
# may fail. Every other table is passed over.
proc puctra::read_signoff_config {path} {
    set limits ""
    set benches {}
    set table ""
    foreach statement [toml_statements $path "signoff configuration"] {
        lassign $statement number type key text
        if {$type eq "table"} {
            set table $key
            if {$table eq "bench"} { lappend benches {} }
            continue
        }
        if {$table eq "" && $key eq "include"} {
            if {[catch {limit_value $text} limits]} { error "$path line $number: $limits" }
        }
        if {$table eq "bench" && $key in {name may_fail}} {
            if {[catch {limit_value $text} value]} { error "$path line $number: $value" }
            lset benches end [dict merge [lindex $benches end] [dict create $key $value]]
        }
    }
    if {$limits eq ""} { error "$path includes no limits file" }
    set may_fail {}
    foreach bench $benches {
        if {![dict exists $bench name]} { error "$path: a \[\[bench\]\] table has no name" }
        dict set may_fail [dict get $bench name] [dict_value $bench may_fail {}]
    }
    return [dict create limits $limits may_fail $may_fail]
}

proc puctra::limit_value {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> value]} { return $value }
    if {$text in {true false}} { return $text }
    if {[decimal $text]} { return $text }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            if {![regexp {^\s*"([^"\\]*)"\s*$} $item -> value]} { error "list '$text' does not parse" }
            lappend items $value
        }
        return $items
    }
    error "value '$text' does not parse"
}

proc puctra::checked_corner {path entry} {
    set name [dict get $entry name]
    foreach key {process vdd temp} {
        if {![dict exists $entry $key]} { error "$path: corner $name has no $key" }
    }
    if {[dict get $entry process] ni {tt ss ff sf fs}} { error "$path: corner $name has process [dict get $entry process]" }
    foreach key {vdd temp} {
        if {![decimal [dict get $entry $key]]} { error "$path: corner $name has $key '[dict get $entry $key]'" }
    }
    foreach key {res cap} {
        if {![dict exists $entry $key]} { dict set entry $key typical }
        if {[dict get $entry $key] ni {typical high low}} { error "$path: corner $name has $key [dict get $entry $key]" }
    }
    return $entry
}

proc puctra::checked_row {path entry} {
    set name [dict get $entry name]
    if {![dict exists $entry figure]} { error "$path: row $name has no figure" }
    if {![dict exists $entry min] && ![dict exists $entry max]} { error "$path: row $name has neither min nor max" }
    foreach key {min max samples} {
        if {[dict exists $entry $key] && ![decimal [dict get $entry $key]]} {
            error "$path: row $name has $key '[dict get $entry $key]'"
        }
    }
    if {[dict exists $entry samples] && (![string is integer -strict [dict get $entry samples]] || [dict get $entry samples] < 1)} {
        error "$path: row $name has samples '[dict get $entry samples]', which is not a count"
    }
    if {[dict exists $entry min] && [dict exists $entry max] && [dict get $entry min] > [dict get $entry max]} {
        error "$path: row $name has min [dict get $entry min] above max [dict get $entry max]"
    }
    foreach {key value} {corners {} stretch false samples 0 statistic ""} {
        if {![dict exists $entry $key]} { dict set entry $key $value }
    }
    if {[dict get $entry stretch] ni {true false}} { error "$path: row $name has stretch '[dict get $entry stretch]'" }
    dict set entry stretch [expr {[dict get $entry stretch] eq "true"}]
    return $entry
}

# DATASHEET
namespace eval puctra {
    variable datasheet_cell puctra_resonator

    variable datasheet_pins {
        vdd    power   inout   "supply, 1.62 V to 1.98 V"
        vss    ground  inout   "ground, the only net that taps the substrate"
        ibias  signal  input   "bias current from vdd, which tunes f0"
        vcm    signal  input   "common-mode reference, vdd/2"
        inp    signal  input   "positive input"
        inn    signal  input   "negative input"
        outp   signal  output  "positive output of node pair A"
        outn   signal  output  "negative output of node pair A"
    }

    # The conditions that every template takes, with their values at the typical corner.
    # name         typical  description
    variable datasheet_conditions {
        corner       tt       "locked corner of the specification, which sets the models"
        temperature  27       "temperature in C"
        vdd          1.8      "supply in V"
        ibias        100      "ibias in nA, the starting point of the ac and ringdown benches"
        seed         1        "seed of the mismatch draw"
        mismatch     0        "1 to draw device mismatch"
    }

    # The block that each CACE template adds to its testbench. The same lines, filled in, close
    # every deck of the ngspice path, without the data file that only CACE reads.
    variable datasheet_block {
        {.lib CACE{templates}/corners.lib CACE{corner}}
        {.include CACE{DUT_path}}
        {.temp CACE{temperature}}
        {.param vdd=CACE{vdd}}
        {.param ibias_na=CACE{ibias}}
        {.option seed=CACE{seed}}
        {.param MC_MM_SWITCH=CACE{mismatch}}
    }
    variable datasheet_data_file {
        {.control}
        {echo CACE{N} > CACE{simpath}/CACE{filename}_CACE{N}.data}
        {.endc}
    }
}

# One parameter for each binding row at each of its corners, and the OTA's second pole against
# the pole target of the sizing at every corner, rounded up so that the stated limit is never
# looser than the target.
proc puctra::datasheet_parameters {limits pole_target_mhz} {
    set corners [dict get $limits corners]
    set rows [dict get $limits rows]
    if {![positive $pole_target_mhz]} { error "the pole target '$pole_target_mhz' MHz is not a positive number" }
    dict set rows second_pole [dict create name second_pole figure ota.p2_mhz cell puctra_ota \
        min [expr {ceil($pole_target_mhz * 1e4) / 1e4}] unit MHz corners [dict keys $corners] samples 0 statistic "" stretch 0 \
        about "second pole of the OTA, held at the pole target f1 = x Qi f0 of the sizing"]

    set parameters {}
    dict for {name row} $rows {
        if {[dict get $row stretch]} { continue }
        if {![regexp {^([a-z_]+)\.([a-z0-9_]+)$} [dict get $row figure] -> bench figure]} {
            error "row $name has figure [dict get $row figure], which names no bench"
        }
        set calculation ""
        if {[dict get $row samples]} {
            switch -- [dict get $row statistic] {
                mean { set calculation average }
                "" {}
                default { error "row $name takes the [dict get $row statistic] of its samples, which a CACE spec cannot state" }
            }
        }
        foreach corner [dict get $row corners] {
            dict set parameters ${name}_$corner [dict create row $name corner $corner bench $bench figure $figure \
                limits [dict filter $row key min max] calculation $calculation samples [dict get $row samples] \
                about [dict_value $row about $name] unit [dict_value $row unit ""] \
                temperature [dict get $corners $corner temp] vdd [dict get $corners $corner vdd]]
        }
    }
    return $parameters
}

proc puctra::dict_value {entry key fallback} {
    if {[dict exists $entry $key]} { return [dict get $entry $key] }
    return $fallback
}

proc puctra::yaml_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc puctra::datasheet_text {writer parameters kit} {
    variable datasheet_cell
    variable datasheet_pins
    variable datasheet_conditions
    set lines [list "# written by $writer" \
        "name: $datasheet_cell" \
        "description: [yaml_string {gyrator resonator of two folded-cascode OTAs with 2 pF MiM on each node, tuned by ibias}]" \
        "PDK: $kit" \
        "cace_format: 5.2" \
        "" \
        "paths:" \
        "  root: .." \
        "  schematic: build/views" \
        "  netlist: build/datasheet/netlist" \
        "  templates: build/datasheet/templates" \
        "  scripts: cace/scripts" \
        "  runs: build/datasheet/runs" \
        "" \
        "pins:"]
    foreach {pin type direction description} $datasheet_pins {
        lappend lines "  $pin:" "    description: [yaml_string $description]" "    type: $type" "    direction: $direction"
    }

    lappend lines "" "default_conditions:"
    foreach {name typical description} $datasheet_conditions {
        lappend lines "  $name:" "    description: [yaml_string $description]" "    typical: $typical"
    }

    lappend lines "" "parameters:"
    dict for {name parameter} $parameters {
        dict with parameter {}
        set display $about
        if {$unit ne ""} { append display " ($unit)" }
        lappend lines "  $name:" \
            "    display: [yaml_string "$row at $corner"]" \
            "    description: [yaml_string $display]" \
            "    spec:" \
            "      $figure:"
        foreach {key entry} {min minimum max maximum} {
            if {![dict exists $limits $key]} { continue }
            lappend lines "        $entry:" "          value: [dict get $limits $key]"
            if {$calculation ne ""} { lappend lines "          calculation: $calculation" }
        }
        lappend lines "    tool:" \
            "      ngspice:" \
            "        template: ${bench}_tb.sch" \
            "        format: ascii" \
            "        suffix: .data" \
            "        variables: \[null\]" \
            "        script: figures.py" \
            "        script_variables: \[$figure\]" \
            "    conditions:" \
            "      corner:" "        typical: $corner" \
            "      temperature:" "        typical: $temperature" \
            "      vdd:" "        typical: $vdd"
        if {$samples} {
            set seeds {}
            for {set seed 1} {$seed <= $samples} {incr seed} { lappend seeds $seed }
            lappend lines "      seed:" "        enumerate: \[[join $seeds {, }]\]" \
                "      mismatch:" "        typical: 1"
        }
    }
    return [join $lines \n]
}

# The block's prediction of the pole target lies beside the sizes, where puctra size writes both.
proc puctra::datasheet_report {sizes_path limits_path folder} {
    set predictions_path [file join [file dirname $sizes_path] predictions.tcl]
    set predictions [read_setting $predictions_path predictions predictions]
    if {![dict exists $predictions pole_target_mhz]} { error "$predictions_path has no pole_target_mhz" }
    if {![info exists ::env(PDK)] || $::env(PDK) eq ""} { error "PDK is not set, and the datasheet names its kit" }
    set parameters [datasheet_parameters [read_limits $limits_path] [dict get $predictions pole_target_mhz]]
    set path [file join $folder puctra_resonator.yaml]
    write_text $path [datasheet_text "puctra views from $sizes_path and $limits_path" $parameters $::env(PDK)]
    return "$path: [dict size $parameters] parameters"
}

# READING A DATASHEET
# The datasheet read back as the ngspice path and the report need it: each parameter's template,
# its one figure with limits, and the condition sets that it runs, the first condition varying
# fastest as in CACE.
proc puctra::read_datasheet {path} {
    package require yaml
    set text [read_text $path datasheet]
    yaml_subset $path $text
    if {[catch {yaml::yaml2dict $text} sheet] || [catch {dict size $sheet}]} { error "$path does not parse as YAML" }
    foreach key {name paths default_conditions parameters} {
        if {![dict exists $sheet $key]} { error "$path has no $key" }
    }

    set defaults {}
    dict for {condition entry} [dict get $sheet default_conditions] {
        if {![dict exists $entry typical]} { error "$path: default condition $condition has no typical value" }
        dict set defaults $condition [list [dict get $entry typical]]
    }

    set parameters {}
    dict for {name entry} [dict get $sheet parameters] {
        set where "$path: parameter $name"
        if {![dict exists $entry tool ngspice template]} { error "$where has no ngspice template" }
        if {![dict exists $entry spec] || [dict size [dict get $entry spec]] != 1} { error "$where does not hold exactly one figure" }
        set figure [lindex [dict keys [dict get $entry spec]] 0]
        set limits {}
        dict for {side limit} [dict get $entry spec $figure] {
            if {$side ni {minimum maximum}} { error "$where has a $side limit, which is not read here" }
            if {![dict exists $limit value] || ![decimal [dict get $limit value]]} { error "$where has no number for its $side" }
            set calculation [expr {$side eq "minimum" ? "minimum" : "maximum"}]
            if {[dict exists $limit calculation]} { set calculation [dict get $limit calculation] }
            if {$calculation ni {minimum maximum average}} { error "$where takes the $calculation, which is not read here" }
            dict set limits $side [dict create value [dict get $limit value] calculation $calculation]
        }
        if {![dict size $limits]} { error "$where has no limit" }

        set values $defaults
        if {[dict exists $entry conditions]} {
            dict for {condition spec} [dict get $entry conditions] {
                if {[dict exists $spec enumerate]} {
                    dict set values $condition [dict get $spec enumerate]
                } elseif {[dict exists $spec typical]} {
                    dict set values $condition [list [dict get $spec typical]]
                } else {
                    error "$where: condition $condition has neither typical nor enumerate"
                }
            }
        }
        dict set parameters $name [dict create template [dict get $entry tool ngspice template] figure $figure \
            limits $limits display [dict_value $entry display $name] condition_sets [condition_sets $values]]
    }
    return [dict create name [dict get $sheet name] paths [dict get $sheet paths] parameters $parameters]
}

# tcllib's YAML reader never returns on some garbled text, so a datasheet must first keep to the
# forms that the writer uses: keys indented by two spaces a level, each with a plain, quoted or
# bracketed value or none.
proc puctra::yaml_subset {path text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {![regexp {^((  )*)[A-Za-z_][A-Za-z0-9_]*:( ("[^"\\]*"|\[[^\]\[]*\]|-?[0-9][^"\[\]{}:#]*|[^\s"\[\]{}:#-][^"\[\]{}:#]*))?$} $line]} {
            error "$path line $number: '$line' is not a form that the datasheet uses"
        }
    }
}

# A path of the datasheet, which CACE takes from the datasheet's folder and its root.
proc puctra::sheet_path {sheet datasheet key} {
    if {![dict exists $sheet paths $key]} { error "$datasheet has no $key path" }
    set root [dict_value [dict get $sheet paths] root .]
    return [file normalize [file join [file dirname $datasheet] $root [dict get $sheet paths $key]]]
}

proc puctra::condition_sets {values} {
    set sets [list {}]
    dict for {condition choices} $values {
        set grown {}
        foreach choice $choices {
            foreach set $sets { lappend grown [dict merge $set [dict create $condition $choice]] }
        }
        set sets $grown
    }
    return $sets
}

# The one number that a limit holds its figure's values to.
proc puctra::datasheet_value {values calculation} {
    if {![llength $values]} { error "no values" }
    switch -- $calculation {
        minimum { return [tcl::mathfunc::min {*}$values] }
        maximum { return [tcl::mathfunc::max {*}$values] }
        average { return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] }
    }
    error "calculation $calculation is not read here"
}

# SOURCES OF BOTH PATHS
# The models of each locked corner as one library, a section a corner, with the files that
# signoff reads for the same corner.
proc puctra::corners_library {limits kit_root} {
    set combined [file join $kit_root libs.tech combined]
    set lines [list "* written by puctra datasheet from the locked corners"]
    dict for {name corner} [dict get $limits corners] {
        dict with corner {}
        set parameters_res [expr {$res eq "typical" ? "nom" : $res}]
        set parameters_cap [expr {$cap eq "typical" ? "nom" : $cap}]
        lappend lines ".lib $name" \
            ".param MC_PR_SWITCH=0" ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"
        foreach file [list parameters_fet_$process parameters_res_$parameters_res parameters_cap_$parameters_cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
            lappend lines ".include [file join $combined continuous $file.spice]"
        }
        foreach file [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice] {
            lappend lines ".include [file join $combined $file]"
        }
        lappend lines ".endl $name" ""
    }
    return [join $lines \n]
}

proc puctra::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} { error "PDK_ROOT and PDK must name the kit" }
    return [file join $::env(PDK_ROOT) $::env(PDK)]
}

# The measures that each template's bench may fail, as signoff lists them. A bench that signoff
# does not run, such as a test case's, may fail none.
proc puctra::may_fail_text {sheet may_fail} {
    set lines [list "# written by puctra datasheet from signoff's benches"]
    foreach template [lsort -unique [lmap {name parameter} [dict get $sheet parameters] { dict get $parameter template }]] {
        set bench [regsub {_tb\.sch$} $template ""]
        lappend lines [string trim "[file rootname $template] [dict_value $may_fail $bench {}]"]
    }
    return [join $lines \n]
}

proc puctra::read_may_fail {templates} {
    set may_fail {}
    foreach line [split [read_text [file join $templates may_fail.txt] "measures that may fail"] \n] {
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {![regexp {^[A-Za-z0-9_]+( [A-Za-z0-9_]+)*$} $line]} { error "$templates/may_fail.txt holds '$line', which does not parse" }
        dict set may_fail [lindex $line 0] [lrange $line 1 end]
    }
    return $may_fail
}

# A failed measure voids a run unless its bench may fail it, as in signoff. Any other error of
# ngspice voids it too, as does an analysis that stopped part way, whose vectors a measure still
# reads. cace/scripts/figures.py holds the CACE path to the same rule.
proc puctra::void_line {output measures} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> measure]} {
            if {[string tolower $measure] in [string tolower $measures]} { continue }
            return [string trim $line]
        }
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted} $line]} { return [string trim $line] }
    }
    return ""
}

# A CACE template is the testbench itself with one more code block. Braces are escaped there as
# xschem writes them, which is also where CACE looks for its placeholders.
proc puctra::cace_template {testbench} {
    variable datasheet_block
    variable datasheet_data_file
    set value [string map [list \{ \\\{ \} \\\}] [join [concat $datasheet_block $datasheet_data_file] \n]]
    return "[string trimright $testbench \n]\nC {devices/code.sym} 1200 -740 0 0 {name=cace only_toplevel=false value=\"\n$value\n\"}\n"
}

# The same block filled in for one run of the ngspice path.
proc puctra::filled_block {conditions} {
    variable datasheet_block
    set lines {}
    foreach line $datasheet_block {
        foreach name [regexp -all -inline {CACE\{[A-Za-z_]+\}} $line] {
            set key [string range $name 5 end-1]
            if {![dict exists $conditions $key]} { error "no value for $key in '$line'" }
            set line [string map [list $name [dict get $conditions $key]] $line]
        }
        lappend lines $line
    }
    return $lines
}

# CACE marks the cells that a testbench holds as primitives, so that they come only from the
# netlist of the design, which holds them all.
proc puctra::write_datasheet_sources {sheet limits may_fail testbenches symbols folder} {
    set templates [file join $folder templates]
    file mkdir $templates
    write_text [file join $templates may_fail.txt] [may_fail_text $sheet $may_fail]
    write_text [file join $templates corners.lib] [corners_library $limits [kit_root]]
    foreach template [lsort -unique [lmap {name parameter} [dict get $sheet parameters] { dict get $parameter template }]] {
        write_text [file join $templates $template] [cace_template [read_text [file join $testbenches $template] testbench]]
    }
    foreach symbol [glob -nocomplain -directory $symbols *.sym] {
        set text [read_text $symbol symbol]
        if {![regexp {type=subcircuit} $text]} { continue }
        write_text [file join $templates [file tail $symbol]] [string map {type=subcircuit type=primitive} $text]
    }
}

# CHOOSING THE PATH
# The probe runs once a build. It passes only when CACE imports and passes every parameter of
# our own small datasheet, and whatever it said is kept with the choice.
proc puctra::probe_report {python probe folder} {
    file mkdir $folder
    set results [file join $folder probe_results.json]
    file delete $results
    set driver [file join $puctra::root cace_run.py]
    set log [file join $folder probe.txt]
    if {![file executable $python]} {
        set path ngspice
        set message "no Python at $python, so CACE cannot import"
    } elseif {[catch {exec $python $driver $probe [file join $folder probe_runs] 1 $results > $log 2>@1} failure options]} {
        set path ngspice
        set message [lindex [split [string trim [read_text $log "probe log"]] \n] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || [lindex [dict get $options -errorcode] 2] != 3} {
            append message ", though CACE imports; its log is $log"
        }
    } else {
        set path cace
        set parameters [dict get [read_json $results] parameters]
        set message "CACE passed [join [dict keys $parameters] {, }] of $probe"
    }
    set lines [list "path $path" "python $python" "probe $message"]
    write_text [file join $folder path.txt] [join $lines \n]
    return $lines
}

proc puctra::read_json {path} {
    package require json
    if {[catch {json::json2dict [read_text $path results]} parsed]} { error "$path does not parse as JSON" }
    return $parsed
}

proc puctra::chosen_path {folder} {
    set path [file join $folder path.txt]
    if {![file exists $path]} { error "$path is missing, so no path was chosen; the probe runs first" }
    set lines [split [string trim [read_text $path "path record"]] \n]
    if {[llength $lines] != 3 || ![regexp {^path (cace|ngspice)$} [lindex $lines 0] -> chosen] \
        || ![regexp {^python (.+)$} [lindex $lines 1] -> python] || ![regexp {^probe (.+)$} [lindex $lines 2] -> message]} {
        error "$path does not hold a path, a Python and the probe's message"
    }
    return [dict create path $chosen python $python message $message]
}

# THE CACE PATH
# The driver's results are read whatever its exit status, and a parameter that they leave out
# counts as an error.
proc puctra::cace_results {python datasheet sheet folder jobs} {
    set results [file join $folder results.json]
    file delete $results
    set log [file join $folder cace.txt]
    set failed [catch {exec $python [file join $puctra::root cace_run.py] $datasheet [file join $folder runs] \
        $jobs $results > $log 2>@1} message]
    if {![file exists $results]} {
        error "CACE wrote no results: [lindex [split [string trim [read_text $log {CACE log}]] \n] end]"
    }
    set written [dict get [read_json $results] parameters]
    set outcome {}
    foreach name [dict keys [dict get $sheet parameters]] {
        if {![dict exists $written $name]} {
            dict set outcome $name [dict create result MISSING figures {}]
            continue
        }
        dict set outcome $name [dict create result [dict get $written $name result] \
            figures [dict get $written $name figures]]
    }
    return $outcome
}

# REPORT
proc puctra::limit_words {limits} {
    set words {}
    foreach {side word} {minimum "at least" maximum "at most"} {
        if {![dict exists $limits $side]} { continue }
        set text "$word [dict get $limits $side value]"
        if {[dict get $limits $side calculation] eq "average"} { append text " on average" }
        lappend words $text
    }
    return [join $words ", "]
}

# Each parameter is judged from its values as CACE judges them, so that both paths give the
# same verdict for the same numbers, and a verdict of CACE's that differs is an error too.
proc puctra::judged {parameter outcome} {
    set figure [dict get $parameter figure]
    set result [dict get $outcome result]
    if {$result in {ERROR MISSING CANCELED UNKNOWN SKIPPED}} { return [list $result ""] }
    if {![dict exists $outcome figures $figure] || ![llength [dict get $outcome figures $figure]]} {
        return [list ERROR ""]
    }
    set values [dict get $outcome figures $figure]
    set verdict [limits_verdict [dict get $parameter limits] $values]
    set shown [lsort -unique [lmap limit [dict values [dict get $parameter limits]] {
        format %.6g [datasheet_value $values [dict get $limit calculation]]
    }]]
    if {$result ne $verdict} { return [list ERROR [join $shown " / "]] }
    return [list $verdict [join $shown " / "]]
}

proc puctra::limits_verdict {limits values} {
    dict for {side limit} $limits {
        set value [datasheet_value $values [dict get $limit calculation]]
        set bound [dict get $limit value]
        if {($side eq "minimum" && $value < $bound) || ($side eq "maximum" && $value > $bound)} { return FAILURE }
    }
    return SUCCESS
}

proc puctra::datasheet_markdown {sheet outcome chosen} {
    set words [dict create cace "CACE" ngspice "plain ngspice control scripts"]
    set lines [list "# Datasheet of [dict get $sheet name]" "" \
        "The rows ran through [dict get $words [dict get $chosen path]] (path [dict get $chosen path]). The probe said: [dict get $chosen message]." "" \
        "| parameter | figure | limit | runs | value | status |" "| --- | --- | --- | --- | --- | --- |"]
    set missed {}
    dict for {name parameter} [dict get $sheet parameters] {
        lassign [judged $parameter [dict get $outcome $name]] verdict value
        set status [dict_value {SUCCESS pass FAILURE fail ERROR error MISSING "no result"} $verdict [string tolower $verdict]]
        if {$verdict ne "SUCCESS"} { lappend missed "$name ($status)" }
        lappend lines [format "| %s | %s | %s | %d | %s | %s |" $name [dict get $parameter figure] \
            [limit_words [dict get $parameter limits]] [llength [dict get $parameter condition_sets]] $value $status]
    }
    return [list [join $lines \n] $missed]
}

# COMMAND
proc puctra::datasheet_command {datasheet config testbenches decks netlist folder jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs '$jobs' is not a count" }
    set chosen [chosen_path $folder]
    set sheet [read_datasheet $datasheet]
    set signoff [read_signoff_config $config]
    set limits [read_limits [dict get $signoff limits]]
    set templates [file normalize [file join $folder templates]]
    set named [sheet_path $sheet $datasheet templates]
    if {$named ne $templates} { error "$datasheet keeps its templates in $named, not in $templates" }
    write_datasheet_sources $sheet $limits [dict get $signoff may_fail] $testbenches \
        [sheet_path $sheet $datasheet schematic] $folder

    if {[dict get $chosen path] eq "cace"} {
        set outcome [cace_results [dict get $chosen python] $datasheet $sheet $folder $jobs]
    } else {
        set outcome [ngspice_datasheet $sheet $decks $netlist $folder $jobs]
    }
    write_text [file join $folder outcome.tcl] "# written by puctra datasheet from $datasheet\nset outcome [list $outcome]"
    lassign [datasheet_markdown $sheet $outcome $chosen] text missed
    write_text [file join $folder report.md] "<!-- written by puctra datasheet from $datasheet -->\n$text"
    if {[llength $missed]} {
        error "the datasheet ([dict get $chosen path] path) misses [join $missed {, }]; see [file join $folder report.md]"
    }
    return $text
}

# AGAINST SIGNOFF
# signoff's figure for a row at tt comes from the values that its sim command leaves, and a
# figure that no row holds, such as the second pole, from the line that it prints for the bench.
proc puctra::signoff_figures {folder} {
    package require csv
    set figures {}
    set files [glob -nocomplain -directory $folder *.csv *.txt]
    if {![llength $files]} { error "$folder holds no figures of signoff" }
    foreach path [lsort $files] {
        set lines [split [string trim [read_text $path "signoff figures"]] \n]
        if {[file extension $path] eq ".csv"} {
            if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path does not start with signoff's header of values" }
            foreach line [lrange $lines 1 end] {
                lassign [csv::split $line] row where value unit netlist
                if {![decimal $value]} { error "$path holds '$line', which does not parse" }
                if {$netlist ne "schematic"} { error "$path holds row $row on the $netlist netlist, not the schematic" }
                if {[regexp {^tt(,|$)} $where]} { dict set figures row $row $value }
            }
            continue
        }
        foreach line $lines {
            if {![regexp {^([a-z_]+) tt: (.*)$} $line -> bench printed]} { continue }
            dict for {name value} [printed_figures $printed $path] {
                if {[decimal $value]} { dict set figures bench $bench $name $value }
            }
        }
    }
    return $figures
}

# The figures of one line that signoff sim prints for a bench at a corner, "name=value, ...",
# as a dict. Ranges such as 1.02..1.05 come as they are printed.
proc puctra::printed_figures {printed path} {
    set figures {}
    foreach pair [split $printed ,] {
        if {![regexp {^\s*([a-z_0-9]+)=(\S+)$} $pair -> name value]} { error "$path holds '$pair', which does not parse" }
        dict set figures $name $value
    }
    return $figures
}

# Each figure at tt within 0.5% of signoff's, and the share of samples in the window equal.
proc puctra::agreement_report {datasheet config folder signoff} {
    set sheet [read_datasheet $datasheet]
    set rows [dict get [read_limits [dict get [read_signoff_config $config] limits]] rows]
    set outcome [read_setting [file join $folder outcome.tcl] "datasheet outcome" outcome]
    set figures [signoff_figures $signoff]
    set lines {}
    set misses {}
    set compared 0
    dict for {name parameter} [dict get $sheet parameters] {
        set corner [dict get [lindex [dict get $parameter condition_sets] 0] corner]
        if {$corner ne "tt"} { continue }
        set row [string range $name 0 end-3]
        set figure [dict get $parameter figure]
        set bench [string map {_tb.sch ""} [dict get $parameter template]]
        if {[dict exists $rows $row] && [dict get $rows $row figure] ne "$bench.$figure"} {
            lappend misses "$name holds $bench.$figure, where the locked row $row holds [dict get $rows $row figure]"
            continue
        }
        if {[dict exists $figures row $row]} {
            set reference [dict get $figures row $row]
            set source "row $row"
        } elseif {[dict exists $figures bench $bench $figure]} {
            set reference [dict get $figures bench $bench $figure]
            set source "$bench.$figure"
        } else {
            lappend misses "signoff gave no figure for $name"
            continue
        }
        if {![dict exists $outcome $name figures $figure] || ![llength [dict get $outcome $name figures $figure]]} {
            lappend misses "the datasheet has no $figure for $name"
            continue
        }
        set limits [dict get $parameter limits]
        set calculation [dict get [lindex [dict values $limits] 0] calculation]
        set value [datasheet_value [dict get $outcome $name figures $figure] $calculation]
        incr compared
        set samples [llength [dict get $outcome $name figures $figure]]
        if {[dict exists $rows $row] && [dict get $rows $row samples] && $samples != [dict get $rows $row samples]} {
            lappend misses "$name has $samples samples, where the locked row $row takes [dict get $rows $row samples]"
            continue
        }
        if {[llength [dict get $parameter condition_sets]] > 1} {
            lappend lines [format "%-22s %-18s datasheet %.6g, signoff %.6g, %s" $name $source $value $reference \
                [expr {$value == $reference ? "equal" : "not equal"}]]
            if {$value != $reference} { lappend misses "$name: the datasheet's $value is not signoff's $reference" }
            continue
        }
        if {$reference == 0} { error "signoff's $source is 0, which gives no ratio" }
        set ratio [expr {$value / $reference}]
        lappend lines [format "%-22s %-18s datasheet %.6g, signoff %.6g, ratio %.5f" $name $source $value $reference $ratio]
        if {abs($ratio - 1) > 0.005} { lappend misses [format "%s: ratio %.5f is outside 0.5%%" $name $ratio] }
    }
    if {!$compared} { error "no parameter at tt was compared" }
    if {[llength $misses]} { error [join [concat $lines [list "" "misses:"] $misses] \n] }
    return $lines
}
