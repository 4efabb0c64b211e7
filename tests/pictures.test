namespace eval pictures_tests {
    namespace import ::tcltest::*
    variable root [file dirname [testsDirectory]]
    variable folder [file join $root build tests pictures]

    proc python {} {
        if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
            error "PYTHON_EXE is not set, and these tests need it to name a Python with the klayout module"
        }
        return $::env(PYTHON_EXE)
    }

    proc fresh {name} {
        variable folder
        set path [file join $folder $name]
        file delete -force $path
        file mkdir $folder
        return $path
    }

    # A GDS of one cell, with boxes in microns on the given layers.
    proc small_gds {name boxes} {
        set path [fresh $name.gds]
        set script {
import sys
import klayout.db as db
layout = db.Layout()
cell = layout.create_cell("small")
for layer, datatype, left, bottom, right, top in zip(*[iter(map(float, sys.argv[2:]))] * 6):
    cell.shapes(layout.layer(int(layer), int(datatype))).insert(db.DBox(left, bottom, right, top))
layout.write(sys.argv[1])
}
        exec [python] -c $script $path {*}[concat {*}$boxes]
        return $path
    }

    # The exit code and the message of one run of the generator.
    proc picture {args} {
        variable root
        set status [catch {exec [python] [file join $root layout picture.py] {*}$args 2>@1} output options]
        if {!$status} { return [list 0 $output] }
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} { error $output }
        return [list $code [string map {"\nchild process exited abnormally" ""} $output]]
    }

    proc png_size {path} {
        set channel [open $path rb]
        set head [read $channel 24]
        close $channel
        if {![binary scan $head a8x8II signature width height] || $signature ne "\x89PNG\r\n\x1a\n"} {
            error "$path is not a PNG"
        }
        return [list $width $height]
    }

    # PICTURE
    test picture-written {a small GDS gives a PNG 1000 px wide, its height from the cell's box and margin} -setup {
        set gds [small_gds small {{65 20 0 0 20 10} {66 20 4 -1 5 11} {68 20 0 8 20 9}}]
        set png [fresh small.png]
    } -body {
        lassign [picture $gds $png] status
        list $status [png_size $png]
    } -result {0 {1000 623}}

    test picture-named-cell {the cell may be named} -setup {
        set gds [small_gds named {{68 20 0 0 10 10}}]
        set png [fresh named.png]
    } -body {
        lassign [picture $gds $png small] status
        list $status [png_size $png]
    } -result {0 {1000 1000}}

    # FAILURES
    test picture-missing {a missing GDS fails} -body {
        picture [fresh absent.gds] [fresh absent.png]
    } -match glob -result {1 {no GDS at *absent.gds}}

    test picture-garbled {a file that is not a GDS fails} -setup {
        set gds [fresh garbled.gds]
        puctra::write_text $gds "HEADER 600\nBGNLIB\n"
    } -body {
        picture $gds [fresh garbled.png]
    } -match glob -result {1 {*garbled.gds is not a GDS file}}

    test picture-cut {a GDS cut short inside a cell fails with KLayout's reason} -setup {
        set whole [small_gds whole {{68 20 0 0 10 10}}]
        set gds [fresh cut.gds]
        set channel [open $whole rb]
        set bytes [read $channel]
        close $channel
        set channel [open $gds wb]
        puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] - 20}]]
        close $channel
    } -body {
        picture $gds [fresh cut.png]
    } -match glob -result {1 {*cut.gds does not read as GDS: *}}

    test picture-no-top {a GDS without a cell fails} -setup {
        set gds [fresh empty.gds]
        exec [python] -c {import sys, klayout.db; klayout.db.Layout().write(sys.argv[1])} $gds
    } -body {
        picture $gds [fresh empty.png]
    } -match glob -result {1 {*empty.gds has no top cell}}

    test picture-unknown-cell {a cell that the GDS does not hold fails} -setup {
        set gds [small_gds unknown {{68 20 0 0 10 10}}]
    } -body {
        picture $gds [fresh unknown.png] puctra_none
    } -match glob -result {1 {*unknown.gds has no cell puctra_none}}

    # MAKE
    test make-no-python {make pictures without PYTHON_EXE fails and names it} -body {
        variable root
        set saved {}
        foreach name {PYTHON_EXE MAKEFLAGS MFLAGS MAKELEVEL} {
            if {[info exists ::env($name)]} {
                dict set saved $name $::env($name)
                unset ::env($name)
            }
        }
        try {
            catch {exec make -C $root --no-print-directory -n pictures 2>@1} output
        } finally {
            array set ::env $saved
        }
        set output
    } -match glob -result {*PYTHON_EXE is not set, and make pictures needs it*}
}
