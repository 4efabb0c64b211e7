namespace eval resonator_tests {
    namespace import ::tcltest::*

    # TRANSCONDUCTANCES
    test gm-differential {Gm against the differential load, 100 kHz on 1 pF} -body {
        format %.4g [expr {[puctra::differential_gm 100e3 1e-12] * 1e6}]
    } -result 0.6283

    test gm-input-device {gm1 of one input device is twice Gm} -body {
        format %.4g [expr {[puctra::input_device_gm 100e3 1e-12] * 1e6}]
    } -result 1.257

    test gm-garbled {a load that is not a number fails} -body {
        puctra::differential_gm 100e3 1pF
    } -returnCodes error -result {load C must be a positive number, not '1pF'}

    # INTRINSIC Q
    test qi-from-delta {Qi takes the whole tolerable rise} -body {
        format %.4f [puctra::intrinsic_q 10 0.1]
    } -result 9.0909

    test qi-zero-delta {a rise of 0 fails} -body {
        puctra::intrinsic_q 10 0
    } -returnCodes error -result {tolerable Q rise delta must be a positive number, not '0'}

    # GAIN BOUND
    test gain-at-bound {a gain of exactly 2 Q meets the target} -body {
        puctra::gain_bound 20 10
    } -result {bound 10.0 target 10 met 1}

    test gain-past-bound {a gain just under 2 Q misses it} -body {
        dict get [puctra::gain_bound 19.99 10] met
    } -result 0

    test gain-missing {a missing gain fails} -body {
        puctra::gain_bound "" 10
    } -returnCodes error -result {OTA gain must be a positive number, not ''}

    # POLE TARGET
    test pole-target {f1 = x Qi f0} -body {
        format %.4g [puctra::pole_target 100e3 9.0909 22]
    } -result 2e+07

    # PAPER CASE
    test paper-case {the 8 MHz, 1.18 pF case gives 59.3 uS and 800 MHz} -body {
        set lines [puctra::paper_case]
        list [string match "Gm = w0 C = 59.3 uS*ratio 0.989" [lindex $lines 0]] \
            [string match "*= 2 Gm = 118.6 uS" [lindex $lines 1]] \
            [string match "pole target f1 = x Qi f0 = 800 MHz*" [lindex $lines 2]]
    } -result {1 1 1}

    test paper-gm-inside {Gm 1.9% under 60 uS passes} -body {
        puctra::check_paper_figures 58.86e-6 800e6
    } -result {}

    test paper-gm-outside {Gm 2.1% under 60 uS fails} -body {
        puctra::check_paper_figures 58.74e-6 800e6
    } -returnCodes error -result {Gm of the paper's case is 58.74 uS, more than 2% from its 60 uS}

    test paper-gm-above {Gm 2.1% over 60 uS fails} -body {
        puctra::check_paper_figures 61.26e-6 800e6
    } -returnCodes error -result {Gm of the paper's case is 61.26 uS, more than 2% from its 60 uS}

    test paper-pole-off {a pole target of 801 MHz fails} -body {
        puctra::check_paper_figures 59.3e-6 801e6
    } -returnCodes error -result {the paper's pole target comes out at 801.000 MHz, not its 800 MHz}
}
