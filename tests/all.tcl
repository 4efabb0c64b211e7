package require tcltest
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require puctra

# Each file registers its tests in this interpreter, and the counts add up over all files.
tcltest::configure -verbose {} -testdir [file dirname [file normalize [info script]]]
proc tcltest::cleanupTestsHook {} {}

foreach file [lsort [glob -directory [tcltest::testsDirectory] *.test]] {
    source $file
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
