# GRID
namespace eval puctra {
    variable grid_keys {f0 q delta load}
}

proc puctra::read_grid {path} {
    variable grid_keys
    set grid [read_setting $path "sweep grid" grid]
    if {[catch {dict size $grid}]} { error "the grid is not a dict" }
    foreach key [dict keys $grid] {
        if {$key ni $grid_keys} { error "the grid has a key $key, which is none of [join $grid_keys {, }]" }
    }
    set checked [dict create]
    foreach key $grid_keys {
        if {![dict exists $grid $key]} { error "the grid has no $key" }
        set values [dict get $grid $key]
        if {[catch {llength $values}]} { error "the grid's $key is not a list" }
        if {![llength $values]} { error "the grid's $key is an empty list" }
        foreach value $values {
            if {![positive $value]} { error "the grid's $key holds '$value', which is not a positive number" }
        }
        dict set checked $key $values
    }
    return $checked
}

# Every specification of the grid, f0 outermost and the load innermost.
proc puctra::grid_points {grid} {
    set points {}
    foreach f0 [dict get $grid f0] {
        foreach q [dict get $grid q] {
            foreach delta [dict get $grid delta] {
                foreach load [dict get $grid load] {
                    lappend points [dict create f0 $f0 q $q delta $delta load $load]
                }
            }
        }
    }
    return $points
}

# COLUMNS
# Each column with its format and its heading in sweep.md. A stopped point fills the first five
# and the reason.
namespace eval puctra {
    variable sweep_columns {
        f0_khz %g "f0, kHz"
        q %g "Q"
        delta %g "delta"
        load_pf %g "load, pF"
        outcome %s "outcome"
        ibias_na %.4g "ibias, nA"
        bias_unit_na %.4g "bias unit, nA"
        input_w_um %g "input W, um"
        input_l_um %g "input L, um"
        input_m %d "input m"
        damping_w_um %g "damping W, um"
        damping_l_um %g "damping L, um"
        damping_tail_units %d "damping tail, units"
        cascode_na %.4g "I4, nA"
        gain_vv %.0f "gain, V/V"
        p2_mhz %.4g "p2, MHz"
        f0_at_ibias_khz %.4g "f0 at ibias, kHz"
        q_at_f0 %.4g "Q at f0"
        idd_ua %.4g "supply at the tuned ibias, uA"
        reason %s "stop"
    }
}

# The first four columns of a point's row.
proc puctra::point_fields {point} {
    return [dict create f0_khz [expr {[dict get $point f0] / 1e3}] q [dict get $point q] \
        delta [dict get $point delta] load_pf [expr {[dict get $point load] * 1e12}]]
}

proc puctra::point_text {point} {
    return [format "f0 %g kHz, Q %g, delta %g, load %g pF" [expr {[dict get $point f0] / 1e3}] \
        [dict get $point q] [dict get $point delta] [expr {[dict get $point load] * 1e12}]]
}

# SIZING THE POINTS
# A stop is an error that the sizing raises with a message. Tcl's own errors, such as an unknown
# key or a domain error, are faults of the code rather than stops, and they fail the sweep. One
# raised inside a named sizing step comes out with the step's device and rule, though, and counts
# as a stop.
proc puctra::size_point {point tables chart} {
    set row [point_fields $point]
    set spec [check_spec $point]
    if {[catch {size_resonator $spec $tables $chart} result options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ni {NONE PUCTRA} || [string trim $result] eq ""} {
            error "the sizing at [point_text $point] failed without a stop: $result"
        }
        return [dict merge $row [dict create outcome stopped reason $result]]
    }
    if {[catch {sized_values $result} values]} {
        error "the result at [point_text $point] lacks a figure: $values"
    }
    return [dict merge $row [dict create outcome sized] $values]
}

proc puctra::sized_values {result} {
    set values [dict create \
        ibias_na [expr {[dict get $result spec ibias] * 1e9}] \
        bias_unit_na [expr {[dict get $result spec bias_unit] * 1e9}] \
        input_w_um [dict get $result sizes input w] \
        input_l_um [dict get $result sizes input l] \
        input_m [dict get $result sizes input m] \
        damping_w_um [dict get $result gq sizes damping w] \
        damping_l_um [dict get $result gq sizes damping l] \
        damping_tail_units [dict get $result gq sizes tail m] \
        cascode_na [expr {[dict get $result cascode current] * 1e9}] \
        gain_vv [dict get $result predictions gain_vv] \
        p2_mhz [dict get $result predictions p2_mhz] \
        f0_at_ibias_khz [dict get $result block f0_at_ibias_khz] \
        q_at_f0 [dict get $result block q_at_f0] \
        idd_ua [dict get $result block idd_ua]]
    dict for {key value} $values {
        if {![decimal $value]} { error "$key is '$value', not a number" }
    }
    return $values
}

