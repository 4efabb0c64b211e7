# DAMPING AND INPUT CELL
# Q = gm1/gmd for a damping pair whose gates and drains share node pair A, and the OTAs' own
# loss adds 2/A, so 1/Qi = gmd/gm1 + 2/A. Each pair's tail takes the whole number of bias units
# that puts gmd nearest 0.8 of the damping pair's peak gm/ID. Its
# devices sit at L 8 um for matching, at the width that gives gmd. Where that is under the least
# width and the least width misses Qd by more than 2%, the devices lengthen at the same W/L, up to
# L 16 um inside the 20 um where the kit's continuous models end, so that a small gmd still lands
# in moderate inversion, and where they are wide they shorten.
proc puctra::size_gq {spec tables ota} {
    set unit [dict get $spec bias_unit]
    set predictions [dict get $ota predictions]
    set qi [dict get $ota qi]
    set gm1 [expr {[dict get $predictions gm1_us] * 1e-6}]
    set gain [dict get $predictions gain_vv]
    set inverse [expr {1.0 / $qi - 2.0 / $gain}]
    if {$inverse <= 0} {
        error [format "the OTA gain of %.0f V/V leaves no damping for Qi of %.3f, since 2/A passes 1/Qi" $gain $qi]
    }
    set damping_q [expr {1.0 / $inverse}]
    set gmd [expr {$gm1 / $damping_q}]
    set peak [damping_peak $spec $tables]
    set target [expr {[rule damping_peak_share] * $peak}]
    set units [damping_units $gmd $unit $target $peak]
    set most [expr {[rule mirror_ratio] * [rule head_units]}]
    if {$units > $most} {
        error [format "damping, sized for gmd of %.4f uS: its tail needs %d bias units of %.4g nA, more than %d times its diode of %d units (rules mirror_ratio, head_units)" \
            [expr {$gmd * 1e6}] $units [expr {$unit * 1e9}] [rule mirror_ratio] [rule head_units]]
    }
    set current [expr {$units * $unit / 2.0}]
    set length [rule gq_length]

    set counted [expr {$units == 1 ? "one bias unit" : "$units bias units"}]
    asking damping "sized for gmd of [format %.4f [expr {$gmd * 1e6}]] uS on $counted a pair" {
        lassign [damping_width $spec $tables $length $gmd $current] width tail
        set held [expr {$width < [rule least_width]}]
        if {$held} {
            set ratio [damping_gm_id $spec $tables $length [rule least_width] $current]
            set held_q [expr {$gm1 / ($ratio * $current)}]
            if {abs($held_q / $damping_q - 1) > [rule damping_tolerance]} {
                set most [expr {int(floor([rule kit_longest] / double($length)))}]
                set stretch [expr {min($most, int(ceil([rule least_width] / $width)))}]
                set width [expr {$width * $stretch}]
                set length [expr {$length * $stretch}]
                set held [expr {$width < [rule least_width]}]
            }
        }
        if {!$held && $length == [rule gq_length]} {
            lassign [damping_length $spec $tables $gmd $current $width $tail] length width
        }
        set width [expr {round(max($width, [rule least_width]) * 100) / 100.0}]
        set ratio [damping_gm_id $spec $tables $length $width $current]
    }
    set sized_gmd [expr {$ratio * $current}]
    set reason "gmd = gm1/Qd with Qd = [format %.3f $damping_q], at [format %.1f [expr {$gmd / $current}]] per volt"
    set limit "on $counted a pair at L $length (rules gq_length, damping_peak_share)"
    if {$held} {
        set reason [format "the least width at L %g, which gives Qd of %.3f against the wanted %.3f" \
            $length [expr {$gm1 / $sized_gmd}] $damping_q]
        set limit "held at the least width of [rule least_width] um (rule least_width) $limit"
    }

    set pair [dict create model nfet_01v8 w $width l $length m 1]
    set mirror_n [dict merge {model nfet_01v8} [unit_size $spec mirror_n] {m 1}]
    set sizes [dict create diode [dict merge $mirror_n [dict create m [rule head_units]]] \
        tail [dict merge $mirror_n [dict create m $units]] \
        input $pair damping $pair \
        source [dict merge {model pfet_01v8} [unit_size $spec mirror_p] [dict create m $units]]]
    set reasons [dict create diode "the reference, four units" tail "$counted for each pair" \
        input "the same gm as the damping pair, for 0 dB at f0" damping $reason \
        source "the two drain currents of each node, $counted"]
    return [dict create sizes $sizes reasons $reasons gmd $sized_gmd damping_q $damping_q \
        target_gmd $gmd current $current limit $limit]
}

