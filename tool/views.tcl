# PUCTRA_OTA SCHEMATIC
namespace eval puctra {
    variable schematic_version "xschem version=3.4.5 file_version=1.2"
    # ports in the symbol's order
    variable ota_pins {iopin vdd iopin vss ipin ibias ipin vcm ipin inp ipin inn opin outp opin outn}

    # Every device of puctra_ota but the level stacks, in the schematic's order.
    # name                key          x     y     drain      gate       source     body
    variable ota_devices {
        Mreference        reference    0     280   ibias      ibias      vss        vss
        Mtail             tail         260   280   tail       ibias      vss        vss
        Msink_a           sink         520   280   sink_a     ibias      vss        vss
        Msink_b           sink         780   280   sink_b     ibias      vss        vss
        Mcm_a             cm_control   1040  280   sink_a     vcmfb      vss        vss
        Mcm_b             cm_control   1300  280   sink_b     vcmfb      vss        vss
        Mvbp_feed         vbp_feed     1560  280   vbp        ibias      vss        vss
        Mvcasp_feed       vcasp_feed   1820  280   vcasp      ibias      vss        vss
        Mcmfb_tail_a      cmfb_tail    2080  280   cm_tail_a  ibias      vss        vss
        Mcmfb_tail_b      cmfb_tail    2340  280   cm_tail_b  ibias      vss        vss
        Mcmfb_diode       cmfb_diode   2600  280   vcmfb      vcmfb      vss        vss
        M1a               input        0     60    fold_a     inp        tail       vss
        M1b               input        260   60    fold_b     inn        tail       vss
        M5a               cascode_n    520   60    outn       vcasn      sink_a     vss
        M5b               cascode_n    780   60    outp       vcasn      sink_b     vss
        M5r               replica_n    1040  60    vcasn      vcasn      replica_n  vss
        Mcmfb_in1         cmfb_input   1560  60    cm_sense   outp       cm_tail_a  vss
        Mcmfb_in2         cmfb_input   1820  60    cm_ref     vcm        cm_tail_a  vss
        Mcmfb_in3         cmfb_input   2080  60    cm_sense   outn       cm_tail_b  vss
        Mcmfb_in4         cmfb_input   2340  60    cm_ref     vcm        cm_tail_b  vss
        M3d               fold_diode   0     -600  vbp        vbp        vdd        vdd
        M3a               fold         260   -600  fold_a     vbp        vdd        vdd
        M3b               fold         520   -600  fold_b     vbp        vdd        vdd
        Mvcasn_feed       vcasn_feed   780   -600  vcasn      vbp        vdd        vdd
        Mcmfb_load_sense  cmfb_load    2080  -600  cm_sense   cm_sense   vdd        vdd
        Mcmfb_load_ref    cmfb_load    2340  -600  cm_ref     cm_ref     vdd        vdd
        Mcmfb_mirror      cmfb_load    2600  -600  vcmfb      cm_sense   vdd        vdd
        M4a               cascode_p    260   -380  outn       vcasp      fold_a     vdd
        M4b               cascode_p    520   -380  outp       vcasp      fold_b     vdd
        M4r               replica_p    1040  -380  vcasp      vcasp      replica_p  vdd
    }

    # Each stack climbs from its rail to the replica's source, all gates on one net.
    # key         prefix     inner    gate   rail  top        row   grows
    variable ota_stacks {
        level_p   Mlevel_p   stack_p  vcasp  vdd   replica_p  -600  upward
        level_n   Mlevel_n   stack_n  vcasn  vss   replica_n  500   downward
    }
}

# SIZES
proc puctra::read_sizes {path} {
    set sizes [read_setting $path "sizes file" puctra_ota_sizes]
    if {[catch {dict size $sizes}]} { error "puctra_ota_sizes in $path is not a dict" }
    return $sizes
}

