# pattern_status.test: the main job's verdict on whether the pattern bench read every bit back

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases pattern]

proc status {args} {
    set script [file join $::root scripts pattern_status.tcl]
    set code [catch {exec tclsh $script {*}$args 2>@1} out opts]
    set rc [expr {$code ? [lindex [dict get $opts -errorcode] 2] : 0}]
    return [list $rc $out]
}

test pattern-status-1 {every bit read back: exit 0, misses marked pending or not} -body {
    lassign [status [file join $cases good] [file join $cases sim.log] [file join $cases pending]] rc out
    list $rc [regexp {tt: read back, checkerboard 256 of 256 bits, hammer 128 of 128} $out] \
        [regexp {row device_stress: missed, pending} $out] [regexp {row bitline_floor: missed, NOT pending} $out]
} -result {0 1 1 1}

test pattern-status-2 {one bit wrong: exit 1} -body {
    lassign [status [file join $cases bad] [file join $cases sim.log] [file join $cases pending]] rc out
    list $rc [regexp {ss_hot: READ WRONG, checkerboard 255 of 256} $out]
} -result {1 1}

test pattern-status-3 {a garbled figure: exit 2, never a pass} -body {
    lassign [status [file join $cases missing] [file join $cases sim.log] [file join $cases pending]] rc out
    list $rc [regexp {no figure hammer_bits_correct} $out]
} -result {2 1}

test pattern-status-4 {no run at all: exit 2} -body {
    lassign [status [file join $cases nowhere] [file join $cases sim.log] [file join $cases pending]] rc out
    list $rc [regexp {no run.log} $out]
} -result {2 1}

cleanupTests