# The whole number of bias units that puts the damping pair's gm/ID nearest its target, of those
# that leave it under 0.97 of its peak, where a device would have to grow without end.
proc puctra::damping_units {gmd unit target peak} {
    set exact [expr {2 * $gmd / ($target * $unit)}]
    set best {}
    foreach units [list [expr {int(floor($exact))}] [expr {int(ceil($exact))}] [expr {int(ceil($exact)) + 1}]] {
        if {$units < 1} { continue }
        set needed [expr {2 * $gmd / ($units * $unit)}]
        if {$needed > [rule damping_ceiling] * $peak} { continue }
        set distance [expr {abs(log($needed / $target))}]
        if {$best eq "" || $distance < [lindex $best 1]} { set best [list $units $distance] }
    }
    return [lindex $best 0]
}

# The width at L 8 um that gives gmd, with the tail solved from the diode's VGS at vcm. Past
# L 8 um a device is looked up at L 8 um with its density scaled by the length, as the gate
# stacks are.
proc puctra::damping_width {spec tables length gmd current} {
    set node [expr {[dict get $spec vdd] / 2.0}]
    set tail 0.4
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set density [lookup $tables nfet {tt 27} id_w $length [expr {$node - $tail}] $tail gm_id [expr {$gmd / $current}]]
        set vgs [lookup $tables nfet {tt 27} vgs $length [expr {$node - $tail}] $tail id_w $density]
        set last $tail
        set tail [expr {$node - $vgs}]
        if {$tail < 0} {
            error [format "at %.4g per volt and L %g um the diode's VGS of %.3f V passes vcm, so gmd needs less current than the tail's %.4g nA a device" \
                [expr {$gmd / $current}] $length $vgs [expr {$current * 1e9}]]
        }
        if {[settled $tail $last]} { return [list [expr {$current / $density * 1e6}] $tail] }
    }
    bound_reached "the tail voltage did not settle" iteration_limit
}

# A wide damping device at L 8 um loads node pair A with its gate, and f0 falls with it. So it
# shortens through the tables' lengths while its capacitance passes 2% of Cnode, as long as it
# stays at the least width or wider.
proc puctra::damping_length {spec tables gmd current width tail} {
    set node [expr {[dict get $spec vdd] / 2.0}]
    set limit [expr {[rule damping_node_share] * 2 * [dict get $spec load]}]
    set length [rule gq_length]
    foreach shorter [rule damping_lengths] {
        set density [expr {$current / ($width * 1e-6)}]
        set capacitance [expr {[lookup $tables nfet {tt 27} cdiode_w $length [expr {$node - $tail}] $tail id_w $density] \
            * $width * 1e-6}]
        if {$capacitance <= $limit} { break }
        lassign [damping_width $spec $tables $shorter $gmd $current] narrower narrower_tail
        if {$narrower < [rule least_width]} { break }
        lassign [list $shorter $narrower $narrower_tail] length width tail
    }
    return [list $length $width]
}

proc puctra::damping_gm_id {spec tables length width current} {
    set node [expr {[dict get $spec vdd] / 2.0}]
    lassign [stretched $length $current] table_length scaled
    set tail [source_voltage $tables nfet $table_length $node $node 0.0 $scaled $width]
    set density [expr {$scaled / ($width * 1e-6)}]
    return [lookup $tables nfet {tt 27} gm_id $table_length [expr {$node - $tail}] $tail id_w $density]
}

