# pattern_status.test: the main job's verdict on whether the pattern bench read every bit back

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# the cases are written here, as the runs would leave them (run logs are not committed)
set cases [file join [::tcltest::temporaryDirectory] pattern_status_cases]
proc put {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
put [file join $cases good tt run.log] "bits_correct = 256\nbits_read = 256\nhammer_bits_correct = 128\nhammer_bits_read = 128\n"
put [file join $cases bad ss_hot run.log] "bits_correct = 255\nbits_read = 256\nhammer_bits_correct = 128\nhammer_bits_read = 128\n"
put [file join $cases missing tt run.log] "bits_correct = 256\nbits_read = 256\nhammer_bits_correct = garbled\nhammer_bits_read = 128\n"
put [file join $cases sim.log] "row pattern, met: 256 bits (at least 256) at tt\nrow device_stress, missed: 2.1 V (at most 2) at tt\nrow bitline_floor, missed: -0.31 V (at least -0.3) at tt\n"
file copy -force [file join $here cases pattern pending] [file join $cases pending]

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
