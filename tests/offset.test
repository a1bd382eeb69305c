# offset.test: the offset bench's bisection and judgement

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches offset.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] offset-test-[pid]]
file mkdir $scratch

# Trials of a synthetic SA: d = d0 + slope * q (V, q in fC); dout = 1 when d < vos. Each trial as the deck
# prints it: k q d dout held snmin rnmin q0 q1 vsup.
proc synthetic {pattern vos d0 slope {vsup 1.8}} {
    set stored0 [dict get $offset::cell0 $pattern]
    set outcomes {}
    set trials {}
    for {set n 0} {$n < $offset::steps + 2} {incr n} {
        lassign [offset::bisect $outcomes $offset::range_fc] lo hi
        set q [expr {$n == 0 ? $lo : ($n == 1 ? $hi : ($lo + $hi) / 2.0)}]
        set d [expr {$d0 + $slope * $q}]
        set out [expr {$d < $vos ? 1 : 0}]
        set v [expr {$out ? $vsup : 0.0}]
        set sn [expr {$out ? 0.0 : $vsup}]
        set rn [expr {$out ? $vsup : 0.0}]
        lappend trials [list $n $q $d $v $v $sn $rn [expr {$stored0 * $vsup}] [expr {(1 - $stored0) * $vsup}] $vsup]
        lappend outcomes $out
    }
    return $trials
}

# resolution of d at the end of the bisection, V
proc resolution {slope} {
    expr {2.0 * $offset::range_fc * $slope / (1 << $offset::steps)}
}

# ---------------------------------------------------------------------------------------------------------
# (a) known answer

test offset-a-1 {pattern a, +23.4 mV: found within the resolution, sign kept} -body {
    set slope 0.02
    set v [offset::judge a [synthetic a 0.0234 0.019 $slope] 1.8]
    expr {abs($v - 0.0234) <= [resolution $slope]}
} -result 1

test offset-a-2 {pattern b, -17.2 mV with a negative residual at q = 0: found, sign kept} -body {
    set slope 0.025
    set v [offset::judge b [synthetic b -0.0172 -0.02 $slope] 1.8]
    expr {abs($v + 0.0172) <= [resolution $slope]}
} -result 1

test offset-a-3 {a factor of 2 or a swapped sign is caught: 5 mV is not read as 10, 2.5 or -5} -body {
    set v [expr {[offset::judge a [synthetic a 0.005 0.0 0.02] 1.8] * 1e3}]
    list [expr {abs($v - 5.0) < 0.2}] [expr {abs($v - 10.0) < 0.2}] [expr {abs($v - 2.5) < 0.2}] [expr {abs($v + 5.0) < 0.2}]
} -result {1 0 0 0}

test offset-a-4 {the offset is d measured at the change, not q times an assumed slope} -body {
    # same SA and threshold, bitlines twice as heavy: q at the change doubles, the offset does not
    set a [offset::judge a [synthetic a 0.012 0.0 0.02] 1.8]
    set b [offset::judge a [synthetic a 0.012 0.0 0.01] 1.8]
    expr {abs($a - $b) < 2.0 * [resolution 0.02]}
} -result 1

# ---------------------------------------------------------------------------------------------------------
# (b) figures

test offset-b-1 {figures: vos of pattern a, both patterns, 4/3 with both signs, worst magnitude} -body {
    offset::figures [dict create a 0.006 b -0.009]
} -result {{vos_a_mv = 6.0000} {scaled_vos_a_mv = 8.0000} {scaled_negative_vos_a_mv = -8.0000} {vos_b_mv = -9.0000} {scaled_vos_b_mv = -12.0000} {scaled_negative_vos_b_mv = 12.0000} {vos_mv = 6.0000} {vos_worst_abs_mv = 9.0000}}

test offset-b-2 {the worst magnitude is the same in either order of the patterns} -body {
    set one [lindex [offset::figures [dict create a -0.009 b 0.006]] end]
    set two [lindex [offset::figures [dict create b 0.006 a -0.009]] end]
    set three [lindex [offset::figures [dict create a 0.006 b -0.009]] end]
    list $one $two $three
} -result {{vos_worst_abs_mv = 9.0000} {vos_worst_abs_mv = 9.0000} {vos_worst_abs_mv = 9.0000}}

test offset-b-3 {a pattern without an offset is an error} -body {
    offset::figures [dict create a 0.006]
} -returnCodes error -match glob -result {*no offset for pattern b*}