# BIAS CELL
# The PMOS side runs at one bias unit a device, so every output is a count of units.
proc puctra::size_bias {spec ota_sizes} {
    set unit [dict get $spec bias_unit]
    set mirror_n [dict merge {model nfet_01v8} [unit_size $spec mirror_n]]
    set mirror_p [dict merge {model pfet_01v8} [unit_size $spec mirror_p]]
    set reference [expr {int(round([dict get $spec ibias] / $unit))}]
    set ota_reference [dict get $ota_sizes reference m]
    return [dict create \
        sizes [dict create \
            diode [dict merge $mirror_n [dict create m $reference]] \
            mirror [dict merge $mirror_n [dict create m [rule head_units]]] \
            pdiode [dict merge $mirror_p [dict create m [rule head_units]]] \
            reference [dict merge $mirror_p [dict create m $ota_reference]] \
            gq_reference [dict merge $mirror_p [dict create m [rule head_units]]]] \
        reasons [dict create diode "ibias in bias units" mirror "four units into the PMOS diode" \
            pdiode "four units, the head of the PMOS side" reference "the OTA's reference, ibias again" \
            gq_reference "four units into the damping cell's diode"]]
}

# LOAD CAPACITORS
# The kit's MiM model is ca (W + dw)(L + dw), so a square unit of side s holds ca (s + dw)^2.
# signoff runs each parameters file with corner_factor = 1, so a value is its nominal part plus
# the file's corner delta, which the nominal file gives as 0.
proc puctra::mim_parameters {spec} {
    set path [file join $::env(PDK_ROOT) [dict get $spec kit] libs.tech combined continuous parameters_cap_nom.spice]
    return [parse_mim [read_text $path "the kit's nominal capacitor parameters"] $path]
}

proc puctra::parse_mim {text path} {
    set values {}
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern "^\\.param\\s+$name\\s*=\\s*\\{($number)(?:\\s*\\+\\s*corner_factor\\s*\\*\\s*($number))?\\}"
        if {![regexp -line $pattern $text -> nominal delta] || ![decimal $nominal] || ($delta ne "" && ![decimal $delta])} {
            error "$path has no $name that parses"
        }
        dict set values $name [expr {$delta eq "" ? $nominal : $nominal + $delta}]
    }
    return [dict create area [dict get $values sw_cap_mim_ca] edge [expr {[dict get $values sw_cap_mim_dw] * 1e6}]]
}

proc puctra::size_loads {spec} {
    set count [rule load_units]
    set node [expr {2.0 * [dict get $spec load]}]
    set mim [mim_parameters $spec]
    set side [expr {sqrt($node / $count / [dict get $mim area]) - [dict get $mim edge]}]
    set side [expr {round($side * 100) / 100.0}]
    set expected [expr {$count * [dict get $mim area] * pow($side + [dict get $mim edge], 2)}]
    return [dict create sizes [dict create unit [dict create model cap_mim_m3_1 w $side l $side] count $count] \
        expected $expected]
}

# PREDICTIONS OF THE BLOCK AT TT
# Both OTAs and the damping pair scale with ibias in weak inversion, so f0 and the supply
# current scale with it and Q does not. Each figure's departure from the specification is
# split into the factors that set it, so that a miss can name its device.
proc puctra::block_nodes {spec tables ota gq_sizes} {
    return [dict create a [load_node $spec $tables $ota $gq_sizes outp] b [load_node $spec $tables $ota $gq_sizes b_p]]
}

