package require tcltest
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require puctra

# Each file registers its tests in this interpreter, and the counts add up over all files.
# Options from the command line, such as -file, follow the defaults.
tcltest::configure -verbose {} -testdir [file dirname [file normalize [info script]]] {*}$argv
proc tcltest::cleanupTestsHook {} {}

# Only the files that -file and -notfile leave are sourced.
foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
    set name [file tail $file]
    set wanted [lmap pattern [tcltest::matchFiles] { string match $pattern $name }]
    set unwanted [lmap pattern [tcltest::skipFiles] { string match $pattern $name }]
    if {1 in $wanted && 1 ni $unwanted} { source $file }
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "$passed passed, $failed failed"
if {$skipped} {
    puts "a test was skipped, which this suite does not allow: $tcltest::skippedBecause"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
