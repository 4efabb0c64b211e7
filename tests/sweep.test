namespace eval sweep_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]
    variable tables [file join $root build gmid]
    variable chart [file join $root build chart chart.csv]
    variable scratch [file join $root build tests sweep]
    file mkdir $scratch

    proc grid_file {name text} {
        variable scratch
        set path [file join $scratch $name.tcl]
        puctra::write_text $path $text
        return $path
    }

    # Two f0 and three Q, of which the stand-in sizes Q up to 10 and stops the rest.
    variable small [grid_file small {set grid {f0 {100e3 200e3} q {5 8 20} delta 0.1 load 1e-12}}]

    # A stand-in sizing with the keys that the sweep reads. Its figures follow the point, so
    # that a row out of place shows, and its stop holds commas, quotes and a bar.
    variable stand_in {
        set q [dict get $spec q]
        if {$q > 10} {
            error "cascode_p, sized for the pole target f1 of [expr {2 * $q}] MHz: the loop gain passes 0.5 (rule loop_gain_limit), and \"fold\" | holds it"
        }
        set f0 [expr {[dict get $spec f0] / 1e3}]
        return [dict create spec [dict merge $spec {ibias 100e-9 bias_unit 12.5e-9}] \
            sizes {input {model nfet_01v8 w 2 l 1 m 2}} \
            gq {sizes {damping {model nfet_01v8 w 0.42 l 8 m 1} tail {model nfet_01v8 w 1 l 8 m 3}}} \
            cascode {current 250e-9} predictions {gain_vv 2111.4 p2_mhz 24.92} \
            block [dict create f0_at_ibias_khz $f0 q_at_f0 $q idd_ua [expr {$f0 * $q / 100.0}]]]
    }

    proc with_sizing {sizing body} {
        rename ::puctra::size_resonator ::puctra::size_resonator_real
        proc ::puctra::size_resonator {spec tables chart} $sizing
        try {
            uplevel 1 $body
        } finally {
            rename ::puctra::size_resonator {}
            rename ::puctra::size_resonator_real ::puctra::size_resonator
        }
    }

    # Workers run the stand-in in their own tclsh, and a fault given for a worker's index runs
    # in its script just before its share is sized.
    variable worker_faults {}

    proc stand_in_script {index count share tables chart rows} {
        variable stand_in
        variable worker_faults
        set lines [split [::puctra::worker_script_real $index $count $share $tables $chart $rows] \n]
        set fault [expr {[dict exists $worker_faults $index] ? [dict get $worker_faults $index] : ""}]
        return [join [list {*}[lrange $lines 0 end-1] [list proc ::puctra::size_resonator {spec tables chart} $stand_in] \
            $fault [lindex $lines end]] \n]
    }

    proc with_workers {faults body} {
        variable worker_faults $faults
        rename ::puctra::worker_script ::puctra::worker_script_real
        proc ::puctra::worker_script {args} { ::sweep_tests::stand_in_script {*}$args }
        try {
            uplevel 1 $body
        } finally {
            rename ::puctra::worker_script {}
            rename ::puctra::worker_script_real ::puctra::worker_script
        }
    }

    proc sweep {name grid {jobs 1}} {
        variable scratch
        variable tables
        variable chart
        return [puctra::sweep_command $grid $tables $chart [file join $scratch $name] $jobs]
    }

    proc written {name file} {
        variable scratch
        return [split [string trimright [puctra::read_text [file join $scratch $name $file] "sweep output"] \n] \n]
    }

    proc csv_fields {line} {
        set fields {}
        while 1 {
            if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> quoted separator rest]} {
                lappend fields [string map {\"\" \"} $quoted]
            } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> plain separator rest]} {
                lappend fields $plain
            } else {
                error "'$line' does not parse"
            }
            if {$separator eq ""} { return $fields }
            set line $rest
        }
    }

    # GRID
    test grid-reads {the grid of make sweep gives 120 specifications, f0 outermost and the load innermost} -body {
        set points [puctra::grid_points [puctra::read_grid [file join $cases sweep_grid.tcl]]]
        list [llength $points] [lindex $points 0] [lindex $points 1] [lindex $points 6] [lindex $points end]
    } -result {120 {f0 15e3 q 3 delta 0.08 load 0.7e-12} {f0 15e3 q 3 delta 0.08 load 1.5e-12} {f0 15e3 q 6 delta 0.08 load 0.7e-12} {f0 800e3 q 25 delta 0.12 load 3e-12}}

    test grid-missing-key {a grid without delta is refused} -body {
        puctra::read_grid [grid_file no_delta {set grid {f0 100e3 q 10 load 1e-12}}]
    } -returnCodes error -result {the grid has no delta}

    test grid-empty {a grid with an empty list of loads is refused} -body {
        puctra::read_grid [grid_file empty_load {set grid {f0 100e3 q 10 delta 0.1 load {}}}]
    } -returnCodes error -result {the grid's load is an empty list}

    test grid-garbled {a garbled f0 is named} -body {
        puctra::read_grid [grid_file garbled_f0 {set grid {f0 {100e3 15e3x} q 10 delta 0.1 load 1e-12}}]
    } -returnCodes error -result {the grid's f0 holds '15e3x', which is not a positive number}

    test grid-zero {a Q of 0, just past the least, is refused} -body {
        puctra::read_grid [grid_file zero_q {set grid {f0 100e3 q {10 0} delta 0.1 load 1e-12}}]
    } -returnCodes error -result {the grid's q holds '0', which is not a positive number}

    test grid-least {a delta just over zero reads} -body {
        dict get [puctra::read_grid [grid_file least_delta {set grid {f0 100e3 q 10 delta 1e-300 load 1e-12}}]] delta
    } -result 1e-300

    test grid-not-a-number {a value that Tcl reads as a double but is not a plain number is refused} -body {
        puctra::read_grid [grid_file infinite_load {set grid {f0 100e3 q 10 delta 0.1 load Inf}}]
    } -returnCodes error -result {the grid's load holds 'Inf', which is not a positive number}

    test grid-not-a-list {a value that is not a list is refused} -body {
        puctra::read_grid [grid_file brace_q {set grid [dict create f0 100e3 q "\{10" delta 0.1 load 1e-12]}]
    } -returnCodes error -result {the grid's q is not a list}

    test grid-extra-key {a key that the sweep does not know is refused} -body {
        puctra::read_grid [grid_file extra {set grid {f0 100e3 q 10 delta 0.1 load 1e-12 vdd 1.62}}]
    } -returnCodes error -result {the grid has a key vdd, which is none of f0, q, delta, load}

    test grid-not-a-dict {a grid of an odd count of words is refused} -body {
        puctra::read_grid [grid_file odd {set grid {f0 100e3 q}}]
    } -returnCodes error -result {the grid is not a dict}

    test grid-unset {a file that sets no grid fails} -body {
        puctra::read_grid [grid_file unset {set sweep {f0 100e3}}]
    } -returnCodes error -match glob -result {*unset.tcl does not set grid}

    test grid-missing-file {a missing grid fails} -body {
        puctra::read_grid [file join $cases absent.tcl]
    } -returnCodes error -match glob -result {cannot read sweep grid *absent.tcl}

    # SHARES
    test shares-unequal {five points in two shares are cut two and three, in order} -body {
        puctra::sweep_shares {a b c d e} 2
    } -result {{a b} {c d e}}

    test shares-more-jobs {two points in eight jobs take two shares of one} -body {
        puctra::sweep_shares {a b} 8
    } -result {a b}

    test shares-jobs-refused {a count of 0 jobs or a word is refused} -body {
        list [catch {sweep zero_jobs $small 0} first] $first [catch {sweep word_jobs $small two} second] $second
    } -result {1 {jobs '0' is not a count} 1 {jobs 'two' is not a count}}

    # ROWS
    test rows-order {the rows follow the grid, f0 outermost} -body {
        with_sizing $stand_in { sweep order $small }
        lmap line [lrange [written order sweep.csv] 2 end] { join [lrange [split $line ,] 0 4] , }
    } -result {100,5,0.1,1,sized 100,8,0.1,1,sized 100,20,0.1,1,stopped 200,5,0.1,1,sized 200,8,0.1,1,sized 200,20,0.1,1,stopped}

    test rows-sized {a sized row carries the sizes and predictions, and no reason} -body {
        with_sizing $stand_in { sweep sized $small }
        lindex [written sized sweep.csv] 3
    } -result {100,8,0.1,1,sized,100,12.5,2,1,2,0.42,8,3,250,2111,24.92,100,8,8,}

    test rows-stop-quoted {a stop with commas and quotes is one quoted field that reads back as the message} -body {
        with_sizing $stand_in { sweep quoted $small }
        set line [lindex [written quoted sweep.csv] 7]
        set fields [csv_fields $line]
        list $line [llength $fields] [lindex $fields end]
    } -result {{200,20,0.1,1,stopped,,,,,,,,,,,,,,,"cascode_p, sized for the pole target f1 of 40 MHz: the loop gain passes 0.5 (rule loop_gain_limit), and ""fold"" | holds it"} 20 {cascode_p, sized for the pole target f1 of 40 MHz: the loop gain passes 0.5 (rule loop_gain_limit), and "fold" | holds it}}

    test rows-header {the CSV's header names all 20 columns} -body {
        with_sizing $stand_in { sweep header $small }
        lindex [written header sweep.csv] 1
    } -result {f0_khz,q,delta,load_pf,outcome,ibias_na,bias_unit_na,input_w_um,input_l_um,input_m,damping_w_um,damping_l_um,damping_tail_units,cascode_na,gain_vv,p2_mhz,f0_at_ibias_khz,q_at_f0,idd_ua,reason}

    test rows-markdown {sweep.md gives the stop in the last column, with its bar escaped} -body {
        with_sizing $stand_in { sweep markdown $small }
        lindex [written markdown sweep.md] end
    } -result {| 200 | 20 | 0.1 | 1 | stopped |  |  |  |  |  |  |  |  |  |  |  |  |  |  | cascode_p, sized for the pole target f1 of 40 MHz: the loop gain passes 0.5 (rule loop_gain_limit), and "fold" \| holds it |}

    test rows-first-lines {each file names the command and the grid in its first line} -body {
        with_sizing $stand_in { sweep first $small }
        lmap file {sweep.csv sweep.md supply.gp} { lindex [written first $file] 0 }
    } -result [list "# written by puctra sweep from $small" "<!-- written by puctra sweep from $small -->" \
        "# written by puctra sweep from $small"]

    # SCORE
    test score-more-sized {four sized and two stopped score 4/6} -body {
        with_sizing $stand_in { sweep more_sized $small }
    } -result {sized 4, stopped 2, score 4/6 (67%)}

    test score-more-stopped {two sized and four stopped score 2/6} -body {
        with_sizing [string map {{$q > 10} {$q > 5}} $stand_in] { sweep more_stopped $small }
    } -result {sized 2, stopped 4, score 2/6 (33%)}

    # RESULTS THAT DO NOT READ
    test result-missing-key {a sized result without its supply current fails the sweep} -body {
        with_sizing [string map {{idd_ua [expr} {idd_lost [expr}} $stand_in] { sweep missing_key $small }
    } -returnCodes error -result {the result at f0 100 kHz, Q 5, delta 0.1, load 1 pF lacks a figure: key "idd_ua" not known in dictionary}

    test result-garbled {a sized result with a NaN gain fails the sweep} -body {
        with_sizing [string map {{gain_vv 2111.4} {gain_vv NaN}} $stand_in] { sweep garbled $small }
    } -returnCodes error -result {the result at f0 100 kHz, Q 5, delta 0.1, load 1 pF lacks a figure: gain_vv is 'NaN', not a number}

    test result-tcl-error {an error of Tcl's own in the sizing is not a stop and fails the sweep} -body {
        with_sizing {dict get {} ibias} { sweep tcl_error $small }
    } -returnCodes error -result {the sizing at f0 100 kHz, Q 5, delta 0.1, load 1 pF failed without a stop: key "ibias" not known in dictionary}

    test result-empty-stop {a stop without a message fails the sweep} -body {
        with_sizing {error ""} { sweep empty_stop $small }
    } -returnCodes error -result {the sizing at f0 100 kHz, Q 5, delta 0.1, load 1 pF failed without a stop: }

    test result-failed-clears {a failed sweep leaves no table or plot of an earlier run} -body {
        with_sizing $stand_in { sweep cleared $small }
        catch { with_sizing {dict get {} ibias} { sweep cleared $small } }
        lmap file {sweep.csv sweep.md supply.png} { file exists [file join $scratch cleared $file] }
    } -result {0 0 0}

    test inputs-no-tables {a folder without the tables fails before any point} -body {
        puctra::sweep_command $small [file join $scratch absent] $chart [file join $scratch no_tables]
    } -returnCodes error -match glob -result {cannot read gm/ID table *absent/nfet_tt_27.csv}

    test inputs-no-chart {a missing chart fails before any point} -body {
        puctra::sweep_command $small $tables [file join $scratch absent.csv] [file join $scratch no_chart]
    } -returnCodes error -match glob -result {*absent.csv*}

    # PICTURE
    test plot-all-stopped {with every point stopped the plot is still written, and says so} -body {
        with_sizing {error "stopped by the stand-in"} { sweep all_stopped $small }
        list [file size [file join $scratch all_stopped supply.png]] \
            [llength [lsearch -all [written all_stopped supply.gp] "*no specification sized*"]]
    } -match glob -result {[1-9]* 1}

    test plot-series {one series a Q, each with its count of sized points} -body {
        with_sizing $stand_in { sweep series $small }
        regexp -all -inline {title '[^']*'} [lindex [written series supply.gp] end]
    } -result {{title 'Q 5, 2 of 2 sized'} {title 'Q 8, 2 of 2 sized'} {title 'Q 20, 0 of 2 sized'}}

    test plot-range {the f0 axis spans the grid whichever order its f0 are given in} -body {
        set reversed [grid_file reversed {set grid {f0 {200e3 100e3} q {5 8 20} delta 0.1 load 1e-12}}]
        with_sizing $stand_in {
            sweep forward $small
            sweep backward $reversed
        }
        list [lsearch -inline [written forward supply.gp] "set xrange*"] [lsearch -inline [written backward supply.gp] "set xrange*"]
    } -result {{set xrange [66.6667:300]} {set xrange [66.6667:300]}}

    # A gnuplot of our own goes first on PATH for these two tests.
    proc with_gnuplot {script body} {
        variable scratch
        set bin [file join $scratch bin]
        file mkdir $bin
        puctra::write_text [file join $bin gnuplot] "#!/bin/sh\n$script"
        file attributes [file join $bin gnuplot] -permissions 0755
        set saved $::env(PATH)
        set ::env(PATH) $bin:$saved
        try {
            uplevel 1 $body
        } finally {
            set ::env(PATH) $saved
        }
    }

    test plot-gnuplot-fails {a gnuplot that fails fails the sweep} -body {
        with_gnuplot {echo "line 3: invalid command"; exit 1} {
            with_sizing $stand_in { sweep gnuplot_fails $small }
        }
    } -returnCodes error -match glob -result {gnuplot failed on *supply.gp: line 3: invalid command*}

    test plot-no-file {a gnuplot that writes no picture fails the sweep} -body {
        with_gnuplot {exit 0} {
            with_sizing $stand_in { sweep no_picture $small }
        }
    } -returnCodes error -match glob -result {gnuplot wrote no *no_picture/supply.png}

    # WORKERS
    test workers-merge {three workers give the rows of one process, in grid order} -body {
        with_sizing $stand_in { sweep alone $small }
        with_workers {} { sweep three $small 3 }
        list [expr {[lrange [written three sweep.csv] 1 end] eq [lrange [written alone sweep.csv] 1 end]}] \
            [lsort [glob -tails -directory [file join $scratch three workers] *]]
    } -result {1 {1 2 3}}

    test workers-dies {a worker that exits with an error fails the sweep and names it} -body {
        with_workers {2 {exit 3}} { sweep dies $small 3 }
    } -returnCodes error -match glob -result {sweep worker 2 of 3 exited with status 3: * (see *workers/2/log.txt)}

    test workers-killed {a worker killed by a signal fails the sweep} -body {
        with_workers {3 {exec kill -KILL [pid]}} { sweep killed $small 3 }
    } -returnCodes error -match glob -result {sweep worker 3 of 3 was killed by SIGKILL: *}

    test workers-short {a worker that writes a row fewer than its share fails the sweep} -body {
        with_workers {1 {
            rename ::puctra::size_points ::puctra::size_points_real
            proc ::puctra::size_points {args} { lrange [::puctra::size_points_real {*}$args] 0 end-1 }
        }} { sweep short $small 3 }
    } -returnCodes error -result {sweep worker 1 of 3: wrote 1 rows for its share of 2}

    test workers-reordered {a worker whose rows come in another order fails the sweep} -body {
        with_workers {2 {
            rename ::puctra::size_points ::puctra::size_points_real
            proc ::puctra::size_points {args} { lreverse [::puctra::size_points_real {*}$args] }
        }} { sweep reordered $small 3 }
    } -returnCodes error -result {sweep worker 2 of 3: wrote a row that is not for f0 100 kHz, Q 20, delta 0.1, load 1 pF}

    test workers-no-outputs {a sweep whose worker dies writes no table} -body {
        catch { with_workers {1 {exit 1}} { sweep dies_clean $small 2 } }
        file exists [file join $scratch dies_clean sweep.csv]
    } -result 0

    # SIZING
    # One point of this grid sizes and one stops at the time of writing, but the test holds
    # only that each of the two either sized or stopped with a reason.
    test real-two {two points sized by two workers write both files and the plot} -body {
        set summary [sweep real [file join $cases sweep_two.tcl] 2]
        set rows [lrange [written real sweep.csv] 2 end]
        set outcomes [lmap line $rows {
            set fields [csv_fields $line]
            list [join [lrange $fields 0 3] ,] [lindex $fields 4] [expr {([lindex $fields 4] eq "stopped") == ([lindex $fields end] ne "")}]
        }]
        list $outcomes [llength [lrange [written real sweep.md] 7 end]] \
            [expr {[file size [file join $scratch real supply.png]] > 0}] \
            [regexp {^sized [0-2], stopped [0-2], score [0-2]/2 \([0-9]+%\)$} $summary]
    } -match glob -result {{{100,10,0.1,1 s* 1} {100,25,0.1,1 s* 1}} 2 1 1}
}