# Node pair A carries puctra_gq and node pair B only the OTAs, so the pairs differ. With C_A
# and C_B on a node, w0 = gm1 / sqrt(C_A C_B) and w0/Q = G_A/C_A + G_B/C_B, which gives
# 1/Qi = (gmd/gm1 + 1/A) / r + r / A with r = sqrt(C_A / C_B).
proc puctra::predict_block {spec ota gq loads nodes} {
    set predictions [dict get $ota predictions]
    set unit [dict get $spec bias_unit]
    set gm1 [expr {[dict get $predictions gm1_us] * 1e-6}]
    set gain [dict get $predictions gain_vv]
    set mim [dict get $loads expected]
    set node_a [expr {$mim + [dict get $nodes a capacitance]}]
    set node_b [expr {$mim + [dict get $nodes b capacitance]}]
    set node [expr {sqrt($node_a * $node_b)}]
    set f0 [expr {$gm1 / (2 * acos(-1) * $node)}]

    set loss [expr {[dict get $gq gmd] / $gm1 + 1.0 / $gain}]
    set ratio [expr {sqrt($node_a / $node_b)}]
    set even [expr {1.0 / ($loss + 1.0 / $gain)}]
    set qi [expr {1.0 / ($loss / $ratio + $ratio / $gain)}]
    set xp [expr {[dict get $predictions p2_mhz] * 1e6 / ($qi * [dict get $spec f0])}]
    set rise [expr {$xp > 2 ? [closed_form $xp] : Inf}]

    set ota_supply [expr {[dict get $predictions idd_ua] * 1e-6}]
    set head [expr {[rule head_units] * $unit}]
    set supply [expr {[dict get $spec ibias] + $head + 2 * $ota_supply + 2 * $unit + $head}]
    set scale [expr {[dict get $spec f0] / $f0}]
    return [dict create ibias_na [expr {[dict get $spec ibias] * 1e9}] f0_khz [expr {[dict get $spec f0] / 1e3}] \
        vdd_v [dict get $spec vdd] f0_at_ibias_khz [expr {$f0 / 1e3}] ibias_tuned_na [expr {$scale * [dict get $spec ibias] * 1e9}] \
        qi_block $qi xp_block $xp q_at_f0 [expr {$qi * $rise}] idd_ua [expr {$scale * $supply * 1e6}] \
        mim_pf [expr {$mim * 1e12}] node_a_pf [expr {$node_a * 1e12}] node_b_pf [expr {$node_b * 1e12}] \
        gmd_us [expr {[dict get $gq gmd] * 1e6}] \
        input_factor [expr {$gm1 / [dict get $ota gm1]}] node_factor [expr {2 * [dict get $spec load] / $node}] \
        damping_factor [expr {$even / [dict get $ota qi]}] balance_factor [expr {$qi / $even}] \
        pole_factor [expr {$rise / (1 + [dict get $spec delta])}]]
}

# The devices of one node as a phrase, the largest first.
proc puctra::node_phrase {node} {
    set parts [lmap device [dict get $node devices] {
        format "%s's %s (%s, %s) %.4g fF" [dict get $device cell] [dict get $device key] [dict get $device name] \
            [join [dict get $device terminals] " and "] [expr {[dict get $device capacitance] * 1e15}]
    }]
    return [join $parts ", "]
}

# What each factor of the block's figures comes from, for the message of a miss.
proc puctra::block_reasons {spec ota gq loads block nodes} {
    set input [dict get $ota input]
    set predictions [dict get $ota predictions]
    return [dict create \
        input [format "the input pair (input) sets it with gm1 of %.4f uS against the %.4f uS that f0 needs, since I1 of %.4g nA is a whole number of PMOS units of %.4g nA (rule pmos_unit_units) at up to %g of the peak gm/ID (rule input_peak_share), in %d devices of W %g um (rule input_unit)" \
            [dict get $predictions gm1_us] [expr {[dict get $ota gm1] * 1e6}] [expr {[dict get $input current] * 1e9}] \
            [expr {[pmos_unit_current $spec] * 1e9}] [rule input_peak_share] [dict get $input count] [dict get $input unit]] \
        node [format "the load nodes set it with %.4f pF a node on pair A and %.4f pF on pair B against the %.4g pF of the specification's load. Each node has %.4f pF from %d MiM units (rule load_units). On pair A the devices add %.4g fF: %s. On pair B they add %.4g fF: %s" \
            [dict get $block node_a_pf] [dict get $block node_b_pf] [expr {2 * [dict get $spec load] * 1e12}] \
            [dict get $block mim_pf] [dict get $loads sizes count] \
            [expr {[dict get $nodes a capacitance] * 1e15}] [node_phrase [dict get $nodes a]] \
            [expr {[dict get $nodes b capacitance] * 1e15}] [node_phrase [dict get $nodes b]]] \
        damping [format "the damping pair (damping) sets it with gmd of %.4f uS against the %.4f uS that Qd of %.3f needs, %s" \
            [dict get $block gmd_us] [expr {[dict get $gq target_gmd] * 1e6}] [dict get $gq damping_q] [dict get $gq limit]] \
        balance [format "node pair A, which carries puctra_gq, sets it with %.4f pF a node against %.4f pF on pair B, which moves Q by %.4g. The largest device on pair A is %s" \
            [dict get $block node_a_pf] [dict get $block node_b_pf] [dict get $block balance_factor] \
            [node_phrase [dict create devices [lrange [dict get $nodes a devices] 0 0]]]] \
        pole [format "%s, which puts p2 at %.3g MHz and xp at %.2f and lifts Q by %.4g against the planned %.3f" \
            [pole_setter $ota] [dict get $predictions p2_mhz] [dict get $block xp_block] \
            [expr {[dict get $block pole_factor] * (1 + [dict get $spec delta])}] [expr {1 + [dict get $spec delta]}]]]
}

