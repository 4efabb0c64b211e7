# DAMPING AND INPUT CELL
# Q = gm1/gmd for a damping pair whose gates and drains share node pair A, and the OTAs' own
# loss adds 2/A, so 1/Qi = gmd/gm1 + 2/A. Each pair takes one bias unit of tail. Its devices
# sit at the longest swept L for matching, and at the width that gives gmd, or at the least
# width when that is narrower.
proc puctra::size_gq {spec tables ota} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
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
    set current [expr {$unit / 2.0}]
    set length [rule gq_length]
    set node [expr {$vdd / 2.0}]

    asking damping "sized for gmd of [format %.4f [expr {$gmd * 1e6}]] uS on one bias unit a pair at L $length" {
        set tail 0.4
        for {set step 1} {$step <= [rule iteration_limit]} {incr step} {
            set density [lookup $tables nfet {tt 27} id_w $length [expr {$node - $tail}] $tail gm_id [expr {$gmd / $current}]]
            set vgs [lookup $tables nfet {tt 27} vgs $length [expr {$node - $tail}] $tail id_w $density]
            set last $tail
            set tail [expr {$node - $vgs}]
            if {[settled $tail $last]} { break }
        }
        if {![settled $tail $last]} { bound_reached "the tail voltage did not settle" iteration_limit }
        set width [expr {$current / $density * 1e6}]
        set held [expr {$width < [rule least_width]}]
        set width [expr {round(max($width, [rule least_width]) * 100) / 100.0}]
        set density [expr {$current / ($width * 1e-6)}]
        set ratio [lookup $tables nfet {tt 27} gm_id $length [expr {$node - $tail}] $tail id_w $density]
    }
    set sized_gmd [expr {$ratio * $current}]
    set reason "gmd = gm1/Qd with Qd = [format %.3f $damping_q], at [format %.1f [expr {$gmd / $current}]] per volt"
    set limit "on one bias unit a pair at L $length (rule gq_length)"
    if {$held} {
        set reason [format "the least width at L %g, which gives Qd of %.3f against the wanted %.3f" \
            $length [expr {$gm1 / $sized_gmd}] $damping_q]
        set limit "held at the least width of [rule least_width] um (rule least_width) $limit"
    }

    set pair [dict create model nfet_01v8 w $width l $length m 1]
    set mirror_n [dict merge {model nfet_01v8} [rule mirror_n] {m 1}]
    set sizes [dict create diode [dict merge $mirror_n [dict create m [rule head_units]]] tail $mirror_n \
        input $pair damping $pair \
        source [dict merge {model pfet_01v8} [rule mirror_p] {m 1}]]
    set reasons [dict create diode "the reference, four units" tail "one bias unit for each pair" \
        input "the same gm as the damping pair, for 0 dB at f0" damping $reason \
        source "the two drain currents of each node, one bias unit"]
    return [dict create sizes $sizes reasons $reasons gmd $sized_gmd damping_q $damping_q \
        target_gmd $gmd current $current limit $limit]
}

