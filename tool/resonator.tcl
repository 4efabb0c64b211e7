# RESONATOR EQUATIONS
proc puctra::require_positive {name value} {
    if {![positive $value]} { error "$name must be a positive number, not '$value'" }
}

# Gm is the paper's gm, the OTA's differential transconductance against the differential load C.
proc puctra::differential_gm {f0 load} {
    require_positive f0 $f0
    require_positive "load C" $load
    return [expr {2 * acos(-1) * $f0 * $load}]
}

# gm1 of one input device, twice Gm, since the load is built as 2 C from each node to vss and
# each node sees half the differential input.
proc puctra::input_device_gm {f0 load} {
    return [expr {2 * [differential_gm $f0 $load]}]
}

# Q with the second pole absent, given the whole tolerable rise.
proc puctra::intrinsic_q {q delta} {
    require_positive Q $q
    require_positive "tolerable Q rise delta" $delta
    return [expr {double($q) / (1 + $delta)}]
}

# The OTA's own loss bounds Q at half its gain A in V/V.
proc puctra::gain_bound {gain q} {
    require_positive "OTA gain" $gain
    require_positive Q $q
    set bound [expr {$gain / 2.0}]
    return [dict create bound $bound target $q met [expr {$bound >= $q}]]
}

proc puctra::pole_target {f0 qi x} {
    require_positive f0 $f0
    require_positive Qi $qi
    require_positive "pole factor x" $x
    return [expr {$x * $qi * $f0}]
}

# THE PAPER'S CASE
# The OTA-resonator method paper, section III: 8 MHz on 1.18 pF, Qi of 10, and x = 10 read from
# its chart for a rise of 25%. It states gm1 as about 60 uS, which is Gm in our names.
proc puctra::paper_case {} {
    set f0 8e6
    set load 1.18e-12
    set qi 10
    set x 10

    set gm [differential_gm $f0 $load]
    set pole [pole_target $f0 $qi $x]
    set gain [gain_bound [expr {2.0 * $qi}] $qi]
    set gm_ratio [expr {$gm / 60e-6}]
    set lines [list \
        [format "Gm = w0 C = %.1f uS, the paper's about 60 uS, ratio %.3f" [expr {$gm * 1e6}] $gm_ratio] \
        [format "gm1 of each input device, with 2 C from each node to vss, = 2 Gm = %.1f uS" \
            [expr {[input_device_gm $f0 $load] * 1e6}]] \
        [format "pole target f1 = x Qi f0 = %.0f MHz for Qi %d at x %d, the paper's 800 MHz" \
            [expr {$pole / 1e6}] $qi $x] \
        [format "OTA gain of at least 2 Q = %.0f V/V gives A/2 = %.0f against Q %d" \
            [expr {2.0 * $qi}] [dict get $gain bound] $qi]]
    check_paper_figures $gm $pole
    return $lines
}

# Gm within 2% of the paper's 60 uS, and the pole target on its 800 MHz.
proc puctra::check_paper_figures {gm pole} {
    if {abs($gm / 60e-6 - 1) > 0.02} {
        error [format "Gm of the paper's case is %.2f uS, more than 2%% from its 60 uS" [expr {$gm * 1e6}]]
    }
    if {abs($pole / 800e6 - 1) > 1e-9} {
        error [format "the paper's pole target comes out at %.3f MHz, not its 800 MHz" [expr {$pole / 1e6}]]
    }
}