proc puctra::device_size {sizes key fields} {
    if {![dict exists $sizes $key]} { error "puctra_ota_sizes has no $key" }
    set size [dict get $sizes $key]
    if {[catch {dict size $size}]} { error "$key in puctra_ota_sizes is not a dict" }
    foreach field $fields {
        if {![dict exists $size $field]} { error "$key in puctra_ota_sizes has no $field" }
        set value [dict get $size $field]
        if {$field in {w l} && ![positive $value]} {
            error "$key in puctra_ota_sizes has $field '$value', not a positive number"
        }
        if {$field in {m series} && ![regexp {^[1-9][0-9]*$} $value]} {
            error "$key in puctra_ota_sizes has $field '$value', not a count"
        }
    }
    return $size
}

# DRAWING
# The kit symbols have the drain on top for an nfet and at the bottom for a pfet.
proc puctra::device_text {name x y size drain gate source body label} {
    set polarity [dict get {vss nfet vdd pfet} $body]
    set model [dict get $size model]
    if {![string match ${polarity}_* $model]} {
        error "$name has its body on $body, so its model must be ${polarity}_*, not $model"
    }
    set down [expr {$polarity eq "nfet" ? -30 : 30}]
    set lines [list "C {sky130_fd_pr/$model.sym} $x $y 0 0 \{name=$name" \
        "W=[dict get $size w]" "L=[dict get $size l]" nf=1 "mult=[dict get $size m]" \
        {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
        {as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
        {nrd="'0.29 / W'" nrs="'0.29 / W'"} \
        "sa=0 sb=0 sd=0" model=$model spiceprefix=X "\}"]
    set pins [list [expr {$x + 20}] [expr {$y + $down}] 2 $drain [expr {$x - 20}] $y 0 $gate \
        [expr {$x + 20}] [expr {$y - $down}] 2 $source [expr {$x + 20}] $y 2 $body]
    foreach {pin_x pin_y rotation net} $pins {
        lappend lines "C {devices/lab_pin.sym} $pin_x $pin_y $rotation 0 {name=l[incr label] lab=$net}"
    }
    return [list $lines $label]
}

# A stack fills rows of up to four from its bottom row up, half of it in each of two rows while
# it holds eight or fewer. The p stack's rows go up from the folding source row and the n
# stack's rows down from under the bias row, so that a longer stack runs into no other device.
proc puctra::stack_places {count row grows} {
    set width [expr {min(4, ($count + 1) / 2)}]
    set rows [expr {($count + $width - 1) / $width}]
    set bottom [expr {$grows eq "upward" ? $row : $row + 220 * ($rows - 1)}]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        lappend places [expr {1040 + 260 * ($index % $width)}] [expr {$bottom - 220 * ($index / $width)}]
    }
    return $places
}

proc puctra::ota_schematic {sizes} {
    variable schematic_version
    variable ota_pins
    variable ota_devices
    variable ota_stacks

    set lines [list "v {$schematic_version written by puctra views}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set index 0
    foreach {kind net} $ota_pins {
        lappend lines "C {devices/$kind.sym} -300 [expr {-600 + 40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }

    set label 0
    foreach {name key x y drain gate source body} $ota_devices {
        set size [device_size $sizes $key {model w l m}]
        lassign [device_text $name $x $y $size $drain $gate $source $body $label] text label
        lappend lines {*}$text
    }

    foreach {key prefix inner gate rail top row grows} $ota_stacks {
        set size [device_size $sizes $key {model w l m series}]
        set count [dict get $size series]
        set step 0
        foreach {x y} [stack_places $count $row $grows] {
            incr step
            set source [expr {$step == 1 ? $rail : "$inner[expr {$step - 1}]"}]
            set drain [expr {$step == $count ? $top : "$inner$step"}]
            lassign [device_text $prefix$step $x $y $size $drain $gate $source $rail $label] text label
            lappend lines {*}$text
        }
    }
    return [join $lines \n]
}

# COMMAND
proc puctra::views_report {sizes_path folder} {
    set sizes [read_sizes $sizes_path]
    if {[catch {ota_schematic $sizes} text]} { error "$sizes_path: $text" }
    file mkdir $folder
    set path [file join $folder puctra_ota.sch]
    write_text $path $text
    set devices [regexp -all -line {^C \{sky130_fd_pr/} $text]
    return [format "%s: %d devices, level_p %d and level_n %d in series" $path $devices \
        [dict get $sizes level_p series] [dict get $sizes level_n series]]
}
