# qcrit.test: the Qcrit search

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches qcrit qcrit_lib.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] qcrit-test-[pid]]
file mkdir $scratch

# A synthetic node: each case flips at and above its threshold (fC). Counts the calls.
set calls 0
proc synthetic {thresholds pairs} {
    incr ::calls
    set out [dict create]
    foreach pair $pairs {
        lassign $pair c q
        dict set out $c [expr {$q >= [dict get $thresholds $c] ? 1 : 0}]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------------------
# (a) known threshold

test qcrit-a-1 {the fixed step count brings 0.2 .. 200 fC to 1 %} -body {
    qcrit::steps_needed 0.2 200 0.01
} -result 10

test qcrit-a-2 {synthetic thresholds: lo < threshold <= hi, hi/lo <= 1.01, fixed count of calls} -body {
    set ::calls 0
    set th {a 3.7 b 41.0 c 0.93 d 199.0}
    set r [qcrit::search {a b c d} [list synthetic $th] 0.2 200 0.01]
    set bad {}
    dict for {c res} $r {
        set lo [dict get $res lo]
        set hi [dict get $res hi]
        set t [dict get $th $c]
        if {[dict get $res status] ne "ok" || !($lo < $t && $t <= $hi) || $hi / $lo > 1.01} {
            lappend bad "$c: $res"
        }
    }
    list $bad $::calls
} -result {{} 12}

test qcrit-a-3 {the design review case: a 1.41 ratio is not rounded up to 1.5} -body {
    set r [qcrit::search {x} [list synthetic {x 14.1}] 0.1 120 0.01]
    set hi [dict get $r x hi]
    expr {$hi >= 14.1 && $hi <= 14.1 * 1.01}
} -result 1

test qcrit-a-4 {a node that never flips up to the bound is flagged and reports the bound} -body {
    set r [qcrit::search {n} [list synthetic {n 500}] 0.2 200 0.01]
    list [dict get $r n status] [dict get $r n lo] [dict get $r n hi]
} -result {never 200 {}}

test qcrit-a-5 {a node that flips at the floor is flagged} -body {
    set r [qcrit::search {f} [list synthetic {f 0.1}] 0.2 200 0.01]
    list [dict get $r f status] [dict get $r f lo] [dict get $r f hi]
} -result {below 0.0 0.2}

test qcrit-a-6 {a callback that leaves a case out is an error} -body {
    qcrit::search {a b} [list apply {{pairs} {return {a 1}}}] 0.2 200 0.01
} -returnCodes error -match glob -result {*gave no answer for case b*}

test qcrit-a-7 {a callback that answers other than 0/1 is an error} -body {
    qcrit::search {a} [list apply {{pairs} {return {a maybe}}}] 0.2 200 0.01
} -returnCodes error -match glob -result {*answered 'maybe' for case a*}

test qcrit-a-8 {LET of 10.4 fC at L = 1 um is 1 MeV cm2/mg, at L = 2 um 0.5} -body {
    list [qcrit::let_of 10.4 1] [qcrit::let_of 10.4 2]
} -result {1.0 0.5}

test qcrit-a-9 {strike polarity: a node at 1 is pulled down, a node at 0 pushed up; I2 = Q/(ta - tb)} -body {
    list [format %.4g [qcrit::strike_amp 15 1]] [format %.4g [qcrit::strike_amp 15 0]]
} -result {-0.0001 0.0001}

test qcrit-a-10 {the ratio figures: 8T lowest survived over 6T lowest flipped; q2_ratio of a never case} -body {
    set six [dict create 6t_q_1 {lo 9.9 hi 10.0 status ok} 6t_qb_0 {lo 9.9 hi 10.0 status ok} \
                 6t_q_0 {lo 50 hi 50.4 status ok} 6t_qb_1 {lo 50 hi 50.4 status ok}]
    set eight [dict create]
    foreach c [qcrit::all_cases 8t] {
        dict set eight $c {lo 30.0 hi 30.2 status ok}
    }
    dict set eight 8t_q_0 {lo 14.1 hi 14.2 status ok}
    foreach c {8t_q2_1 8t_q2_0 8t_q2b_1 8t_q2b_0} {
        dict set eight $c {lo 120.0 hi {} status never}
    }
    set lines [qcrit::report [dict create six $six eight $eight six_min 10.0 bound 120.0 floor 0.1]]
    list [lsearch -inline $lines {ratio = *}] [lsearch -inline $lines {q2_ratio = *}] \
        [lsearch -inline $lines {qcrit_8t_q2_1_fc = *}] [llength [lsearch -all $lines {# 8t_q2*never flipped*}]]
} -result {{ratio = 1.41} {q2_ratio = 12} {qcrit_8t_q2_1_fc = 120} 4}

test qcrit-a-11 {no informational line reads as a figure "name = number"} -body {
    set six [dict create 6t_q_1 {lo 9.9 hi 10.0 status ok}]
    set eight [dict create 8t_q_1 {lo 30.0 hi 30.2 status ok}]
    set bad {}
    foreach line [qcrit::report [dict create six $six eight $eight six_min 10.0 bound 120.0 floor 0.1]] {
        if {![string match "#*" $line] && ![regexp {^[a-z_0-9]+ = [-+0-9.e]+$} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------------------------------------------------
# (b) both orders, real ngspice on ref_6t

test qcrit-b-1 {the four 6T strikes in both orders give the same Qcrit (ngspice, ref_6t, tt)} -body {
    set dir [file join $::scratch order]
    lassign [qcrit::standalone_setup $dir tt 27 1.8 [list [file join $::root cells ref_6t.spice]]] header netlist
    set ctx [qcrit::context $dir $header $netlist 1.8 tt]
    set forward {6t_q_1 6t_q_0 6t_qb_1 6t_qb_0}
    set a [qcrit::search $forward [list qcrit::flips $ctx 6t] 5.0 200.0 0.05]
    set b [qcrit::search [lreverse $forward] [list qcrit::flips $ctx 6t] 5.0 200.0 0.05]
    set diff {}
    foreach c $forward {
        foreach k {lo hi status} {
            if {[dict get $a $c $k] ne [dict get $b $c $k]} {
                lappend diff "$c $k: [dict get $a $c $k] vs [dict get $b $c $k]"
            }
        }
        if {[dict get $a $c status] ne "ok"} {
            lappend diff "$c did not bracket: [dict get $a $c]"
        }
    }
    # the cell's symmetry: Q at 1 and Qb at 0 are one case, and so are Q at 0 and Qb at 1
    if {[dict get $a 6t_q_1 hi] ne [dict get $a 6t_qb_0 hi]} {
        lappend diff "6t_q_1 and 6t_qb_0 differ"
    }
    set diff
} -result {}

# ---------------------------------------------------------------------------------------------------------
# (c) missing waveforms and measures

set good {@qc 6t_q_1 vdd 1.8
@qc 6t_q_1 init:x6.q 1.8
@qc 6t_q_1 init:x6.qb 1e-08
@qc 6t_q_1 check1:x6.q 1.8
@qc 6t_q_1 check1:x6.qb 2e-08}
set ctx6 [dict create vdd 1.8 row 0]

test qcrit-c-1 {a complete result parses and judges} -body {
    qcrit::judge $::ctx6 6t {{6t_q_1 10}} [qcrit::parse_values $::good] ""
} -result {6t_q_1 0}

test qcrit-c-2 {a missing waveform fails with a clear error} -body {
    set text [join [lsearch -all -inline -not [split $::good \n] {*check1:x6.qb*}] \n]
    qcrit::judge $::ctx6 6t {{6t_q_1 10}} [qcrit::parse_values $text] ""
} -returnCodes error -result {missing waveform: no value of check1:x6.qb for case 6t_q_1}

test qcrit-c-3 {a measure that found no event (empty value) fails} -body {
    set text [string map {{check1:x6.q 1.8} {check1:x6.q }} $::good]
    qcrit::judge $::ctx6 6t {{6t_q_1 10}} [qcrit::parse_values $text] ""
} -returnCodes error -match glob -result {measure check1:x6.q of case 6t_q_1 found no value*}

test qcrit-c-4 {a wrong state at t=0+ fails (it is no flip)} -body {
    set text [string map {{init:x6.q 1.8} {init:x6.q 0.2}} $::good]
    qcrit::judge $::ctx6 6t {{6t_q_1 10}} [qcrit::parse_values $text] ""
} -returnCodes error -match glob -result {case 6t_q_1: the state at t=0+ is wrong*}

test qcrit-c-5 {a result printed twice fails} -body {
    qcrit::parse_values "$::good\n@qc 6t_q_1 vdd 1.8"
} -returnCodes error -result {result vdd of case 6t_q_1 printed twice}

test qcrit-c-6 {a real ngspice run whose measure has no waveform fails, naming the line and the log} -body {
    set dir [file join $::scratch nowave]
    file mkdir $dir
    set deck [file join $dir nowave.sp]
    set f [open $deck w]
    puts $f "missing waveform\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n"
    puts $f "meas tran m0 find v(nosuch) at=5n\necho @qc x vdd \$&m0\n.endc\n.end"
    close $f
    qcrit::run_ngspice $deck $dir
} -returnCodes error -match glob -result {ngspice printed '*no such vector*' on */nowave.sp; see */nowave.log}

test qcrit-c-7 {an ngspice run that prints no result line fails} -body {
    set dir [file join $::scratch noresult]
    file mkdir $dir
    set deck [file join $dir noresult.sp]
    set f [open $deck w]
    puts $f "no result\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end"
    close $f
    qcrit::run_ngspice $deck $dir
} -returnCodes error -match glob -result {ngspice printed no result line on */noresult.sp*}

# ---------------------------------------------------------------------------------------------------------
# (d) bad arguments

test qcrit-d-1 {unknown node} -body {
    qcrit::check_node 8t Q3
} -returnCodes error -result {unknown node 'Q3' of the 8T cell: use one of Q, Qb, Q2, Q2b}

test qcrit-d-2 {a 6T has no Q2} -body {
    qcrit::check_node 6t q2
} -returnCodes error -result {unknown node 'q2' of the 6T cell: use one of Q, Qb}

test qcrit-d-3 {BIT=2} -body {
    qcrit::check_bit 2
} -returnCodes error -result {stored bit must be 0 or 1, not '2'}

test qcrit-d-4 {unknown corner nokit, against the project's corner table} -body {
    qcrit::resolve_corner [qcrit::read_corners [file join $::root signoff nyaqore.limits.toml]] nokit
} -returnCodes error -result {unknown corner or process 'nokit': use a corner (tt ss_hot ff_hot sf_cold fs_cold) or a process (tt ss ff sf fs)}

test qcrit-d-5 {a process names its corner of the table: ss is ss_hot, 1.62 V, 125 C} -body {
    set c [qcrit::resolve_corner [qcrit::read_corners [file join $::root signoff nyaqore.limits.toml]] ss]
    list [dict get $c name] [dict get $c vdd] [dict get $c temp]
} -result {ss_hot 1.62 125}

test qcrit-d-6 {unknown process nokit in a context} -body {
    set f [file join $::scratch empty.spice]
    close [open $f w]
    qcrit::context [file join $::scratch ctx] $f $f 1.8 nokit
} -returnCodes error -result {unknown process 'nokit': use one of tt ss ff sf fs}

test qcrit-d-7 {a bisection with its bound under its floor} -body {
    qcrit::steps_needed 10 5 0.01
} -returnCodes error -result {search bound must be at least 10, not 5}

# The command lines: exit non-zero, with the reason on stderr.
proc run_cli {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::root benches qcrit $script] {*}$args} msg opts]
    set code [lindex [dict get $opts -errorcode] 0]
    return [list $status $code [string trim $msg]]
}

test qcrit-d-8 {make qcrit NODE=Q3 fails} -body {
    run_cli qcrit_case.tcl -node Q3 -bit 1
} -match glob -result {1 CHILDSTATUS {qcrit_case: unknown node 'Q3' of the 8T cell*}}

test qcrit-d-9 {make qcrit BIT=2 fails} -body {
    run_cli qcrit_case.tcl -node Q2b -bit 2
} -match glob -result {1 CHILDSTATUS {qcrit_case: stored bit must be 0 or 1, not '2'}}

test qcrit-d-10 {make qcrit CORNER=nokit fails} -body {
    run_cli qcrit_case.tcl -node Q2b -bit 1 -corner nokit
} -match glob -result {1 CHILDSTATUS {qcrit_case: unknown corner or process 'nokit'*}}

test qcrit-d-11 {make qcrit with no NODE fails} -body {
    run_cli qcrit_case.tcl -node "" -bit 1
} -match glob -result {1 CHILDSTATUS {qcrit_case: NODE (-node) is required*}}

test qcrit-d-12 {an unknown option fails} -body {
    run_cli qcrit_case.tcl -node Q -bit 1 -colour red
} -match glob -result {1 CHILDSTATUS {qcrit_case: unknown option '-colour'*}}

test qcrit-d-13 {the signoff bench outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set r [run_cli qcrit_bench.tcl]
    array set ::env $saved
    set r
} -match glob -result {1 CHILDSTATUS {qcrit_bench: SIGNOFF_HEADER is not set*}}

test qcrit-d-14 {the signoff bench at process nokit fails} -body {
    set f [file join $::scratch empty.spice]
    close [open $f w]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER $f SIGNOFF_NETLIST $f SIGNOFF_DIR [file join $::scratch bench] \
                         SIGNOFF_CORNER nokit SIGNOFF_PROCESS nokit SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27]
    set r [run_cli qcrit_bench.tcl]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set r
} -result {1 CHILDSTATUS {qcrit_bench: unknown process 'nokit': use one of tt ss ff sf fs}}

file delete -force $scratch
cleanupTests