proc puctra::size_points {points tables chart} {
    return [lmap point $points { size_point $point $tables $chart }]
}

# WORKERS
# The grid is cut into contiguous shares whose sizes differ by one at most. No share is empty,
# so there are never more shares than points.
proc puctra::sweep_shares {points jobs} {
    set count [expr {min($jobs, [llength $points])}]
    set shares {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$index * [llength $points] / $count}]
        set next [expr {($index + 1) * [llength $points] / $count}]
        lappend shares [lrange $points $first $next-1]
    }
    return $shares
}

# A worker is a tclsh of its own that sources the package from this tool folder and writes the
# rows of its share to rows.tcl in its folder.
proc puctra::worker_script {index count share tables chart rows} {
    variable root
    return [join [list "# written by puctra sweep for worker $index of $count" \
        [list source [file join $root puctra.tcl]] \
        [list puctra::write_share $share $tables $chart $rows]] \n]
}

proc puctra::write_share {share tables chart path} {
    set rows [size_points $share $tables $chart]
    write_text $path "# written by puctra sweep, the rows of one worker\nset rows [list $rows]"
}

proc puctra::run_workers {shares tables chart folder} {
    variable workers
    array unset workers
    set workers(running) 0
    set count [llength $shares]
    set tables [file normalize $tables]
    set chart [file normalize $chart]
    for {set index 1} {$index <= $count} {incr index} {
        set place [file normalize [file join $folder workers $index]]
        file mkdir $place
        set script [file join $place worker.tcl]
        write_text $script [worker_script $index $count [lindex $shares $index-1] $tables $chart \
            [file join $place rows.tcl]]
        set pipe [open |[list [info nameofexecutable] $script 2>@1] r]
        set workers(output,$index) ""
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list puctra::read_worker $pipe $index]
        incr workers(running)
    }
    while {$workers(running) > 0} {
        vwait puctra::workers(running)
    }

    set failures {}
    set rows {}
    for {set index 1} {$index <= $count} {incr index} {
        set place [file join $folder workers $index]
        set log [file join $place log.txt]
        write_text $log "# output of sweep worker $index of $count, kept by puctra sweep\n$workers(output,$index)"
        if {$workers(status,$index) ne ""} {
            set first [lindex [split [string trim $workers(output,$index)] \n] 0]
            lappend failures "sweep worker $index of $count $workers(status,$index): $first (see $log)"
            continue
        }
        if {[catch {worker_rows $place [lindex $shares $index-1]} share]} {
            lappend failures "sweep worker $index of $count: $share"
            continue
        }
        lappend rows {*}$share
    }
    if {[llength $failures]} { error [join $failures \n] }
    return $rows
}

proc puctra::read_worker {pipe index} {
    variable workers
    append workers(output,$index) [read $pipe]
    if {![eof $pipe]} { return }

    fconfigure $pipe -blocking 1
    set workers(status,$index) ""
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set workers(status,$index) "exited with status [lindex $code 2]" }
            CHILDKILLED { set workers(status,$index) "was killed by [lindex $code 2]" }
            default { set workers(status,$index) "failed: $message" }
        }
    }
    incr workers(running) -1
}

# A worker's rows must match its share one for one, in order.
proc puctra::worker_rows {place share} {
    set rows [read_setting [file join $place rows.tcl] "rows of a sweep worker" rows]
    if {[catch {llength $rows} count]} { error "wrote rows that are not a list" }
    if {$count != [llength $share]} { error "wrote $count rows for its share of [llength $share]" }
    foreach row $rows point $share {
        dict for {key value} [point_fields $point] {
            if {[catch {expr {[dict get $row $key] == $value}} same] || !$same} {
                error "wrote a row that is not for [point_text $point]"
            }
        }
    }
    return $rows
}

# WRITERS
proc puctra::row_fields {row} {
    variable sweep_columns
    set outcome [dict get $row outcome]
    if {$outcome ni {sized stopped}} { error "a row's outcome is '$outcome', neither sized nor stopped" }
    set fields {}
    foreach {key form heading} $sweep_columns {
        set empty [expr {($outcome eq "sized" && $key eq "reason") \
            || ($outcome eq "stopped" && $key ni {f0_khz q delta load_pf outcome reason})}]
        if {$empty} {
            lappend fields ""
            continue
        }
        if {![dict exists $row $key]} { error "a row for f0 [dict get $row f0_khz] kHz has no $key" }
        lappend fields [format $form [dict get $row $key]]
    }
    return $fields
}

