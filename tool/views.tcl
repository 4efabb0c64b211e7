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
        Mcmfb_mirror      cmfb_mirror  2600  -600  vcmfb      cm_sense   vdd        vdd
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

# PUCTRA_BIAS, PUCTRA_GQ, PUCTRA_LOADS AND PUCTRA_RESONATOR SCHEMATICS
namespace eval puctra {
    variable bias_pins {iopin vdd iopin vss ipin ibias opin pbias opin ref_a opin ref_b opin ref_gq}

    # name       key           x     y     drain      gate       source     body
    variable bias_devices {
        Mdiode       diode         0     280   ibias      ibias      vss        vss
        Mmirror      mirror        260   280   pbias      ibias      vss        vss
        Mpdiode      pdiode        0     -200  pbias      pbias      vdd        vdd
        Mref_a       reference     260   -200  ref_a      pbias      vdd        vdd
        Mref_b       reference     520   -200  ref_b      pbias      vdd        vdd
        Mref_gq      gq_reference  780   -200  ref_gq     pbias      vdd        vdd
    }

    variable gq_pins {iopin vdd iopin vss ipin ref ipin pbias ipin inp ipin inn opin outp opin outn}

    # name       key           x     y     drain      gate       source     body
    variable gq_devices {
        Mdiode       diode         0     280   ref        ref        vss        vss
        Mtail_in     tail          260   280   tail_in    ref        vss        vss
        Mtail_damp   tail          520   280   tail_damp  ref        vss        vss
        Min_a        input         0     60    outn       inp        tail_in    vss
        Min_b        input         260   60    outp       inn        tail_in    vss
        Mdamp_a      damping       520   60    outp       outp       tail_damp  vss
        Mdamp_b      damping       780   60    outn       outn       tail_damp  vss
        Msource_p    source        0     -200  outp       pbias      vdd        vdd
        Msource_n    source        260   -200  outn       pbias      vdd        vdd
    }

    variable loads_pins {iopin vss iopin outp iopin outn iopin b_p iopin b_n}
    variable load_nodes {outp outn b_p b_n}

    # The resonator's labels must land on the pins of the symbols that xschem will place, so the
    # tool takes the pin points from our committed symbols.
    variable symbol_folder [file join [file dirname $root] xschem]
    variable resonator_pins {iopin vdd iopin vss ipin ibias ipin vcm ipin inp ipin inn opin outp opin outn}

    # Node pair A is outp and outn, node pair B is b_p and b_n, and OTA2 drives B crossed.
    # name     symbol       x     y     pins, a bare pin on the net of its own name
    variable resonator_cells {
        Xbias    puctra_bias  0     -400  {vdd vss ibias pbias ref_a ref_b ref_gq}
        Xgq      puctra_gq    0     0     {vdd vss ref=ref_gq pbias inp inn outp outn}
        Xota1    puctra_ota   500   -400  {vdd vss ibias=ref_a vcm inp=b_p inn=b_n outp outn}
        Xota2    puctra_ota   500   0     {vdd vss ibias=ref_b vcm inp=outp inn=outn outp=b_n outn=b_p}
        Xloads   puctra_loads 0     400   {vss outp outn b_p b_n}
    }
}

# SIZES
proc puctra::read_sizes {path cell} {
    set sizes [read_setting $path "sizes file" ${cell}_sizes]
    if {[catch {dict size $sizes}]} { error "${cell}_sizes in $path is not a dict" }
    return $sizes
}

proc puctra::device_size {sizes cell key fields} {
    set name ${cell}_sizes
    if {![dict exists $sizes $key]} { error "$name has no $key" }
    set size [dict get $sizes $key]
    if {[catch {dict size $size}]} { error "$key in $name is not a dict" }
    foreach field $fields {
        if {![dict exists $size $field]} { error "$key in $name has no $field" }
        set value [dict get $size $field]
        if {$field in {w l} && ![positive $value]} {
            error "$key in $name has $field '$value', not a positive number"
        }
        if {$field in {m series} && ![regexp {^[1-9][0-9]*$} $value]} {
            error "$key in $name has $field '$value', not a count"
        }
    }
    if {"model" in $fields && "w" in $fields && "l" in $fields} { check_kit_size $cell $key $size }
    return $size
}

