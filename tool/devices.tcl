# BUILT NETLISTS AGAINST THE SIZES
# xschem takes a child cell from the first folder of its library path that holds it, so a netlist
# can quietly embed cells of another build. Every device of every cell is therefore held to the
# sizes file that the build was made from.
proc puctra::sized_devices {sizes_path cell} {
    variable cell_devices
    variable ota_stacks
    variable load_nodes
    variable resonator_cells
    set expected {}

    if {$cell eq "puctra_resonator"} {
        foreach {instance child x y pins} $resonator_cells {
            dict set expected $instance [dict create model $child]
        }
        return $expected
    }

    if {$cell eq "puctra_loads"} {
        lassign [load_size [read_sizes $sizes_path puctra_load]] unit count
        foreach node $load_nodes {
            for {set index 1} {$index <= $count} {incr index} {
                dict set expected XCload_$node$index [dict create model sky130_fd_pr__[dict get $unit model] \
                    w [dict get $unit w] l [dict get $unit l] m 1]
            }
        }
        return $expected
    }

    if {![dict exists $cell_devices $cell]} { error "$cell is not a cell that puctra views draws" }
    set table [dict get $cell_devices $cell]
    variable $table
    set sizes [read_sizes $sizes_path $cell]
    foreach {name key x y drain gate source body} [set $table] {
        dict set expected X$name [sized_device [device_size $sizes $cell $key {model w l m}]]
    }
    if {$cell eq "puctra_ota"} {
        foreach {key prefix inner gate rail top row grows} $ota_stacks {
            set size [device_size $sizes $cell $key {model w l m series}]
            for {set step 1} {$step <= [dict get $size series]} {incr step} {
                dict set expected X$prefix$step [sized_device $size]
            }
        }
    }
    return $expected
}

proc puctra::sized_device {size} {
    return [dict create model sky130_fd_pr__[dict get $size model] w [dict get $size w] l [dict get $size l] \
        m [dict get $size m]]
}

# Instance lines of each subcircuit, in the netlist's order.
proc puctra::netlist_subcircuits {path} {
    set cells {}
    set cell ""
    foreach line [spice_lines $path] {
        regexp {^(\S+)} $line -> first
        switch -glob -- [string tolower $first] {
            .subckt {
                set name [lindex [regexp -all -inline {\S+} $line] 1]
                if {$cell ne ""} { error "$path: .subckt $name opens inside $cell" }
                if {$name eq ""} { error "$path: a .subckt line names no cell" }
                if {[dict exists $cells $name]} { error "$path holds $name twice" }
                set cell $name
                dict set cells $cell {}
            }
            .ends {
                if {$cell eq ""} { error "$path: .ends outside any subcircuit" }
                set cell ""
            }
            x* {
                if {$cell eq ""} { error "$path: '[string range $line 0 40]' stands outside any subcircuit" }
                dict lappend cells $cell $line
            }
            .end {}
            default { error "$path: '[string range $line 0 40]' does not parse as a line of a cell netlist" }
        }
    }
    if {$cell ne ""} { error "$path: $cell has no .ends" }
    return $cells
}

# Name, model and the sizes of one instance line. Quoted expressions such as ad='...' hold
# spaces, so the sizes are taken by their own names and not by splitting the line.
proc puctra::instance_fields {line} {
    set positional {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} { break }
        lappend positional $word
    }
    if {[llength $positional] < 3} { error "'[string range $line 0 40]' names no model" }
    set fields [dict create name [lindex $positional 0] model [lindex $positional end]]
    foreach {key field} {W w L l m m mult mult} {
        if {[regexp -nocase "(?:^|\\s)$key=(\\S+)" $line -> value]} {
            if {[catch {spice_number $value} number]} {
                error "[lindex $positional 0] has $key=$value, which is not a number"
            }
            dict set fields $field $number
        }
    }
    return $fields
}

proc puctra::same_size {netlist sized} {
    return [expr {abs($netlist - $sized) <= 1e-6 * abs($sized)}]
}

# The differences of one instance from its sizes, each as a phrase.
proc puctra::device_differences {fields sized} {
    set differences {}
    if {[dict get $fields model] ne [dict get $sized model]} {
        lappend differences "model [dict get $fields model], and the sizes give [dict get $sized model]"
    }
    if {![dict exists $sized w]} { return $differences }

    foreach {field label} {w W l L m m} {
        if {![dict exists $fields $field]} {
            lappend differences "no $label"
        } elseif {![same_size [dict get $fields $field] [dict get $sized $field]]} {
            lappend differences "$label [format %g [dict get $fields $field]], and the sizes give [dict get $sized $field]"
        }
    }
    if {[dict exists $fields mult] && ![same_size [dict get $fields mult] [dict get $sized m]]} {
        lappend differences "mult [format %g [dict get $fields mult]], and the sizes give [dict get $sized m]"
    }
    return $differences
}

# A stack whose length differs is named once by its count, so that its missing or extra
# devices are not listed one by one as well.
proc puctra::cell_differences {cell lines expected} {
    variable ota_stacks
    set found {}
    foreach line $lines {
        set fields [instance_fields $line]
        dict set found [dict get $fields name] $fields
    }

    set differences {}
    set skipped {}
    if {$cell eq "puctra_ota"} {
        foreach {key prefix inner gate rail top row grows} $ota_stacks {
            set drawn [llength [lsearch -all -regexp [dict keys $found] "^X$prefix\[0-9\]+\$"]]
            set sized [llength [lsearch -all -regexp [dict keys $expected] "^X$prefix\[0-9\]+\$"]]
            if {$drawn != $sized} {
                lappend differences "$cell has $drawn devices of $key in series, and the sizes give $sized"
                lappend skipped "^X$prefix\[0-9\]+\$"
            }
        }
    }
    set stacked [expr {[llength $skipped] ? [join $skipped |] : {^$}}]

    dict for {name sized} $expected {
        if {![dict exists $found $name]} {
            if {![regexp $stacked $name]} { lappend differences "$cell has no $name" }
            continue
        }
        foreach difference [device_differences [dict get $found $name] $sized] {
            lappend differences "$cell $name has $difference"
        }
    }
    dict for {name fields} $found {
        if {![dict exists $expected $name] && ![regexp $stacked $name]} {
            lappend differences "$cell has $name, which the sizes do not give"
        }
    }
    return $differences
}

# The netlist's first subcircuit is its cell, and the resonator embeds the cells it places.
proc puctra::check_devices {netlist sizes_path} {
    variable resonator_cells
    set subcircuits [netlist_subcircuits $netlist]
    if {![dict size $subcircuits]} { error "$netlist holds no subcircuit" }

    set top [lindex [dict keys $subcircuits] 0]
    set cells [list $top]
    if {$top eq "puctra_resonator"} {
        foreach {instance child x y pins} $resonator_cells {
            if {$child ni $cells} { lappend cells $child }
        }
    }

    set differences {}
    set count 0
    foreach cell $cells {
        if {![dict exists $subcircuits $cell]} {
            lappend differences "$netlist holds no subcircuit $cell"
            continue
        }
        set expected [sized_devices $sizes_path $cell]
        lappend differences {*}[cell_differences $cell [dict get $subcircuits $cell] $expected]
        incr count [dict size $expected]
    }
    if {[llength $differences]} {
        error "$netlist does not hold the sizes of $sizes_path:\n  [join $differences "\n  "]"
    }
    set named [expr {[llength $cells] > 1 ? "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end]" : $cells}]
    return "$netlist: the $count instances of $named match $sizes_path"
}
