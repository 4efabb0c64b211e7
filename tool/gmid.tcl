# GM/ID TABLES
namespace eval puctra {
    variable table_width 2
    variable table_lengths {0.15 0.5 1 2 4 8}
    variable table_vds {0.05 0.1 0.2 0.3 0.5 0.9 1.35 1.8}
    variable table_vsb {0 0.25 0.5 0.7 0.9}
    variable table_corners {{tt 27} {ss -40} {ss 85} {ff -40} {ff 85}}
    variable table_devices {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable table_columns {l vgs vds vsb id_w gm_id gmb_gm gm_gds cgg_w cgs_w cgd_w csb_w cdb_w cdiode_w ft}
    variable device_parameters {id gm gds gmbs cgg csg css cdg cdd capbs capbd cgso cgdo cgbo cgd}
}

# A corner and temperature as a file name, such as ss_n40 for ss at -40 C.
proc puctra::corner_name {process temp} {
    return ${process}_[string map {- n} $temp]
}

proc puctra::table_path {folder device process temp} {
    return [file join $folder ${device}_[corner_name $process $temp].csv]
}

proc puctra::kit_models {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} { error "cannot read the kit's models $models" }
    return $models
}

proc puctra::ngspice_version {} {
    if {[catch {exec ngspice -v} text] || ![regexp {ngspice-([0-9]+)} $text -> version]} {
        error "ngspice does not report its version"
    }
    return $version
}

proc puctra::device_vector {device index parameter} {
    variable table_devices
    return "@m.x${device}$index.m[dict get $table_devices $device]\[$parameter\]"
}