test offset-b-4 {every line is a comment or a figure "name = number"} -body {
    set bad {}
    foreach line [offset::figures [dict create a 0.001 b -0.002]] {
        if {![regexp {^[a-z_0-9]+ = [-+0-9.e]+$} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test offset-b-5 {one pattern run alone: its figures only, and vos_mv only where pattern a runs} -body {
    set saved $offset::patterns
    set offset::patterns {b}
    set r [catch {offset::figures [dict create b -0.009]} out]
    set offset::patterns $saved
    list $r $out
} -result {0 {{vos_b_mv = -9.0000} {scaled_vos_b_mv = -12.0000} {scaled_negative_vos_b_mv = 12.0000} {vos_worst_abs_mv = 9.0000}}}

# ---------------------------------------------------------------------------------------------------------
# (c) missing or garbled input

proc with {trials n field value} {
    set t [lindex $trials $n]
    set i [lsearch {k q d out held snmin rnmin q0 q1 vsup} $field]
    lset t $i $value
    lset trials $n $t
    return $trials
}

test offset-c-1 {a trial missing from a pattern} -body {
    offset::judge a [lrange [synthetic a 0.003 0.0 0.02] 0 end-1] 1.8
} -returnCodes error -match glob -result {*trial lines, expected*}

test offset-c-2 {an unparsed trial line in the log} -body {
    offset::parse "@off a 0 -9 -0.2 1.8 1.8\n@offdone"
} -returnCodes error -match glob -result {*unparsed trial line*}

test offset-c-3 {a trial of an unknown pattern} -body {
    offset::parse "@off c 0 -9 -0.2 1.8 1.8 0 1.8 0 1.8 1.8"
} -returnCodes error -match glob -result {*unknown pattern 'c'*}

test offset-c-4 {a trial run at another q than the bisection asks} -body {
    offset::judge a [with [synthetic a 0.003 0.0 0.02] 5 q 1.0] 1.8
} -returnCodes error -match glob -result {*the bisection asks for*}

test offset-c-5 {nan where a number belongs} -body {
    offset::judge a [with [synthetic a 0.003 0.0 0.02] 3 d nan] 1.8
} -returnCodes error -match glob -result {*not a number*}

test offset-c-6 {a failed measure's sentinel for d} -body {
    offset::judge a [with [synthetic a 0.003 0.0 0.02] 3 d 99] 1.8
} -returnCodes error -match glob -result {*no bitline difference measured*}

test offset-c-7 {an SA that did not decide: neither line fell} -body {
    offset::judge a [with [with [synthetic a 0.003 0.0 0.02] 7 snmin 1.8] 7 rnmin 1.8] 1.8
} -returnCodes error -match glob -result {*did not decide*}

test offset-c-8 {an SA that did not decide: the loser's line dipped below half the supply} -body {
    set t [synthetic a 0.003 0.0 0.02]
    set out [lindex $t 7 3]
    offset::judge a [with $t 7 [expr {$out > 0.9 ? "rnmin" : "snmin"}] 0.7] 1.8
} -returnCodes error -match glob -result {*did not decide*}

test offset-c-9 {dout between the rails} -body {
    offset::judge a [with [synthetic a 0.003 0.0 0.02] 4 out 0.9] 1.8
} -returnCodes error -match glob -result {*not at a rail*}

test offset-c-10 {dout changed after the decision} -body {
    set t [synthetic a 0.003 0.0 0.02]
    offset::judge a [with $t 4 held [expr {[lindex $t 4 4] > 0.9 ? 0.0 : 1.8}]] 1.8
} -returnCodes error -match glob -result {*did not hold*}

test offset-c-11 {dout that disagrees with the line that fell} -body {
    set t [synthetic a 0.003 0.0 0.02]
    set v [expr {[lindex $t 4 3] > 0.9 ? 0.0 : 1.8}]
    offset::judge a [with [with $t 4 out $v] 4 held $v] 1.8
} -returnCodes error -match glob -result {*line fell*}

test offset-c-12 {no change within the range: an offset beyond +-range} -body {
    offset::judge a [synthetic a [expr {2.0 * $offset::range_fc * 0.02}] 0.0 0.02] 1.8
} -returnCodes error -match glob -result {*no change within the range*}

test offset-c-13 {the cells do not hold the pattern} -body {
    offset::judge b [synthetic a 0.003 0.0 0.02] 1.8
} -returnCodes error -match glob -result {*do not hold pattern b*}

test offset-c-14 {the deck ran at another supply than the corner's} -body {
    offset::judge a [synthetic a 0.003 0.0 0.02 1.62] 1.8
} -returnCodes error -match glob -result {*did not reach the deck*}

test offset-c-15 {bitlines that do not follow q} -body {
    offset::judge a [synthetic a 0.003 0.0 -0.02] 1.8
} -returnCodes error -match glob -result {*no change within the range*}

test offset-c-16 {a kit-free ngspice deck whose measure found nothing fails the run} -body {
    set deck [file join $::scratch nomeas.sp]
    set f [open $deck w]
    puts $f "* a measure that finds nothing\nV1 n 0 pwl(0 0 1n 1)\nR1 n 0 1k\n.control\ntran 10p 1n\nmeas tran t1 when v(n)=2 rise=1\necho @offdone\n.endc\n.end"
    close $f
    spice::run $deck $::scratch {^@offdone} "the test" "no marker"
} -returnCodes error -match glob -result {*ngspice printed*}

test offset-c-17 {the bench run outside signoff names what is missing} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {k v} $saved {
        unset ::env($k)
    }
    set r [catch offset::main msg]
    array set ::env $saved
    list $r [string match {*SIGNOFF_HEADER is not set*} $msg]
} -result {1 1}

test offset-c-18 {a pattern the bench does not know, or one named twice, is refused before anything runs} -body {
    set saved $offset::patterns
    set r [list [catch {offset::main {c}} m1] [string match *usage* $m1] [catch {offset::main {a a}} m2] [string match *usage* $m2]]
    lappend r [expr {$offset::patterns eq $saved}]
} -result {1 1 1 1 1}

file delete -force $scratch
cleanupTests
