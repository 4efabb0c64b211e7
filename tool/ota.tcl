# CURRENT BALANCE
# Each mirror copies its diode's VGS to a device at another VDS, and the sinks sit near 0.15 V
# while their reference diode sits near 0.5 V, which loses about 4% of their current. The CMFB
# makes up the difference by moving the output common mode, by about 1 mV for each nA. So the
# sinking units are counted from the currents that the mirrors really give at tt.
proc puctra::current_ratio {tables device length reference vds vsb density} {
    set corner {tt 27}
    set gate [lookup $tables $device $corner vgs $length $reference 0 id_w $density]
    set low [expr {$density / 2}]
    set high [expr {$density * 2}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[lookup $tables $device $corner vgs $length $vds $vsb id_w $middle] < $gate} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high) / $density}]
}

proc puctra::balance_units {spec tables input fold_count fold sink} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set mirror_n [unit_size $spec mirror_n]
    set mirror_p [unit_size $spec mirror_p]
    set n_density [expr {$unit / ([dict get $mirror_n w] * 1e-6)}]
    set p_density [expr {[pmos_unit_current $spec] / ([dict get $mirror_p w] * 1e-6)}]
    set reference [lookup $tables nfet {tt 27} vgs [dict get $mirror_n l] 0.5 0 id_w $n_density]
    set diode_p [lookup $tables pfet {tt 27} vgs [dict get $mirror_p l] 1.0 0 id_w $p_density]

    set feed [current_ratio $tables nfet [dict get $mirror_n l] $reference [expr {$vdd - $diode_p}] 0 $n_density]
    set source [current_ratio $tables pfet [dict get $mirror_p l] $diode_p $fold 0 $p_density]
    set tail [current_ratio $tables nfet [dict get $mirror_n l] $reference [dict get $input tail] 0 $n_density]
    set sinking [current_ratio $tables nfet [dict get $mirror_n l] $reference $sink 0 $n_density]

    set folding [expr {$fold_count * [rule pmos_unit_units] * $feed * $source}]
    set input_units [expr {[dict get $input tail_units] / 2.0 * $tail}]
    return [expr {int(round(($folding - $input_units) / $sinking))}]
}

# WHOLE OTA
proc puctra::size_ota {spec tables chart} {
    set qi [intrinsic_q [dict get $spec q] [dict get $spec delta]]
    set x [dict get [pole_factor [read_chart $chart] [dict get $spec delta]] x]
    return [size_ota_at $spec $tables $qi $x]
}

