# ----------------------------------------------------------------------------
# all.tcl  runs every measurement test file
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import ::tcltest::*
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] okera-meas-[pid]]
file mkdir $tmp
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -tmpdir $tmp
# The last cleanup of runAllTests holds the totals over all files.
set ::okera_counts {0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::okera_counts [list $numTests(Passed) $numTests(Failed)]
}
runAllTests
lassign $::okera_counts passed failed
file delete -force $tmp
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