proc puctra::load_size {loads} {
    set unit [device_size $loads puctra_load unit {model w l}]
    if {![string match cap_mim_* [dict get $unit model]]} {
        error "unit in puctra_load_sizes has model '[dict get $unit model]', not a MiM capacitor"
    }
    if {![dict exists $loads count]} { error "puctra_load_sizes has no count" }
    set count [dict get $loads count]
    if {![regexp {^[1-9][0-9]*$} $count]} { error "count in puctra_load_sizes is '$count', not a count" }
    return [list $unit $count]
}

# KIT LIMITS
# A size is compared in um with the bin edges, which the kit gives in metres, and 2.02E-5 m is
# not exactly 20.2 um in binary. The edges therefore get a relative tolerance.
namespace eval puctra {
    variable kit_tolerance 5e-6
    variable kit_bins {}
    variable kit_envelopes {}
}

# The continuous FET models of the library that the tool simulates with.
proc puctra::fet_models {} {
    return [file join [file dirname [kit_models]] continuous models_fet.spice]
}

# The .model statements of each subcircuit of a models file, read once a command.
proc puctra::model_bins {path} {
    variable kit_bins
    if {[dict exists $kit_bins $path]} { return [dict get $kit_bins $path] }
    set bins {}
    set subckt ""
    foreach line [spice_lines $path "the kit's FET models"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt [string tolower $name]
            dict set bins $subckt {}
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set subckt ""
        } elseif {$subckt ne "" && [regexp -nocase {^\.model\s} $line]} {
            dict lappend bins $subckt $line
        }
    }
    dict set kit_bins $path $bins
    return $bins
}

# The least and greatest L and W in um that the bins of one model cover.
proc puctra::model_envelope {path model} {
    variable kit_envelopes
    set model [string tolower $model]
    if {[dict exists $kit_envelopes $path $model]} { return [dict get $kit_envelopes $path $model] }
    set bins [model_bins $path]
    if {![dict exists $bins $model]} { error "$path has no subcircuit $model" }

    set ranges {}
    foreach line [dict get $bins $model] {
        regexp -nocase {^\.model\s+(\S+)} $line -> name
        set range {}
        foreach bound {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$bound\\s*=\\s*(\\S+)" $line -> value]} {
                error "$path: bin $name of $model has no $bound"
            }
            if {[catch {spice_number $value} metres]} {
                error "$path: bin $name of $model has $bound '$value', not a number"
            }
            lappend range [expr {$metres * 1e6}]
        }
        lassign $range lmin lmax wmin wmax
        if {$lmin >= $lmax || $wmin >= $wmax} { error "$path: bin $name of $model covers no size" }
        lappend ranges $range
    }
    if {![llength $ranges]} { error "$path: $model has no bins" }

    set envelope [tiled_envelope $path $model $ranges]
    dict set kit_envelopes $path $model $envelope
    return $envelope
}

# The bins must tile their envelope, since a size in a gap passes the envelope and then finds no
# bin in ngspice. Every bin edge cuts the envelope into a grid whose cells each lie wholly inside
# a bin or outside all of them, so the centre of each cell is tested.
proc puctra::tiled_envelope {path model ranges} {
    set lengths [bin_edges [concat {*}[lmap range $ranges { lrange $range 0 1 }]]]
    set widths [bin_edges [concat {*}[lmap range $ranges { lrange $range 2 3 }]]]
    foreach l_low [lrange $lengths 0 end-1] l_high [lrange $lengths 1 end] {
        foreach w_low [lrange $widths 0 end-1] w_high [lrange $widths 1 end] {
            set l [expr {($l_low + $l_high) / 2}]
            set w [expr {($w_low + $w_high) / 2}]
            set covered 0
            foreach range $ranges {
                lassign $range lmin lmax wmin wmax
                if {$lmin <= $l && $l <= $lmax && $wmin <= $w && $w <= $wmax} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                error [format "%s: no bin of %s covers L %g to %g um at W %g to %g um" \
                    $path $model $l_low $l_high $w_low $w_high]
            }
        }
    }
    return [dict create l [list [lindex $lengths 0] [lindex $lengths end]] w [list [lindex $widths 0] [lindex $widths end]]]
}