proc puctra::size_ota_at {spec tables qi x} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set f0 [dict get $spec f0]
    set pmos [rule pmos_unit_units]
    set gm1 [sized_gm1 $spec]
    set f1 [pole_target $f0 $qi $x]

    # A pole target past the cascode's reach stops here, before the input pair is sized.
    asking cascode_p "sized for the pole target f1 of [format %.4g [expr {$f1 / 1e6}]] MHz" {
        least_cascode_current $spec $tables $f1 [dict get $spec fold_wiring]
    }
    set input [size_input $spec $tables $gm1 $f1]
    set spec [asking fold "PMOS units for the cascode's loop gain at f1 of [format %.4g [expr {$f1 / 1e6}]] MHz" {
        pmos_length $spec $tables $input $f1
    }]
    set cascode [size_cascode $spec $tables $input $f1]
    set input_units [expr {[dict get $input tail_units] / 2}]
    set units [dict get $cascode units]
    set per_unit [dict get $cascode per_unit]
    set current [dict get $cascode current]
    set cascode_unit [dict create w [dict get $cascode unit_width] l [dict get $cascode length]]
    set cascode_main [dict create w [expr {[dict get $cascode count] * [dict get $cascode unit_width]}] \
        l [dict get $cascode length]]
    set sink_cascodes [expr {$units / $pmos}]
    set cascode_n [unit_size $spec cascode_n]
    set sink_main [dict create w [expr {$sink_cascodes * [dict get $cascode_n w]}] l [dict get $cascode_n l]]
    set level_p_size [level_size level_p [expr {$per_unit * $unit}]]
    set level_n_size [level_size level_n [pmos_unit_current $spec]]
    set stack_p [list $cascode_unit [expr {$per_unit * $unit}] $cascode_main $current $level_p_size]
    set stack_n [list $cascode_n [pmos_unit_current $spec] $sink_main $current $level_n_size]

    set fold_headroom [expr {[rule fold_headroom] + [rule fold_margin]}]
    asking level_p "sized for the folding source's headroom of $fold_headroom V at the cold corners" {
        lassign [stack_count $spec $tables pfet {*}$stack_p $fold_headroom] level_p cold_fold
        set fold [typical_stack $tables pfet $vdd {*}$stack_p $level_p]
    }
    asking level_n "sized for the sinks' headroom of [rule sink_headroom] V at the cold corners" {
        lassign [stack_count $spec $tables nfet {*}$stack_n [rule sink_headroom]] level_n cold_sink
        set sink [typical_stack $tables nfet $vdd {*}$stack_n $level_n]
    }

    set fold_count [expr {($input_units + $units) / $pmos}]
    set fold_diode [expr {int(ceil($fold_count / double([rule mirror_ratio])))}]
    set sinking [asking sink "sized by the mirror balance at tt" {
        balance_units $spec $tables $input $fold_count $fold $sink
    }]
    set control [control_units $sinking]

    set mirror_n [unit_size $spec mirror_n]
    set mirror_p [unit_size $spec mirror_p]
    set sizes [dict create]
    set reasons [dict create]
    set add {{key model size m reason {series 0}} {
        upvar sizes sizes reasons reasons
        dict set sizes $key [dict merge [dict create model $model] $size [dict create m $m] \
            [expr {$series ? [dict create series $series] : {}}]]
        dict set reasons $key $reason
    }}
    set reference [expr {int(round([dict get $spec ibias] / $unit))}]
    apply $add reference nfet_01v8 $mirror_n $reference "ibias in bias units of [format %.1f [expr {$unit * 1e9}]] nA"
    apply $add tail nfet_01v8 $mirror_n [dict get $input tail_units] \
        "2 I1, I1 in whole PMOS units at up to [rule input_peak_share] of the peak gm/ID for gm1 of [format %.3f [expr {$gm1 * 1e6}]] uS"
    apply $add sink nfet_01v8 $mirror_n [expr {$sinking - $control}] \
        "the folding current less I1 at the sinks' VDS, less the CM control share"
    apply $add cm_control nfet_01v8 $mirror_n $control "half the sinking units, so that the CMFB's loop gain holds the common mode"
    apply $add cmfb_diode nfet_01v8 $mirror_n [expr {[rule cmfb_gain] * $pmos}] "the CMFB mirror's PMOS units"
    apply $add vbp_feed nfet_01v8 $mirror_n [expr {$fold_diode * $pmos}] "the folding source diode's PMOS units"
    apply $add vcasp_feed nfet_01v8 $mirror_n $per_unit "the current of one cascode unit, for the replica"
    apply $add cmfb_tail nfet_01v8 $mirror_n [rule cmfb_pair_units] "one PMOS unit for each CMFB pair"
    apply $add input nfet_01v8 [dict create w [dict get $input unit] l [dict get $input length]] [dict get $input count] \
        "gm1 at tt and a tail of [format %.2f [dict get $input cold_tail]] V at the cold corner, at least [rule tail_headroom] V"
    apply $add fold_diode pfet_01v8 $mirror_p $fold_diode \
        "a quarter of the folding source at most, in PMOS units of [format %.0f [expr {[pmos_unit_current $spec] * 1e9}]] nA"
    apply $add fold pfet_01v8 $mirror_p $fold_count "I1 + I4 in PMOS units"
    apply $add vcasn_feed pfet_01v8 $mirror_p 1 "one PMOS unit into the NMOS cascode replica"
    apply $add cascode_p pfet_01v8 $cascode_unit [dict get $cascode count] [dict get $cascode reason]
    apply $add replica_p pfet_01v8 $cascode_unit 1 "one cascode unit at the cascode's density"
    apply $add level_p pfet_01v8 $level_p_size 1 \
        "the fewest that leave the folding source [format %.3f $cold_fold] V at the cold corners, at least [expr {[rule fold_headroom] + [rule fold_margin]}] V" $level_p
    apply $add cascode_n nfet_01v8 $cascode_n $sink_cascodes "I4 in PMOS units, one replica's current each"
    apply $add replica_n nfet_01v8 $cascode_n 1 "one NMOS cascode unit"
    apply $add level_n nfet_01v8 $level_n_size 1 \
        "the fewest that leave the sinks [format %.3f $cold_sink] V at the cold corners, at least [rule sink_headroom] V" $level_n
    apply $add cmfb_input nfet_01v8 [unit_size $spec cmfb_input] 1 "the CMFB pairs, one bias unit a device"
    apply $add cmfb_load pfet_01v8 $mirror_p 1 "one PMOS unit a side"
    apply $add cmfb_mirror pfet_01v8 $mirror_p [rule cmfb_gain] "twice the sense side, for the CMFB's loop gain"

    set predictions [predict_ota $spec $tables $sizes $input $cascode $qi $f1 $fold $sink]
    return [dict create spec $spec sizes $sizes reasons $reasons predictions $predictions qi $qi x $x f1 $f1 \
        gm1 $gm1 input $input cascode $cascode]
}

# PREDICTIONS AT TT
proc puctra::sizing_warnings {xp rise delta} {
    set warnings {}
    if {$xp < 2.5} { lappend warnings [format "xp of %.2f is near the chart's pole at 2" $xp] }
    if {$rise - 1 > 2 * $delta} {
        lappend warnings [format "the predicted Q rise of %.3f is more than twice delta" [expr {$rise - 1}]]
    }
    return $warnings
}

proc puctra::device_width {sizes key} {
    return [expr {[dict get $sizes $key w] * [dict get $sizes $key m]}]
}