# BIAS CELL
# The PMOS side runs at one bias unit a device, so every output is a count of units.
proc puctra::size_bias {spec ota_sizes} {
    set unit [dict get $spec bias_unit]
    set mirror_n [dict merge {model nfet_01v8} [rule mirror_n]]
    set mirror_p [dict merge {model pfet_01v8} [rule mirror_p]]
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
proc puctra::mim_parameters {spec} {
    set path [file join $::env(PDK_ROOT) [dict get $spec kit] libs.tech combined continuous parameters_cap_nom.spice]
    return [parse_mim [read_text $path "the kit's nominal capacitor parameters"] $path]
}

proc puctra::parse_mim {text path} {
    set values {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [string map [list NAME $name] {^\.param\s+NAME\s*=\s*\x7b([0-9.]+(?:[eE][-+]?[0-9]+)?)}]
        if {![regexp -line $pattern $text -> value]} {
            error "$path has no $name that parses"
        }
        dict set values $name $value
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
proc puctra::predict_block {spec tables ota gq loads} {
    set predictions [dict get $ota predictions]
    set unit [dict get $spec bias_unit]
    set gm1 [expr {[dict get $predictions gm1_us] * 1e-6}]
    set gm [expr {$gm1 / 2}]
    set node [expr {[dict get $loads expected] + [node_parasitics $spec $tables $ota]}]
    set f0 [expr {$gm / (2 * acos(-1) * $node / 2)}]
    set qi [expr {1.0 / ([dict get $gq gmd] / $gm1 + 2.0 / [dict get $predictions gain_vv])}]
    set xp [expr {[dict get $predictions p2_mhz] * 1e6 / ($qi * [dict get $spec f0])}]
    set rise [expr {$xp > 2 ? [closed_form $xp] : Inf}]
    set ota_supply [expr {[dict get $predictions idd_ua] * 1e-6}]
    set head [expr {[rule head_units] * $unit}]
    set supply [expr {[dict get $spec ibias] + $head + 2 * $ota_supply + 2 * $unit + $head}]
    set scale [expr {[dict get $spec f0] / $f0}]
    return [dict create ibias_na [expr {[dict get $spec ibias] * 1e9}] f0_khz [expr {[dict get $spec f0] / 1e3}] \
        f0_at_ibias_khz [expr {$f0 / 1e3}] ibias_tuned_na [expr {$scale * [dict get $spec ibias] * 1e9}] \
        qi_block $qi xp_block $xp q_at_f0 [expr {$qi * $rise}] idd_ua [expr {$scale * $supply * 1e6}] \
        node_pf [expr {$node * 1e12}] gmd_us [expr {[dict get $gq gmd] * 1e6}] \
        input_factor [expr {$gm1 / [dict get $ota gm1]}] node_factor [expr {2 * [dict get $spec load] / $node}] \
        damping_factor [expr {$qi / [dict get $ota qi]}] pole_factor [expr {$rise / (1 + [dict get $spec delta])}]]
}

# What each factor of the block's figures comes from, for the message of a miss.
proc puctra::block_reasons {spec ota gq loads block} {
    set input [dict get $ota input]
    set predictions [dict get $ota predictions]
    return [dict create \
        input [format "the input pair (input) sets it with gm1 of %.4f uS against the %.4f uS that f0 needs, since I1 of %.4g nA is a whole number of PMOS units of %.4g nA (rule pmos_unit_units) at up to %g of the peak gm/ID (rule input_peak_share), in %d devices of W %g um (rule input_unit)" \
            [dict get $predictions gm1_us] [expr {[dict get $ota gm1] * 1e6}] [expr {[dict get $input current] * 1e9}] \
            [expr {[pmos_unit_current $spec] * 1e9}] [rule input_peak_share] [dict get $input count] [rule input_unit]] \
        node [format "the load nodes set it with %.4f pF a node against the %.4g pF of the specification's load, from %d MiM units (rule load_units) and the devices on the node" \
            [dict get $block node_pf] [expr {2 * [dict get $spec load] * 1e12}] [dict get $loads sizes count]] \
        damping [format "the damping pair (damping) sets it with gmd of %.4f uS against the %.4f uS that Qd of %.3f needs, %s" \
            [dict get $block gmd_us] [expr {[dict get $gq target_gmd] * 1e6}] [dict get $gq damping_q] [dict get $gq limit]] \
        pole [format "%s, which puts p2 at %.3g MHz and xp at %.2f and lifts Q by %.4g against the planned %.3f" \
            [pole_setter $ota] [dict get $predictions p2_mhz] [dict get $block xp_block] \
            [expr {[dict get $block pole_factor] * (1 + [dict get $spec delta])}] [expr {1 + [dict get $spec delta]}]]]
}

# p2 joins the folding node's pole and the input pair's zero, and the lower of the two sets it.
proc puctra::pole_setter {ota} {
    set predictions [dict get $ota predictions]
    if {[dict get $predictions zero_mhz] < [dict get $predictions fold_pole_mhz]} {
        return [format "the input pair (input) sets it with its zero at %.3g MHz, from %d devices of W %g um widened for gm1 and the cold tail (rules input_count_limit, tail_headroom)" \
            [dict get $predictions zero_mhz] [dict get $ota input count] [rule input_unit]]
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
        set factor [furthest [dict create damping [dict get $block damping_factor] pole [dict get $block pole_factor]]]
        lappend misses [format "Q at f0 is predicted at %.3f, outside %.4g to %.4g, and %s" \
            $predicted $low $high [dict get $reasons $factor]]
    }
    if {[llength $misses]} {
        error "the block's prediction misses the specification: [join $misses ". "]"
    }
}

# The devices on one node of a pair, besides its MiM: an OTA's two output drains and the
# other OTA's input gate, which the tail holds at ground in differential mode.
proc puctra::node_parasitics {spec tables ota} {
    set sizes [dict get $ota sizes]
    set predictions [dict get $ota predictions]
    set vdd [dict get $spec vdd]
    set output [expr {$vdd / 2.0}]
    set fold [dict get $predictions vsd_fold_v]
    set sink [dict get $predictions v_sink_v]
    set tail [dict get $predictions v_tail_v]
    set current [dict get $ota cascode current]
    asking "the load node" "with the drains of cascode_p and cascode_n and the gate of input at tt" {
        set up [lookup $tables pfet {tt 27} cdb_w [dict get $sizes cascode_p l] [expr {$vdd - $fold - $output}] $fold \
            id_w [expr {$current / ([device_width $sizes cascode_p] * 1e-6)}]]
        set down [lookup $tables nfet {tt 27} cdb_w [dict get $sizes cascode_n l] [expr {$output - $sink}] $sink \
            id_w [expr {$current / ([device_width $sizes cascode_n] * 1e-6)}]]
        set gate [lookup $tables nfet {tt 27} cgg_w [dict get $sizes input l] [expr {$vdd - $fold - $tail}] $tail \
            id_w [expr {[dict get $ota input current] / ([device_width $sizes input] * 1e-6)}]]
    }
    return [expr {($up * [device_width $sizes cascode_p] + $down * [device_width $sizes cascode_n] \
        + $gate * [device_width $sizes input]) * 1e-6}]
}
