# all.tcl: runs every tests/*.test, each in its own tclsh

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 0 {*}$argv
set failed [runAllTests]
exit [expr {$failed ? 1 : 0}]
