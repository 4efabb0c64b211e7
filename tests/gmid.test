namespace eval gmid_tests {
    namespace import ::tcltest::*
    variable cases [file join [testsDirectory] cases]
    variable root [file dirname [testsDirectory]]

    proc small {} {
        variable cases
        return [puctra::read_table [file join $cases table_small.csv]]
    }

    # A copy of the small table with one line changed, for the reading failures.
    proc changed_table {name pattern replacement} {
        variable cases
        variable root
        set path [file join $root build tests gmid $name.csv]
        file mkdir [file dirname $path]
        set text [puctra::read_text [file join $cases table_small.csv] table]
        puctra::write_text $path [regsub -all -line $pattern $text $replacement]
        return $path
    }

    # NAMES
    test corner-name {a cold corner gets an n for its sign} -body {
        list [puctra::corner_name ss -40] [puctra::corner_name tt 27]
    } -result {ss_n40 tt_27}

    test kit-missing {a kit folder without sky130A fails} -setup {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) [file join $root build tests nokit]
    } -body {
        puctra::kit_models
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -match glob -result {cannot read the kit's models *nokit/sky130A/libs.tech/combined/sky130.lib.spice}

    # SWEEP ROWS
    test sweep-columns {the table columns from one raw nfet point, by hand} -body {
        lmap value [lindex [puctra::sweep_rows [file join $cases sweep_small.txt] 1] 0] { format %.5g $value }
    } -result {1 0.5 0.9 0.25 0.05 25 0.2 250 4e-09 1.75e-09 1.25e-09 7.5e-10 4.005e-10 2.8993e-09 4.9735e+07}

    test sweep-pfet-signs {a pfet point with negative voltages and current gives the same magnitudes} -body {
        lassign [puctra::sweep_rows [file join $cases sweep_small.txt] 1] nfet pfet
        expr {$nfet eq $pfet}
    } -result 1

    test sweep-garbled {a garbled raw line fails} -setup {
        set path [file join $root build tests gmid sweep_garbled.txt]
        file mkdir [file dirname $path]
        puctra::write_text $path " 5.0e-01 9.0e-01 0 1.0e-07 2.5e-06 nan"
    } -body {
        puctra::sweep_rows $path 1
    } -returnCodes error -match glob -result {*sweep_garbled.txt: ' 5.0e-01 9.0e-01 0 1.0e-07 2.5e-06 nan' does not parse}

    test sweep-missing {a missing raw sweep fails} -body {
        puctra::sweep_rows [file join $cases absent.txt] 1
    } -returnCodes error -match glob -result {cannot read ngspice sweep *absent.txt}

    # READING
    test read-header {the first line gives device, corner, temperature and ngspice version} -body {
        set table [small]
        list [dict get $table model] [dict get $table process] [dict get $table temp] [dict get $table version]
    } -result {sky130_fd_pr__nfet_01v8 tt 27 45}

    test read-axes {the grid axes} -body {
        dict get [small] axes
    } -result {l {1.0 2.0} vds {0.1 0.9} vsb {0.0 0.5}}

    test read-missing {a missing table fails} -body {
        puctra::read_table [file join $cases absent.csv]
    } -returnCodes error -match glob -result {cannot read gm/ID table *absent.csv}

    test read-garbled {a garbled line fails with its line number} -body {
        puctra::read_table [changed_table garbled {^1,0.5,0.1,0,.*$} "1,0.5,0.1,0,1e-1,2O,0.3"]
    } -returnCodes error -match glob -result {*garbled.csv:5: '1,0.5,0.1,0,1e-1,2O,0.3' does not parse}

    test read-first-line {a table without its first line fails} -body {
        puctra::read_table [changed_table unnamed {^# .*$} ""]
    } -returnCodes error -match glob -result {*unnamed.csv: the first line does not name the device, corner, temperature and ngspice version}

    test read-holes {a table with a missing sweep fails} -body {
        puctra::read_table [changed_table holes {^2,[0-9.]+,0.9,0.5,.*\n} ""]
    } -returnCodes error -match glob -result {*holes.csv does not hold every L, VDS and VSB of its grid}

    # LOOKUP ALONG VGS
    test lookup-gm-id {gm/ID 22 lies on the branch above the peak, between VGS 0.4 and 0.5} -body {
        format %.4f [puctra::table_lookup [small] vgs 1 0.1 0 gm_id 22]
    } -result 0.4600

    test lookup-density {a density between two rows interpolates in log ID} -body {
        format %.4f [puctra::table_lookup [small] vgs 1 0.1 0 id_w [expr {sqrt(1e-2 * 1e-1)}]]
    } -result 0.4500

    test lookup-quantity {a quantity at that bias, by hand} -body {
        format %.4g [puctra::table_lookup [small] cgg_w 1 0.1 0 gm_id 22]
    } -result 1.46e-09

    # LOOKUP ACROSS THE GRID
    test lookup-trilinear {between every grid node, (L + VDS + VSB) 1e-10 by hand} -body {
        format %.4g [puctra::table_lookup [small] csb_w 1.5 0.5 0.25 gm_id 20]
    } -result 2.25e-10

    test lookup-grid-node {on a grid node the node's own value} -body {
        format %.4f [puctra::table_lookup [small] gm_gds 2 0.9 0.5 gm_id 20]
    } -result 610.0000

    test lookup-gain-geometric {gm/gds between the nodes is their geometric mean} -body {
        format %.4f [puctra::table_lookup [small] gm_gds 1.5 0.5 0.25 gm_id 20]
    } -result 169.0102

    # LOOKUP LIMITS
    test limit-l-low {L just under the swept range fails} -body {
        puctra::table_lookup [small] vgs 0.99 0.1 0 gm_id 20
    } -returnCodes error -match glob -result {l 0.99 is outside the swept range 1.0 to 2.0 of *}

    test limit-l-high {L just over the swept range fails} -body {
        puctra::table_lookup [small] vgs 2.01 0.1 0 gm_id 20
    } -returnCodes error -match glob -result {l 2.01 is outside the swept range 1.0 to 2.0 of *}

    test limit-vds-low {VDS just under the swept range fails} -body {
        puctra::table_lookup [small] vgs 1 0.09 0 gm_id 20
    } -returnCodes error -match glob -result {vds 0.09 is outside the swept range 0.1 to 0.9 of *}

    test limit-vds-high {VDS just over the swept range fails} -body {
        puctra::table_lookup [small] vgs 1 0.91 0 gm_id 20
    } -returnCodes error -match glob -result {vds 0.91 is outside the swept range 0.1 to 0.9 of *}

    test limit-vsb-low {a negative VSB fails} -body {
        puctra::table_lookup [small] vgs 1 0.1 -0.01 gm_id 20
    } -returnCodes error -match glob -result {vsb -0.01 is outside the swept range 0.0 to 0.5 of *}

    test limit-vsb-high {VSB just over the swept range fails} -body {
        puctra::table_lookup [small] vgs 1 0.1 0.51 gm_id 20
    } -returnCodes error -match glob -result {vsb 0.51 is outside the swept range 0.0 to 0.5 of *}

    test limit-gm-id-high {gm/ID just over the peak fails} -body {
        puctra::table_lookup [small] vgs 1 0.1 0 gm_id 25.1
    } -returnCodes error -result {gm_id 25.1 is outside the swept range 15 to 25 at L 1.0, VDS 0.1, VSB 0.0}

    test limit-gm-id-low {gm/ID just under the last row fails} -body {
        puctra::table_lookup [small] vgs 1 0.1 0 gm_id 14.9
    } -returnCodes error -result {gm_id 14.9 is outside the swept range 15 to 25 at L 1.0, VDS 0.1, VSB 0.0}

    test limit-density-low {a density under the branch fails, though a row below the peak holds it} -body {
        puctra::table_lookup [small] vgs 1 0.1 0 id_w 5e-3
    } -returnCodes error -result {id_w 5e-3 is outside the swept range 0.01 to 1 at L 1.0, VDS 0.1, VSB 0.0}

    test limit-density-high {a density over the last row fails} -body {
        puctra::table_lookup [small] vgs 1 0.1 0 id_w 1.1
    } -returnCodes error -result {id_w 1.1 is outside the swept range 0.01 to 1 at L 1.0, VDS 0.1, VSB 0.0}

    test limit-column {an unknown column fails} -body {
        puctra::table_lookup [small] ro 1 0.1 0 gm_id 20
    } -returnCodes error -result {the tables have no column ro}

    # HIGHEST GM/ID UNDER AN FT BOUND
    test highest-crossing {the bound falls between two rows} -body {
        format %.4f [puctra::highest_gm_id [small] 1 0.1 0 5.5e7]
    } -result 22.5000

    test highest-unreachable {a bound above every row fails} -body {
        puctra::highest_gm_id [small] 1 0.1 0 2e9
    } -returnCodes error -result {no bias at L 1.0, VDS 0.1, VSB 0.0 reaches fT of 2e9 Hz}

    # Rows of L, VGS, VDS, VSB, id_w, gm_id, ... ft, with gm/ID peaking first.
    proc branch_rows {second third} {
        return [list \
            [list 1 0.4 0.9 0 1e-2 25 0.3 100 1e-9 0 0 0 0 0 1e7] \
            [list 1 0.5 0.9 0 1e-1 {*}$second] \
            [list 1 0.6 0.9 0 1 {*}$third]]
    }

    test highest-later-row {the higher gm/ID is taken when it comes later} -body {
        puctra::node_highest_gm_id 5e8 [branch_rows {18 0.3 100 1e-9 0 0 0 0 0 6e8} {21 0.3 100 1e-9 0 0 0 0 0 1e9}] here
    } -result 21

    test highest-earlier-row {the higher gm/ID is taken when it comes earlier, at the crossing} -body {
        format %.4f [puctra::node_highest_gm_id 5e8 [branch_rows {21 0.3 100 1e-9 0 0 0 0 0 6e8} {18 0.3 100 1e-9 0 0 0 0 0 1e9}] here]
    } -result 21.6780

    # SECOND METHOD AND HAND CHECK
    test compare-inside {a table 1.9% over the single device passes} -body {
        format %.3f [puctra::compare_table gm/ID 20 20.38]
    } -result 1.019

    test compare-outside {a table 2.1% under the single device fails} -body {
        puctra::compare_table gm/ID 20 19.58
    } -returnCodes error -result {gm/ID from the table is 0.9790 times the single-device run, outside 2%}

    test hand-inside {values near the plan's pass} -body {
        llength [puctra::check_hand_values 24.38 0.482 360e6 43.7e6]
    } -result 2

    test hand-gm-id-past {gm/ID 5.1% over 24.4 fails} -body {
        puctra::check_hand_values 25.65 0.482 360e6 43.7e6
    } -returnCodes error -result {hand check at tt, 27 C: nfet gm/ID 25.65 is not within 5% of 24.4}

    test hand-vgs-past {VGS 31 mV under 0.48 V fails} -body {
        puctra::check_hand_values 24.38 0.449 360e6 43.7e6
    } -returnCodes error -result {hand check at tt, 27 C: nfet VGS 0.449 V is not within 30 mV of 0.48 V}

    test hand-ro-swapped {ro read at the wrong VSD fails both} -body {
        puctra::check_hand_values 24.38 0.482 43.7e6 360e6
    } -returnCodes error -result {hand check at tt, 27 C: pfet ro 44 Mohm at VSD 0.9 V is not within 25% of 361 Mohm; pfet ro 360.0 Mohm at VSD 0.25 V is not within 25% of 42 Mohm}

    test hand-ro-half {ro at 0.25 V off by a factor of 2 fails} -body {
        puctra::check_hand_values 24.38 0.482 360e6 21e6
    } -returnCodes error -result {hand check at tt, 27 C: pfet ro 21.0 Mohm at VSD 0.25 V is not within 25% of 42 Mohm}
}