# Distinct edges in rising order, where edges within the tolerance are one.
proc puctra::bin_edges {values} {
    variable kit_tolerance
    set edges {}
    foreach value [lsort -real $values] {
        if {![llength $edges] || $value > [lindex $edges end] * (1 + $kit_tolerance)} { lappend edges $value }
    }
    return $edges
}

# A FET's W and L must lie in the envelope of its model's bins. The kit's MiM model states no W
# or L range, so the load unit is not held to one.
proc puctra::check_kit_size {cell key size} {
    variable kit_tolerance
    set model [dict get $size model]
    if {![string match {[np]fet_*} $model]} { return }
    set envelope [model_envelope [fet_models] sky130_fd_pr__$model]
    foreach {field name} {l L w W} {
        set value [dict get $size $field]
        lassign [dict get $envelope $field] least greatest
        if {$value < $least * (1 - $kit_tolerance)} {
            error [format "%s %s has %s %s um, under the least %s of %g um in the kit's sky130_fd_pr__%s" \
                $cell $key $name $value $name $least $model]
        }
        if {$value > $greatest * (1 + $kit_tolerance)} {
            error [format "%s %s has %s %s um, over the greatest %s of %g um in the kit's sky130_fd_pr__%s" \
                $cell $key $name $value $name $greatest $model]
        }
    }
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

# The version line and the cell's ports, one under another at the left.
proc puctra::schematic_start {pins} {
    variable schematic_version
    set lines [list "v {$schematic_version written by puctra views}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set index 0
    foreach {kind net} $pins {
        lappend lines "C {devices/$kind.sym} -300 [expr {-600 + 40 * $index}] 0 0 {name=p[incr index] lab=$net}"
    }
    return $lines
}

proc puctra::device_rows {cell devices sizes} {
    set lines {}
    set label 0
    foreach {name key x y drain gate source body} $devices {
        set size [device_size $sizes $cell $key {model w l m}]
        lassign [device_text $name $x $y $size $drain $gate $source $body $label] text label
        lappend lines {*}$text
    }
    return [list $lines $label]
}

proc puctra::ota_schematic {sizes} {
    variable ota_pins
    variable ota_devices
    variable ota_stacks

    set lines [schematic_start $ota_pins]
    lassign [device_rows puctra_ota $ota_devices $sizes] rows label
    lappend lines {*}$rows

    foreach {key prefix inner gate rail top row grows} $ota_stacks {
        set size [device_size $sizes puctra_ota $key {model w l m series}]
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

# A cell of devices only, from its pin and device tables.
proc puctra::leaf_schematic {name cell sizes} {
    variable ${name}_pins
    variable ${name}_devices
    set lines [schematic_start [set ${name}_pins]]
    lappend lines {*}[lindex [device_rows $cell [set ${name}_devices] $sizes] 0]
    return [join $lines \n]
}

proc puctra::bias_schematic {sizes} {
    return [leaf_schematic bias puctra_bias $sizes]
}

proc puctra::gq_schematic {sizes} {
    return [leaf_schematic gq puctra_gq $sizes]
}

# HIERARCHY
# Pin names and the centres of their pin boxes, from one of our committed symbols.
proc puctra::symbol_points {cell} {
    variable symbol_folder
    set path [file join $symbol_folder $cell.sym]
    set points {}
    foreach line [split [read_text $path symbol] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=([^ \}]+)} $line -> x1 y1 x2 y2 name]} {
            dict set points $name [list [format %g [expr {($x1 + $x2) / 2.0}]] [format %g [expr {($y1 + $y2) / 2.0}]]]
        }
    }
    if {![dict size $points]} { error "symbol $path has no pins" }
    return $points
}