proc puctra::small_signal {tables key device length vds vsb current width} {
    set corner {tt 27}
    set density [expr {$current / ($width * 1e-6)}]
    set values [dict create]
    asking $key "in the predictions at tt" {
        foreach quantity {gm_id gmb_gm gm_gds cgs_w csb_w cgd_w cdb_w} {
            dict set values $quantity [lookup $tables $device $corner $quantity $length $vds $vsb id_w $density]
        }
    }
    set gm [expr {[dict get $values gm_id] * $current}]
    dict set values gm $gm
    dict set values gmb [expr {[dict get $values gmb_gm] * $gm}]
    dict set values ro [expr {[dict get $values gm_gds] / $gm}]
    return $values
}

proc puctra::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# fold and sink are the VSD of the folding source and the VDS of the sinks at tt.
proc puctra::predict_ota {spec tables sizes input cascode qi f1 fold sink} {
    set unit [dict get $spec bias_unit]
    set vdd [dict get $spec vdd]
    set f0 [dict get $spec f0]
    set pi [expr {acos(-1)}]
    set output [expr {$vdd / 2.0}]
    set input_current [dict get $input current]
    set current [dict get $cascode current]
    set pmos [pmos_unit_current $spec]

    set fold_node [expr {$vdd - $fold}]
    set tail [dict get $input tail]

    set m1 [small_signal $tables input nfet [dict get $sizes input l] [expr {$fold_node - $tail}] $tail \
        $input_current [device_width $sizes input]]
    set m3 [small_signal $tables fold pfet [dict get $sizes fold l] $fold 0 \
        [expr {$input_current + $current}] [device_width $sizes fold]]
    set m4 [small_signal $tables cascode_p pfet [dict get $sizes cascode_p l] [expr {$fold_node - $output}] $fold \
        $current [device_width $sizes cascode_p]]
    set m5 [small_signal $tables cascode_n nfet [dict get $sizes cascode_n l] [expr {$output - $sink}] $sink \
        $current [device_width $sizes cascode_n]]
    set sinks [small_signal $tables sink nfet [dict get $sizes sink l] $sink 0 $current \
        [expr {[dict get $sizes sink w] * ([dict get $sizes sink m] + [dict get $sizes cm_control m])}]]

    # gain
    set ro4 [dict get $m4 ro]
    set ro5 [dict get $m5 ro]
    set up [expr {$ro4 + (1 + ([dict get $m4 gm] + [dict get $m4 gmb]) * $ro4) \
        * [parallel [dict get $m1 ro] [dict get $m3 ro]]}]
    set down [expr {$ro5 + (1 + ([dict get $m5 gm] + [dict get $m5 gmb]) * $ro5) * [dict get $sinks ro]}]
    set gm1 [dict get $m1 gm]
    set gain [expr {$gm1 * [parallel $up $down]}]

    # second pole
    set own [expr {([dict get $m4 cgs_w] + [dict get $m4 csb_w]) * [device_width $sizes cascode_p] * 1e-6}]
    set node [expr {[dict get $m1 cdb_w] * [device_width $sizes input] * 1e-6 \
        + [dict get $m3 cdb_w] * [device_width $sizes fold] * 1e-6 + [dict get $spec fold_wiring] \
        + [dict get $spec fold_coupling] + $own}]
    set conductance [expr {[dict get $m4 gm] + [dict get $m4 gmb] + 1 / $ro4}]
    set fold_pole [expr {$conductance / (2 * $pi * $node)}]
    set feedforward [expr {[dict get $m1 cgd_w] * [device_width $sizes input] * 1e-6}]
    set zero [expr {$gm1 / (2 * $pi * $feedforward)}]
    set p2 [expr {1 / (1 / $fold_pole + 1 / $zero)}]
    set xp [expr {$p2 / ($qi * $f0)}]
    set rise [expr {$xp > 2 ? [closed_form $xp] : Inf}]

    # supply current, ibias included
    set supply [expr {[dict get $spec ibias] + 2 * ($input_current + $current) \
        + [dict get $sizes fold_diode m] * $pmos + [dict get $sizes vcasp_feed m] * $unit + $pmos \
        + 2 * $pmos + [dict get $sizes cmfb_mirror m] * $pmos}]

    set warnings [sizing_warnings $xp $rise [dict get $spec delta]]
    return [dict create qi $qi f0_hz $f0 gain_vv $gain gm1_us [expr {$gm1 * 1e6}] cn1_ff [expr {$node * 1e15}] \
        fold_pole_mhz [expr {$fold_pole / 1e6}] zero_mhz [expr {$zero / 1e6}] p2_mhz [expr {$p2 / 1e6}] \
        paper_pole_mhz [expr {[dict get $m4 gm] / (4 * $pi * $node) / 1e6}] \
        xp $xp q_rise $rise q [expr {$qi * $rise}] idd_ua [expr {$supply * 1e6}] \
        vsd_fold_v $fold v_sink_v $sink v_tail_v $tail warnings $warnings]
}