# Source and drain diffusion as the kit's xschem symbols and Magic's extraction give a single
# finger, 0.29 um long. The kit's models set the scale to microns, so the numbers carry no unit.
proc puctra::diffusion {} {
    variable table_width
    set area [expr {$table_width * 0.29}]
    set perimeter [expr {2 * ($table_width + 0.29)}]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# SWEEP DECK
# Both devices sit with their source on ground. The pfet's gate, drain and bulk voltages are
# negative, so its table holds VSG, VSD and VBS as positive numbers.
proc puctra::table_deck {process temp} {
    variable table_width
    variable table_lengths
    variable table_vds
    variable table_vsb
    variable table_devices
    variable device_parameters

    set lines [list "* puctra tables, $process at $temp C" ".lib [kit_models] $process" ".temp $temp"]
    set saves {}
    set writes {}
    dict for {device model} $table_devices {
        lappend lines "Vg_$device g_$device 0 0" "Vd_$device d_$device 0 0" "Vb_$device b_$device 0 0"
        set index 0
        foreach length $table_lengths {
            incr index
            lappend lines "X${device}$index d_$device g_$device 0 b_$device $model W=$table_width L=$length nf=1 [diffusion]"
            set vectors [list v(d_$device) v(b_$device)]
            foreach parameter $device_parameters {
                lappend vectors [device_vector $device $index $parameter]
            }
            lappend saves {*}$vectors
            dict lappend writes $device "    wrdata ${device}_$index.txt [join $vectors]"
        }
    }
    lappend lines ".save [join $saves]" .control "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "set appendwrite" \
        "foreach vsb $table_vsb" "  alter Vb_nfet = -\$vsb" "  alter Vb_pfet = \$vsb" \
        "  foreach vds $table_vds" "    alter Vd_nfet = \$vds" "    alter Vd_pfet = -\$vds" \
        "    dc Vg_nfet 0 1.8 0.01" {*}[dict get $writes nfet] \
        "    dc Vg_pfet 0 -1.8 -0.01" {*}[dict get $writes pfet] \
        "  end" "end" .endc .end
    return $lines
}

# RAW SWEEPS TO TABLE ROWS
# The source's capacitance is split into its part to the gate and the rest, which add up to
# what the node sees with the gate held. The drain's column holds that whole, and cgd_w is
# the drain's charge per volt on the gate, which matters only where the gate moves. A diode
# ties gate and drain into one node, where the couplings between them drop out both ways and
# the drain overlap with them. The two couplings differ, since the kit's charge partition is
# nonreciprocal, so the diode's node gets a column of its own.
# wrdata writes the sweep voltage, then the drain and bulk voltages and the device parameters,
# with a line of names before each appended sweep.
proc puctra::sweep_rows {path length} {
    variable table_width
    variable device_parameters
    set width [expr {$table_width * 1e-6}]
    set twopi [expr {2 * acos(-1)}]
    set count [expr {3 + [llength $device_parameters]}]
    set rows {}
    foreach line [split [read_text $path "ngspice sweep"] \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {![llength $fields] || [lindex $fields 0] eq "v-sweep"} { continue }
        if {[llength $fields] != $count} { error "$path: '$line' does not parse" }
        foreach field $fields {
            if {![decimal $field]} { error "$path: '$line' does not parse" }
        }
        lassign $fields vg vd vb {*}$device_parameters
        set current [expr {abs($id)}]
        set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
        if {$current <= 0 || $gm <= 0 || $gds <= 0 || $gate <= 0} {
            error "$path: '$line' has no current, gm, gds or gate capacitance to divide by"
        }
        lappend rows [list $length [expr {abs($vg)}] [expr {abs($vd)}] [expr {abs($vb)}] \
            [expr {$current / $width}] [expr {$gm / $current}] [expr {$gmbs / $gm}] [expr {$gm / $gds}] \
            [expr {$gate / $width}] [expr {($cgso - $csg) / $width}] [expr {($cgdo - $cdg) / $width}] \
            [expr {($css + $csg + $capbs) / $width}] [expr {($cdd + $capbd + $cgdo) / $width}] \
            [expr {($cgg + $cgd + $cdg + $cdd + $capbd + $cgso + $cgbo) / $width}] \
            [expr {$gm / ($twopi * $gate)}]]
    }
    return $rows
}

proc puctra::write_table {path device process temp version rows} {
    variable table_columns
    variable table_devices
    set lines [list "# [dict get $table_devices $device] corner $process temperature $temp ngspice $version, written by puctra tables" \
        [join $table_columns ,]]
    foreach row $rows {
        lappend lines [join [lmap value $row { format %.6g $value }] ,]
    }
    write_text $path [join $lines \n]
}

proc puctra::build_tables {folder jobs} {
    variable table_corners
    variable table_devices
    variable table_lengths
    set version [ngspice_version]
    set decks {}
    foreach corner $table_corners {
        lassign $corner process temp
        set run [file join $folder run [corner_name $process $temp]]
        file delete -force $run
        file mkdir $run
        set deck [file join $run sweep.spice]
        write_text $deck [join [table_deck $process $temp] \n]
        lappend decks $deck
    }
    lassign [run_batch $decks $jobs] outputs seconds

    foreach corner $table_corners deck $decks {
        lassign $corner process temp
        foreach device [dict keys $table_devices] {
            set rows {}
            set index 0
            foreach length $table_lengths {
                incr index
                lappend rows {*}[sweep_rows [file join [file dirname $deck] ${device}_$index.txt] $length]
            }
            write_table [table_path $folder $device $process $temp] $device $process $temp $version $rows
        }
    }
    return [dict create runs [llength $decks] seconds $seconds]
}

# READING A TABLE
# Rows are grouped by L, VDS and VSB and sorted by VGS. Tables are read once per path.
proc puctra::read_table {path} {
    variable table_columns
    variable tables
    if {[info exists tables($path)]} { return $tables($path) }

    set text [read_text $path "gm/ID table"]
    set lines [split $text \n]
    if {![regexp {^# (\S+) corner (\S+) temperature (\S+) ngspice (\S+),} [lindex $lines 0] -> model process temp version]} {
        error "$path: the first line does not name the device, corner, temperature and ngspice version"
    }
    if {[lindex $lines 1] ne [join $table_columns ,]} {
        error "$path:2: the header is not [join $table_columns ,]"
    }
    set groups {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [split $line ,]
        if {[llength $fields] != [llength $table_columns]} { error "$path:$number: '$line' does not parse" }
        foreach field $fields {
            if {![decimal $field]} { error "$path:$number: '$line' does not parse" }
        }
        lassign $fields length vgs vds vsb
        dict lappend groups [list [expr {double($length)}] [expr {double($vds)}] [expr {double($vsb)}]] $fields
    }
    if {![dict size $groups]} { error "$path holds no rows" }
    set sizes [lmap rows [dict values $groups] { llength $rows }]
    if {[llength [lsort -unique $sizes]] != 1} { error "$path: the sweeps along VGS differ in length" }

    set sorted {}
    dict for {key rows} $groups {
        dict set sorted $key [lsort -real -index 1 $rows]
    }
    set axes {}
    foreach {axis position} {l 0 vds 1 vsb 2} {
        dict set axes $axis [lsort -real -unique [lmap key [dict keys $sorted] { lindex $key $position }]]
    }
    set product [expr {[llength [dict get $axes l]] * [llength [dict get $axes vds]] * [llength [dict get $axes vsb]]}]
    if {$product != [dict size $sorted]} { error "$path does not hold every L, VDS and VSB of its grid" }
    set table [dict create path $path model $model process $process temp $temp version $version \
        axes $axes groups $sorted]
    set tables($path) $table
    return $table
}

# LOOKUP
# A quantity at L, VDS and VSB where gm/ID or the current density id_w takes a value. Each of
# the eight surrounding grid nodes is solved along VGS, then the results are interpolated
# linearly in L, VDS and VSB. gm/gds is interpolated in its logarithm, since in weak inversion
# it grows about exponentially with VDS until the drain saturates, and a straight line between
# 0.1 V and 0.2 V would overstate it.
proc puctra::table_lookup {table quantity length vds vsb by value} {
    variable table_columns
    if {$quantity ni $table_columns} { error "the tables have no column $quantity" }
    if {$by ni {gm_id id_w}} { error "a lookup is by gm_id or id_w, not $by" }
    if {![decimal $value] || $value <= 0} { error "$by must be a positive number, not '$value'" }
    set scale [expr {$quantity eq "gm_gds" ? "log" : "linear"}]
    return [interpolate_nodes $table $length $vds $vsb [list puctra::solve_node $quantity $by $value] $scale]
}

# The highest gm/ID at which fT still meets a bound.
proc puctra::highest_gm_id {table length vds vsb ft_least} {
    if {![decimal $ft_least] || $ft_least <= 0} { error "the fT bound must be a positive number, not '$ft_least'" }
    return [interpolate_nodes $table $length $vds $vsb [list puctra::node_highest_gm_id $ft_least]]
}

proc puctra::interpolate_nodes {table length vds vsb solver {scale linear}} {
    set brackets {}
    foreach {axis value} [list l $length vds $vds vsb $vsb] {
        lappend brackets [bracket [dict get $table axes $axis] $value $axis [dict get $table path]]
    }
    lassign $brackets along_l along_vds along_vsb
    set total 0.0
    foreach {l_value l_weight} $along_l {
        foreach {vds_value vds_weight} $along_vds {
            foreach {vsb_value vsb_weight} $along_vsb {
                set weight [expr {$l_weight * $vds_weight * $vsb_weight}]
                if {$weight == 0} { continue }
                set rows [dict get $table groups [list $l_value $vds_value $vsb_value]]
                set value [{*}$solver $rows "L $l_value, VDS $vds_value, VSB $vsb_value"]
                if {$scale eq "log"} { set value [expr {log($value)}] }
                set total [expr {$total + $weight * $value}]
            }
        }
    }
    return [expr {$scale eq "log" ? exp($total) : $total}]
}

# The two grid values around a value, each with its linear weight.
proc puctra::bracket {grid value axis path} {
    if {![decimal $value]} { error "$axis '$value' is not a number" }
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low || $value > $high} {
        error "$axis $value is outside the swept range $low to $high of $path"
    }
    for {set index 1} {$index < [llength $grid]} {incr index} {
        set upper [lindex $grid $index]
        if {$value <= $upper} {
            set lower [lindex $grid $index-1]
            set fraction [expr {($value - $lower) / double($upper - $lower)}]
            return [list $lower [expr {1 - $fraction}] $upper $fraction]
        }
    }
    return [list $low 1.0]
}

# The physical branch of gm/ID runs from its peak in weak inversion up in VGS. Below the peak,
# leakage bends gm/ID down again, and a second solution there would mean nothing.
proc puctra::physical_branch {rows} {
    variable table_columns
    set column [lsearch -exact $table_columns gm_id]
    set peak 0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        if {[lindex $rows $index $column] > [lindex $rows $peak $column]} { set peak $index }
    }
    return [lrange $rows $peak end]
}

proc puctra::solve_node {quantity by value rows where} {
    variable table_columns
    set wanted [lsearch -exact $table_columns $quantity]
    set key [lsearch -exact $table_columns $by]
    set branch [physical_branch $rows]
    for {set index 1} {$index < [llength $branch]} {incr index} {
        set before [lindex $branch $index-1 $key]
        set after [lindex $branch $index $key]
        if {($value - $before) * ($value - $after) <= 0 && $before != $after} {
            if {$by eq "id_w"} {
                set fraction [expr {log($value / $before) / log($after / $before)}]
            } else {
                set fraction [expr {($value - $before) / double($after - $before)}]
            }
            set low [lindex $branch $index-1 $wanted]
            set high [lindex $branch $index $wanted]
            return [expr {$low + $fraction * ($high - $low)}]
        }
    }
    set first [lindex $branch 0 $key]
    set last [lindex $branch end $key]
    error [format "%s %s is outside the swept range %.4g to %.4g at %s" $by $value \
        [expr {min($first, $last)}] [expr {max($first, $last)}] $where]
}

proc puctra::node_highest_gm_id {ft_least rows where} {
    variable table_columns
    set ft [lsearch -exact $table_columns ft]
    set gm_id [lsearch -exact $table_columns gm_id]
    set best {}
    set branch [physical_branch $rows]
    for {set index 0} {$index < [llength $branch]} {incr index} {
        set row [lindex $branch $index]
        if {[lindex $row $ft] >= $ft_least} {
            set candidate [lindex $row $gm_id]
            if {$index > 0 && [lindex $branch $index-1 $ft] < $ft_least} {
                set previous [lindex $branch $index-1]
                set fraction [expr {($ft_least - [lindex $previous $ft]) / double([lindex $row $ft] - [lindex $previous $ft])}]
                set candidate [expr {[lindex $previous $gm_id] + $fraction * ($candidate - [lindex $previous $gm_id])}]
            }
            if {$best eq "" || $candidate > $best} { set best $candidate }
        }
    }
    if {$best eq ""} { error "no bias at $where reaches fT of $ft_least Hz" }
    return $best
}

# SECOND METHOD
# One device at a looked-up bias, in an ngspice run of its own. gm and gds come from AC
# currents at 1 kHz and the gate capacitance from the gate current, so the check does not
# reuse the parameters that the sweep recorded.
proc puctra::single_device_deck {device process temp length vgs vds vsb} {
    variable table_width
    variable table_devices
    set model [dict get $table_devices $device]
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    return [list "* puctra tables, second method for $device at $process, $temp C" \
        ".lib [kit_models] $process" ".temp $temp" \
        "Vg g 0 dc [expr {$sign * $vgs}] ac 1" "Vd d 0 dc [expr {$sign * $vds}] ac 0" \
        "Vb b 0 [expr {-$sign * $vsb}]" \
        "Xdevice d g 0 b $model W=$table_width L=$length nf=1 [diffusion]" \
        .control "set num_threads=1" op \
        "let current = abs(i(Vd))" "print current" \
        "ac lin 1 1k 1k" \
        "let gm = abs(real(i(Vd)))" "let cgg = abs(imag(i(Vg))) / (2 * pi * 1k)" "print gm cgg" \
        "alter Vg ac = 0" "alter Vd ac = 1" "ac lin 1 1k 1k" \
        "let gds = abs(real(i(Vd)))" "print gds" .endc .end]
}

proc puctra::second_method_points {} {
    return {
        nfet {length 1 vds 0.9 vsb 0 current 51e-9}
        pfet {length 4 vds 0.9 vsb 0 current 282e-9}
    }
}

proc puctra::compare_table {what simulated table_value {tolerance 0.02}} {
    set ratio [expr {double($table_value) / $simulated}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "%s from the table is %.4f times the single-device run, outside %.0f%%" \
            $what $ratio [expr {$tolerance * 100}]]
    }
    return $ratio
}