# One of our cells with a net label on each pin. Every pin of the symbol must be named.
proc puctra::cell_text {name cell x y pins label} {
    set points [symbol_points $cell]
    set nets {}
    foreach pin $pins {
        lassign [split $pin =] pin net
        if {$net eq ""} { set net $pin }
        dict set nets $pin $net
    }
    if {[lsort [dict keys $nets]] ne [lsort [dict keys $points]]} {
        error "$name connects pins '[dict keys $nets]', and $cell.sym has '[dict keys $points]'"
    }
    set lines [list "C {$cell.sym} $x $y 0 0 {name=$name}"]
    dict for {pin point} $points {
        lassign $point pin_x pin_y
        set rotation [expr {$pin_x > 0 ? 2 : 0}]
        lappend lines "C {devices/lab_pin.sym} [expr {$x + $pin_x}] [expr {$y + $pin_y}] $rotation 0 {name=l[incr label] lab=[dict get $nets $pin]}"
    }
    return [list $lines $label]
}

# The units of every load node, top plate on the node and bottom plate on vss.
proc puctra::loads_schematic {loads} {
    variable loads_pins
    variable load_nodes

    lassign [load_size $loads] unit count
    set lines [schematic_start $loads_pins]
    set label 0
    set x 0
    foreach node $load_nodes {
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "C {sky130_fd_pr/[dict get $unit model].sym} $x 400 0 0 \{name=Cload_$node$index" \
                "W=[dict get $unit w]" "L=[dict get $unit l]" MF=1 model=[dict get $unit model] spiceprefix=X "\}" \
                "C {devices/lab_pin.sym} $x 370 2 0 {name=l[incr label] lab=$node}" \
                "C {devices/lab_pin.sym} $x 430 2 0 {name=l[incr label] lab=vss}"
            incr x 80
        }
    }
    return [join $lines \n]
}

proc puctra::resonator_schematic {} {
    variable resonator_pins
    variable resonator_cells

    set lines [schematic_start $resonator_pins]
    set label 0
    foreach {name cell x y pins} $resonator_cells {
        lassign [cell_text $name $cell $x $y $pins $label] text label
        lappend lines {*}$text
    }
    return [join $lines \n]
}

# COMMAND
# Every cell is drawn before any file is written, so that a bad sizes file leaves no new view.
proc puctra::views_report {sizes_path folder} {
    set drawings {}
    # cell                sizes        drawn by
    foreach {cell sizes_name draw} {
        puctra_ota        puctra_ota   ota_schematic
        puctra_gq         puctra_gq    gq_schematic
        puctra_bias       puctra_bias  bias_schematic
        puctra_loads      puctra_load  loads_schematic
        puctra_resonator  {}           resonator_schematic
    } {
        set arguments {}
        if {$sizes_name ne ""} {
            set sizes [read_sizes $sizes_path $sizes_name]
            set arguments [list $sizes]
        }
        if {[catch {$draw {*}$arguments} text]} { error "$sizes_path: $text" }
        set devices [regexp -all -line {^C \{sky130_fd_pr/} $text]
        set summary "$devices devices"
        if {$cell eq "puctra_ota"} {
            append summary [format ", level_p %d and level_n %d in series" \
                [dict get $sizes level_p series] [dict get $sizes level_n series]]
        }
        if {$cell eq "puctra_loads"} {
            set summary "$devices MiM units"
        }
        if {$cell eq "puctra_resonator"} {
            set summary "[regexp -all -line {^C \{puctra_} $text] cells"
        }
        dict set drawings $cell [list $text $summary]
    }

    file mkdir $folder
    set lines {}
    dict for {cell drawing} $drawings {
        lassign $drawing text summary
        set path [file join $folder $cell.sch]
        write_text $path $text
        lappend lines "$path: $summary"
    }
    return [join $lines \n]
}