# p2 joins the folding node's pole and the input pair's zero, and the lower of the two sets it.
proc puctra::pole_setter {ota} {
    set predictions [dict get $ota predictions]
    if {[dict get $predictions zero_mhz] < [dict get $predictions fold_pole_mhz]} {
        return [format "the input pair (input) sets it with its zero at %.3g MHz, from %d devices of W %g um widened for gm1 and the cold tail (rule tail_headroom)" \
            [dict get $predictions zero_mhz] [dict get $ota input count] [dict get $ota input unit]]
    }
    return [format "the PMOS cascode (cascode_p) sets it with the folding node's pole at %.3g MHz, sized for the pole target f1 of %.4g MHz" \
        [dict get $predictions fold_pole_mhz] [expr {[dict get $ota f1] / 1e6}]]
}

# The factor that moves a figure furthest from the specification. A pole at or under xp = 2
# leaves no stable Q, and its factor is Inf.
proc puctra::furthest {factors} {
    set furthest {}
    set distance -1
    dict for {name factor} $factors {
        if {$factor ne "Inf" && ![positive $factor]} { error "the factor $name is not a positive number, not '$factor'" }
        set away [expr {$factor eq "Inf" ? Inf : abs(log($factor))}]
        if {$away > $distance} {
            set furthest $name
            set distance $away
        }
    }
    return $furthest
}

# CHECK OF THE BLOCK
# The tool stops where its own prediction misses the specification: f0 at the specification's
# ibias more than 10% from f0, or Q outside Q (1 - delta) to Q (1 + delta).
proc puctra::check_block {spec block reasons} {
    set misses {}
    set f0 [dict get $spec f0]
    set predicted [expr {[dict get $block f0_at_ibias_khz] * 1e3}]
    if {!($predicted >= $f0 * (1 - [rule f0_tolerance]) && $predicted <= $f0 * (1 + [rule f0_tolerance]))} {
        set factor [furthest [dict create input [dict get $block input_factor] node [dict get $block node_factor]]]
        lappend misses [format "f0 at ibias %g nA is predicted at %.2f kHz, outside %g%% of %g kHz, and %s" \
            [expr {[dict get $spec ibias] * 1e9}] [dict get $block f0_at_ibias_khz] [expr {[rule f0_tolerance] * 100}] \
            [expr {$f0 / 1e3}] [dict get $reasons $factor]]
    }
    set q [dict get $spec q]
    set delta [dict get $spec delta]
    set low [expr {$q * (1 - $delta)}]
    set high [expr {$q * (1 + $delta)}]
    set predicted [dict get $block q_at_f0]
    if {!($predicted >= $low && $predicted <= $high)} {
        set factor [furthest [dict create damping [dict get $block damping_factor] \
            balance [dict get $block balance_factor] pole [dict get $block pole_factor]]]
        lappend misses [format "Q at f0 is predicted at %.3f, outside %.4g to %.4g, and %s" \
            $predicted $low $high [dict get $reasons $factor]]
    }
    if {[llength $misses]} {
        error "the block's prediction misses the specification: [join $misses ". "]"
    }
}

