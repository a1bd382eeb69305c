# all.tcl: runs every tests/*.test, each in its own tclsh (`make test-tcl`, `tclsh tests/all.tcl`). Prints the
# counts of tests passed, skipped and failed, and exits 1 when a test failed or a test file did not run to
# its end. Options of tcltest::configure may follow (for example -match qcrit-a-*).

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 0 {*}$argv
set failed [runAllTests]
exit [expr {$failed ? 1 : 0}]