proc puctra::second_method {folder jobs} {
    variable table_width
    variable table_corners
    set decks {}
    set cases {}
    foreach corner $table_corners {
        lassign $corner process temp
        dict for {device point} [second_method_points] {
            dict with point {}
            set table [read_table [table_path $folder $device $process $temp]]
            set density [expr {$current / ($table_width * 1e-6)}]
            set expected {}
            foreach quantity {vgs gm_id gm_gds cgg_w ft} {
                dict set expected $quantity [table_lookup $table $quantity $length $vds $vsb id_w $density]
            }
            set run [file join $folder run second_[corner_name $process $temp]_$device]
            file mkdir $run
            set deck [file join $run device.spice]
            write_text $deck [join [single_device_deck $device $process $temp $length \
                [format %.6f [dict get $expected vgs]] $vds $vsb] \n]
            lappend decks $deck
            lappend cases [list $device $process $temp $expected]
        }
    }
    lassign [run_batch $decks $jobs] outputs seconds

    set lines {}
    foreach case $cases output $outputs {
        lassign $case device process temp expected
        set values [printed_values $output]
        set current [printed $values current]
        set gm [printed $values gm]
        set gds [printed $values gds]
        set cgg [printed $values cgg]
        set ft [expr {$gm / (2 * acos(-1) * $cgg)}]
        set ratios [list \
            [compare_table "$device $process $temp C gm/ID" [expr {$gm / $current}] [dict get $expected gm_id]] \
            [compare_table "$device $process $temp C gm/gds" [expr {$gm / $gds}] [dict get $expected gm_gds]] \
            [compare_table "$device $process $temp C Cgg" [expr {$cgg / ($table_width * 1e-6)}] [dict get $expected cgg_w]] \
            [compare_table "$device $process $temp C fT" $ft [dict get $expected ft]]]
        lappend lines [format "%s %s %s C at %.0f nA: table over single device, gm/ID %.4f, gm/gds %.4f, Cgg %.4f, fT %.4f" \
            $device $process $temp [expr {$current * 1e9}] {*}$ratios]
    }
    return [list $lines $seconds [llength $decks]]
}