# DEVICES ON THE LOAD NODES
# The devices on a load node are found in the schematics' own device tables, so that a device
# added to a cell is counted, or stops the prediction with its name, without an edit here. The
# gate stacks of puctra_ota reach no pin but the rails, so only the device tables are read.
namespace eval puctra {
    variable cell_devices {puctra_ota ota_devices puctra_gq gq_devices puctra_bias bias_devices}
}

proc puctra::load_node_devices {node} {
    variable resonator_cells
    variable cell_devices
    set found {}
    foreach {instance cell x y pins} $resonator_cells {
        # The MiM units are the node's load, which the prediction counts apart.
        if {$cell eq "puctra_loads"} { continue }
        set table [dict get $cell_devices $cell]
        variable $table
        foreach pin $pins {
            lassign [split $pin =] pin net
            if {$net eq ""} { set net $pin }
            if {$net ne $node} { continue }
            foreach {name key x y drain gate source body} [set $table] {
                set terminals [lmap {terminal wire} [list drain $drain gate $gate source $source] {
                    if {$wire ne $pin} { continue }
                    set terminal
                }]
                if {[llength $terminals]} {
                    lappend found [dict create instance $instance cell $cell name $name key $key \
                        terminals $terminals drain $drain gate $gate source $source body $body]
                }
            }
        }
    }
    if {![llength $found]} { error "no device of puctra_resonator has a terminal on $node" }
    return $found
}

# Both node pairs and every input sit at vcm. A net that is missing here is the tail of a
# differential pair, which each device on the node solves for itself from its gate voltage.
proc puctra::ota_operating_point {spec tables ota} {
    set sizes [dict get $ota sizes]
    set predictions [dict get $ota predictions]
    set vdd [dict get $spec vdd]
    set vcm [expr {$vdd / 2.0}]
    set fold [expr {$vdd - [dict get $predictions vsd_fold_v]}]
    set sink [dict get $predictions v_sink_v]
    set current [dict get $ota cascode current]

    # Each CMFB diode carries the half-tails of both pairs, one pair's tail in all.
    set pair [expr {[dict get $sizes cmfb_tail m] * [dict get $spec bias_unit]}]
    asking cmfb_load "the CMFB's diode in the load node's operating point at tt" {
        set sense [expr {$vdd - [diode_drop $tables pfet [dict get $sizes cmfb_load l] $pair \
            [device_width $sizes cmfb_load]]}]
    }
    return [dict create \
        voltages [dict create vdd $vdd vss 0.0 vcm $vcm inp $vcm inn $vcm outp $vcm outn $vcm \
            fold_a $fold fold_b $fold sink_a $sink sink_b $sink tail [dict get $predictions v_tail_v] \
            cm_sense $sense cm_ref $sense] \
        currents [dict create input [dict get $ota input current] cascode_p $current cascode_n $current \
            cmfb_input [expr {$pair / 2}]]]
}

# Each device of a pair carries half its tail, and each source both drain currents of its node.
proc puctra::gq_operating_point {spec sizes} {
    set vdd [dict get $spec vdd]
    set vcm [expr {$vdd / 2.0}]
    set pair [expr {[dict get [device_size $sizes puctra_gq tail {m}] m] * [dict get $spec bias_unit]}]
    return [dict create \
        voltages [dict create vdd $vdd vss 0.0 inp $vcm inn $vcm outp $vcm outn $vcm] \
        currents [dict create input [expr {$pair / 2}] damping [expr {$pair / 2}] source $pair]]
}

# The source of a device whose gate and drain are held, at its current and width. A pfet's
# voltages are magnitudes in the tables, so sign turns them.
proc puctra::source_voltage {tables device length gate drain body current width} {
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set density [expr {$current / ($width * 1e-6)}]
    set source [expr {$gate - $sign * 0.5}]
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set vgs [lookup $tables $device {tt 27} vgs $length [expr {$sign * ($drain - $source)}] \
            [expr {$sign * ($source - $body)}] id_w $density]
        set last $source
        set source [expr {$gate - $sign * $vgs}]
        if {[settled $source $last]} { return $source }
    }
    bound_reached "the source voltage did not settle" iteration_limit
}

