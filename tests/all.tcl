# ------------------------------------------------------------------
# all.tcl: runs every unit test file
# ------------------------------------------------------------------

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests only returns whether a test or a test file failed, so the
# exit status must be set from that value for make to see a failure.
set failed [tcltest::runAllTests]
exit [expr {$failed ? 1 : 0}]