# HAND CHECK
# The plan's probe values at tt, 27 C. The nfet is the input device, and the pfet the folding
# source, whose ro falls eightfold from VSD 0.9 V to 0.25 V.
proc puctra::hand_check {folder} {
    variable table_width
    set width [expr {$table_width * 1e-6}]
    set nfet [read_table [table_path $folder nfet tt 27]]
    set pfet [read_table [table_path $folder pfet tt 27]]
    set density [expr {51e-9 / $width}]
    set gm_id [table_lookup $nfet gm_id 1 0.9 0 id_w $density]
    set vgs [table_lookup $nfet vgs 1 0.9 0 id_w $density]
    set ro {}
    foreach vsd {0.9 0.25} {
        set density [expr {282e-9 / $width}]
        set gain [table_lookup $pfet gm_gds 4 $vsd 0 id_w $density]
        set ratio [table_lookup $pfet gm_id 4 $vsd 0 id_w $density]
        dict set ro $vsd [expr {$gain / ($ratio * 282e-9)}]
    }
    return [check_hand_values $gm_id $vgs [dict get $ro 0.9] [dict get $ro 0.25]]
}

proc puctra::check_hand_values {gm_id vgs ro_high ro_low} {
    set misses {}
    if {abs($gm_id / 24.4 - 1) > 0.05} { lappend misses [format "nfet gm/ID %.2f is not within 5%% of 24.4" $gm_id] }
    if {abs($vgs - 0.48) > 0.03} { lappend misses [format "nfet VGS %.3f V is not within 30 mV of 0.48 V" $vgs] }
    if {abs($ro_high / 361e6 - 1) > 0.25} {
        lappend misses [format "pfet ro %.0f Mohm at VSD 0.9 V is not within 25%% of 361 Mohm" [expr {$ro_high / 1e6}]]
    }
    if {abs($ro_low / 42e6 - 1) > 0.25} {
        lappend misses [format "pfet ro %.1f Mohm at VSD 0.25 V is not within 25%% of 42 Mohm" [expr {$ro_low / 1e6}]]
    }
    if {[llength $misses]} { error "hand check at tt, 27 C: [join $misses {; }]" }
    return [list \
        [format "nfet W 2 um, L 1 um, 51 nA at tt, 27 C: gm/ID %.2f per volt (hand 24.4), VGS %.3f V (hand 0.48 V)" $gm_id $vgs] \
        [format "pfet W 2 um, L 4 um, 282 nA at tt, 27 C: ro %.0f Mohm at VSD 0.9 V (hand 361), %.1f Mohm at 0.25 V (hand 42)" \
            [expr {$ro_high / 1e6}] [expr {$ro_low / 1e6}]]]
}

