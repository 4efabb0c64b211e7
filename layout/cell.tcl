set layout_dir [file dirname [file normalize [info script]]]
foreach part {draw patterns rows routing} {
    source [file join $layout_dir $part.tcl]
}

# SIZES
# make names the build's sizes and the GDS to write, so that a generator serves any build folder.

foreach name {PUCTRA_SIZES PUCTRA_GDS} {
    if {![info exists env($name)]} {
        error "$name is not set, and make gds sets it"
    }
}
source $env(PUCTRA_SIZES)

proc start_cell {sizes_name} {
    global device_sizes
    upvar #0 $sizes_name sizes
    if {![info exists sizes]} {
        error "$::env(PUCTRA_SIZES) does not set $sizes_name"
    }
    set device_sizes $sizes
    drc off
    units microns
}

# REGIONS
# NMOS devices sit in p+ tap on vss and PMOS devices in an n-well ringed by n+ tap on vdd.

set supplies {vdd vss}
set regions {
    nmos {net vss tap psd contact psc}
    pmos {net vdd tap nsd contact nsc well nwell}
}

# UNITS
# A unit is {key nets...}, and its count is the m of its key in the sizes.

proc count {key} {
    global device_sizes
    dict get $device_sizes $key m
}

proc copies {unit} {
    lrepeat [count [lindex $unit 0]] $unit
}

proc copies_of {units} {
    concat {*}[lmap unit $units {copies $unit}]
}

proc counted {args} {
    concat {*}[lmap unit $args {list $unit [count [lindex $unit 0]]}]
}

# A dummy at each end of a gate band gets a gate column of its own on the rail, since a unit
# on the band would keep the band's gate and LVS would count it as a device. It stands one
# item gap off the band rather than one unit gap.
proc dummy_ended {item gate column units dummy} {
    set rail [lindex $dummy 1]
    list [list run ${item}_left $rail $column [list $dummy]] \
        [list run $item $gate $column $units] \
        [list run ${item}_right $rail $column [list $dummy]]
}

# Units of a pair each on a gate of their own, one band item a unit.
# units {key gate top bottom}
proc gated_units {item column units} {
    set items {}
    foreach unit $units {
        lassign $unit key gate top bottom
        lappend items [list run ${item}_[llength $items] $gate $column [list [list $key $top $bottom]]]
    }
    return $items
}

# PLACEMENT

proc place_row {name x} {
    global rows
    dict set rows($name) x $x
}

proc row_middle {name} {
    global rows
    expr {[dict get $rows($name) x] + ([dict get $rows($name) left] + [dict get $rows($name) right]) / 2}
}

# Put each row's middle on x.
proc centre_rows {names x} {
    global rows
    foreach name $names {
        place_row $name [expr {$x - ([dict get $rows($name) left] + [dict get $rows($name) right]) / 2}]
    }
}

# WRITING
# order: nets routed first

proc write_cell {name order} {
    global env
    cellname create $name
    load $name
    route_and_draw $order
    select top cell
    puts "$name: [box width] x [box height] um"
    gds write $env(PUCTRA_GDS)
    write_ports $name $env(PUCTRA_GDS)
    quit -noprompt
}
