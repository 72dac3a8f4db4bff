# ------------------------------------------------------------------------------
# run.tcl  -  Runs the measurement tests
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file test_*.tcl -singleproc 1 -verbose e

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped > 0} {
    puts "$skipped tests were skipped, which counts as a failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
