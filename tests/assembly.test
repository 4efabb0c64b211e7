namespace eval assembly_tests {
    namespace import ::tcltest::*
    variable layout [file join [file dirname [testsDirectory]] layout]

    # Magic's painting is recorded instead, so that the channel procs run in tclsh.
    proc ::paint_box {layer x0 y0 x1 y1} {
        lappend ::painted [list $layer $x0 $y0 $x1 $y1]
    }
    uplevel #0 [list source [file join $layout assembly.tcl]]

    proc failure {script} {
        list [catch {uplevel 1 $script} message] $message
    }

    proc placed {instance cell x y orientation ports} {
        dict set ::cell_ports $cell [dict create ports $ports rings {}]
        set ::placements($instance) [list $cell $x $y $orientation]
    }

    proc fresh {} {
        set ::painted {}
        set ::cell_ports [dict create]
        array unset ::placements
        set ::wire_lengths [dict create]
    }

    proc layers {} {
        lsort [lmap shape $::painted {lindex $shape 0}]
    }

    # PLACEMENT
    test transform-orientations {the three orientations of the top cell, on one point} -body {
        list [transform 0 3 5] [transform v 3 5] [transform 90 3 5]
    } -result {{3 5} {3 -5} {5 -3}}

    test transform-unknown {an orientation the top cell does not use fails} -body {
        failure {transform 180 3 5}
    } -result {1 {orientation 180 is not one that the top cell uses}}

    test placed-rectangle-turned {a quarter turn clockwise, then the shift} -setup fresh -body {
        placed cell_a some_cell 100 200 90 {}
        placed_rectangle cell_a {0 0 10 20}
    } -result {100 190 120 200}

    test placed-rectangle-mirrored {a mirror about the x axis keeps x and turns y over} -setup fresh -body {
        placed cell_a some_cell 100 200 v {}
        placed_rectangle cell_a {0 0 10 20}
    } -result {100 180 110 200}

    test port-missing {a port that the cell's record lacks fails} -setup fresh -body {
        placed cell_a some_cell 0 0 0 {outp {m3 0 0 340 340}}
        failure {port_of cell_a outn}
    } -result {1 {some_cell has no port outn}}

    # CHANNELS
    test channel-height {two margins and a step between levels, free levels counted} -body {
        channel_height {outp {} outn}
    } -result 3200

    test channel-tracks {a track a level, a stub from each port's face and a via at each pin} -setup fresh -body {
        placed below some_cell 0 0 0 {a {m3 -170 -340 170 0} b {m3 1830 -340 2170 0}}
        set heights [draw_channel test 700 900 {a {} b} [dict create \
            a {{port below a} {vertical 5000}} b {{port below b} {vertical 6000}}]]
        list $heights [layers] [dict get $::wire_lengths a] [dict get $::wire_lengths b]
    } -result {{a 700 b 2500} {m3 m3 m4 m4 via3 via3 via3 via3} 6300 7100}

    test channel-level-shared {two nets apart by the least spacing share a level} -setup fresh -body {
        draw_channel test 700 900 {{a b}} [dict create a {{edge 0} {vertical 1000}} b {{vertical 1700} {edge 3000}}]
    } -result {a 700 b 700}

    test channel-level-overlap {two nets that a level cannot hold apart fail} -setup fresh -body {
        failure {draw_channel test 700 900 {{a b}} [dict create a {{edge 0} {vertical 1000}} b {{vertical 1690} {edge 3000}}]}
    } -result {1 {a and b share a level of channel test and overlap}}

    test channel-no-pins {a level that names a net without pins fails} -setup fresh -body {
        failure {draw_channel test 700 900 {a} [dict create]}
    } -result {1 {channel test has no pins of a}}

    test channel-pin-garbled {a pin of no known kind fails} -setup fresh -body {
        failure {draw_channel test 700 900 {a} [dict create a {{spine 0} {edge 100}}]}
    } -result {1 {pin 'spine 0' is not a port, a vertical or an edge}}

    test channel-port-layer {a port off metal3 has no spine to continue, and fails} -setup fresh -body {
        placed below some_cell 0 0 0 {a {m4 -170 -340 170 0}}
        failure {draw_channel test 700 900 {a} [dict create a {{port below a} {edge 3000}}]}
    } -result {1 {port below a is on m4, not on a metal3 spine}}
}