# A field that holds a comma, a quote or a line break is quoted, with its quotes doubled.
proc puctra::csv_field {text} {
    if {![regexp {[,"\n\r]} $text]} { return $text }
    return "\"[string map {\" \"\"} $text]\""
}

proc puctra::sweep_csv {grid_path rows} {
    variable sweep_columns
    set keys [lmap {key form heading} $sweep_columns { set key }]
    set lines [list "# written by puctra sweep from $grid_path" [join $keys ,]]
    foreach row $rows {
        lappend lines [join [lmap field [row_fields $row] { csv_field $field }] ,]
    }
    return [join $lines \n]
}

proc puctra::sweep_table {grid_path rows} {
    variable sweep_columns
    lassign [sweep_counts $rows] sized stopped
    set headings [lmap {key form heading} $sweep_columns { set heading }]
    set lines [list "<!-- written by puctra sweep from $grid_path -->" "# Sweep of the resonator's specification" "" \
        "Each row is one specification of $grid_path, sized as `puctra size` sizes it, with the proof case's kit, supply and wiring and the tool's own choice of ibias and bias unit. A sized row gives the block's predictions at tt, and a stopped row the stop that the tool names. Of [llength $rows] specifications, $sized sized and $stopped stopped." \
        "" "| [join $headings { | }] |" "|[string repeat { --- |} [llength $headings]]"]
    foreach row $rows {
        set cells [lmap field [row_fields $row] { string map {| \\| \n " " \r ""} $field }]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc puctra::sweep_counts {rows} {
    set sized 0
    foreach row $rows {
        if {[dict get $row outcome] eq "sized"} { incr sized }
    }
    return [list $sized [expr {[llength $rows] - $sized}]]
}

proc puctra::sweep_summary {rows} {
    lassign [sweep_counts $rows] sized stopped
    set total [llength $rows]
    return [format "sized %d, stopped %d, score %d/%d (%.0f%%)" $sized $stopped $sized $total \
        [expr {100.0 * $sized / $total}]]
}

# PICTURE
# One series a Q, with every sized point at that Q whatever its delta and load. A Q with no
# sized point keeps its entry in the key.
namespace eval puctra {
    variable supply_shapes {7 5 9 13 11 15}
}

proc puctra::supply_plot {grid_path grid rows folder} {
    variable supply_shapes
    set f0s [lsort -real [dict get $grid f0]]
    set title [string map {' ''} "Sized specifications of $grid_path, written by puctra sweep"]
    set script [list "# written by puctra sweep from $grid_path" "set terminal pngcairo noenhanced size 900,600" \
        "set output 'supply.png'" "set logscale xy" \
        [format "set xrange \[%g:%g\]" [expr {[lindex $f0s 0] / 1.5e3}] [expr {[lindex $f0s end] * 1.5 / 1e3}]] \
        "set grid" "set key outside right top" "set xlabel 'f0, kHz'" \
        "set ylabel 'predicted supply current at the tuned ibias, uA'" "set title '$title'"]
    set plots {}
    set index 0
    set sized 0
    foreach q [dict get $grid q] {
        set points {}
        set total 0
        foreach row $rows {
            if {[dict get $row q] != $q} { continue }
            incr total
            if {[dict get $row outcome] eq "sized"} { lappend points "[dict get $row f0_khz] [dict get $row idd_ua]" }
        }
        set shape [lindex $supply_shapes [expr {$index % [llength $supply_shapes]}]]
        incr index
        set source 1/0
        if {[llength $points]} {
            lappend script "\$q$index << EOD" {*}$points EOD
            set source "\$q$index"
        }
        incr sized [llength $points]
        lappend plots "$source with points pointtype $shape pointsize 1.5 title 'Q $q, [llength $points] of $total sized'"
    }
    if {!$sized} {
        lappend script "set yrange \[0.1:100\]" "set label 1 'no specification sized' at graph 0.5, 0.5 center"
    }
    lappend script "plot [join $plots {, }]"
    run_gnuplot $folder supply.gp $script supply.png
}

# COMMAND
# The tables and the chart are checked before any point is sized, since a missing table would
# otherwise stop every point with the same message.
proc puctra::sweep_command {grid_path tables chart folder {jobs 1}} {
    variable table_corners
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs '$jobs' is not a count" }
    set grid [read_grid $grid_path]
    foreach device {nfet pfet} {
        foreach corner $table_corners {
            set path [table_path $tables $device {*}$corner]
            if {![file readable $path]} { error "cannot read gm/ID table $path" }
        }
    }
    read_chart $chart

    file mkdir $folder
    foreach name {sweep.csv sweep.md supply.gp supply.png} {
        file delete [file join $folder $name]
    }
    file delete -force [file join $folder workers]

    set points [grid_points $grid]
    if {$jobs == 1} {
        set rows [size_points $points $tables $chart]
    } else {
        set rows [run_workers [sweep_shares $points $jobs] $tables $chart $folder]
    }

    set summary [sweep_summary $rows]
    write_text [file join $folder sweep.csv] [sweep_csv $grid_path $rows]
    write_text [file join $folder sweep.md] [sweep_table $grid_path $rows]
    supply_plot $grid_path $grid $rows $folder
    return $summary
}