# SUMMARY
proc puctra::tables_summary {folder} {
    variable table_width
    variable table_corners
    set width [expr {$table_width * 1e-6}]
    set lines {}
    foreach corner $table_corners {
        lassign $corner process temp
        set pfet [read_table [table_path $folder pfet $process $temp]]
        set nfet [read_table [table_path $folder nfet $process $temp]]
        set plateau [lmap current {20e-9 50e-9 100e-9 200e-9} {
            format %.1f [table_lookup $pfet gm_id 0.5 0.9 0 id_w [expr {$current / $width}]]
        }]
        lappend lines [format "%s %s C: pfet L 0.5 um gm/ID at 20, 50, 100 and 200 nA per 2 um: %s; nfet L 1 um gm/ID at 51 nA: %.2f" \
            $process $temp [join $plateau {, }] [table_lookup $nfet gm_id 1 0.9 0 id_w [expr {51e-9 / $width}]]]
    }
    return $lines
}

# COMMAND
proc puctra::tables_report {folder jobs} {
    file mkdir $folder
    set built [build_tables $folder $jobs]
    lassign [second_method $folder $jobs] lines seconds runs
    set seconds [expr {$seconds + [dict get $built seconds]}]
    set runs [expr {$runs + [dict get $built runs]}]
    return [list [format "%d ngspice runs, %.2f core-minutes" $runs [expr {$seconds / 60}]] \
        {*}$lines {*}[hand_check $folder]]
}

# The range of gm/ID or id_w that a lookup at L, VDS and VSB can solve, over every grid node
# that it interpolates between.
proc puctra::table_span {table length vds vsb by} {
    variable table_columns
    set column [lsearch -exact $table_columns $by]
    set low -Inf
    set high Inf
    set brackets {}
    foreach {axis value} [list l $length vds $vds vsb $vsb] {
        lappend brackets [bracket [dict get $table axes $axis] $value $axis [dict get $table path]]
    }
    lassign $brackets along_l along_vds along_vsb
    foreach {l_value l_weight} $along_l {
        foreach {vds_value vds_weight} $along_vds {
            foreach {vsb_value vsb_weight} $along_vsb {
                if {$l_weight * $vds_weight * $vsb_weight == 0} { continue }
                set values [lmap row [physical_branch [dict get $table groups [list $l_value $vds_value $vsb_value]]] {
                    lindex $row $column
                }]
                set low [expr {max($low, [tcl::mathfunc::min {*}$values])}]
                set high [expr {min($high, [tcl::mathfunc::max {*}$values])}]
            }
        }
    }
    return [list $low $high]
}