# The gate and drain of a diode share one voltage, its drop from the source on the rail.
proc puctra::diode_drop {tables device length current width} {
    set density [expr {$current / ($width * 1e-6)}]
    set drop 0.5
    for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
        set last $drop
        set drop [lookup $tables $device {tt 27} vgs $length $drop 0 id_w $density]
        if {[settled $drop $last]} { return $drop }
    }
    bound_reached "the diode's drop did not settle" iteration_limit
}

proc puctra::net_voltage {voltages net} {
    if {![dict exists $voltages $net]} { error "the operating point has no voltage for $net" }
    return [dict get $voltages $net]
}

# A drain on the node adds the drain's whole capacitance with the other terminals held, a gate
# its whole gate capacitance, and a diode the capacitance of its gate and drain tied.
proc puctra::device_capacitance {tables device size point} {
    set polarity [dict get {vss nfet vdd pfet} [dict get $device body]]
    set sign [expr {$polarity eq "nfet" ? 1 : -1}]
    set voltages [dict get $point voltages]
    set key [dict get $device key]
    if {![dict exists $point currents $key]} { error "the operating point has no current for $key" }
    set width [expr {[dict get $size w] * [dict get $size m]}]
    lassign [stretched [dict get $size l] [dict get $point currents $key]] length current stretch
    set drain [net_voltage $voltages [dict get $device drain]]
    set body [net_voltage $voltages [dict get $device body]]
    if {[dict exists $voltages [dict get $device source]]} {
        set source [dict get $voltages [dict get $device source]]
    } else {
        set source [source_voltage $tables $polarity $length [net_voltage $voltages [dict get $device gate]] \
            $drain $body $current $width]
    }
    set bias [list $length [expr {$sign * ($drain - $source)}] [expr {$sign * ($source - $body)}] \
        id_w [expr {$current / ($width * 1e-6)}]]
    set terminals [lsort [dict get $device terminals]]
    switch -- $terminals {
        drain { set quantity cdb_w; set stretch 1 }
        gate { set quantity cgg_w }
        {drain gate} { set quantity cdiode_w }
        default { error "a device with its [join $terminals { and }] on a load node is not counted" }
    }
    return [expr {[lookup $tables $polarity {tt 27} $quantity {*}$bias] * $stretch * $width * 1e-6}]
}

# A device longer than the tables' longest L is looked up there with its current scaled by the
# length, at the same W/L, and its gate capacitance grows with the length.
proc puctra::stretched {length current} {
    set longest [rule gq_length]
    if {$length <= $longest} { return [list $length $current 1] }
    set stretch [expr {$length / double($longest)}]
    return [list $longest [expr {$current * $stretch}] $stretch]
}

# Everything on one node besides its MiM, device by device.
proc puctra::load_node {spec tables ota gq_sizes node} {
    set cells [dict create \
        puctra_ota [dict create sizes [dict get $ota sizes] point [ota_operating_point $spec $tables $ota]] \
        puctra_gq [dict create sizes $gq_sizes point [gq_operating_point $spec $gq_sizes]]]
    set total 0.0
    set devices {}
    foreach device [load_node_devices $node] {
        dict with device {}
        if {![dict exists $cells $cell]} { error "$name of $cell sits on $node, and the block has no operating point of $cell" }
        asking $key "$name of $cell on the load node $node at tt" {
            set size [device_size [dict get $cells $cell sizes] $cell $key {model w l m}]
            set capacitance [device_capacitance $tables $device $size [dict get $cells $cell point]]
        }
        set total [expr {$total + $capacitance}]
        lappend devices [dict create instance $instance cell $cell name $name key $key terminals $terminals \
            capacitance $capacitance]
    }
    set largest_first [lsort -decreasing -command {apply {{a b} {
        expr {[dict get $a capacitance] < [dict get $b capacitance] ? -1 : [dict get $a capacitance] > [dict get $b capacitance]}
    }}} $devices]
    return [dict create capacitance $total devices $largest_first]
}
