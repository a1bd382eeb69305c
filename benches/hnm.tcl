# hnm.tcl: the hold-margin command bench, one mismatch sample at one corner

proc fail {msg} {
    puts stderr "hnm: $msg"
    exit 1
}

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (signoff sets it for a command bench)"
    }
    return $::env($name)
}

# The cell's subcircuit text, continuation lines joined.
proc cell_text {netlist name} {
    set f [open $netlist r]
    set lines [split [read $f] \n]
    close $f
    set joined {}
    foreach l $lines {
        if {[string match {+*} $l] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $l 1 end]"
        } else {
            lappend joined $l
        }
    }
    set in 0
    set body {}
    foreach l $joined {
        set w [string tolower [lindex [split [string trim $l]] 0]]
        if {!$in && $w eq ".subckt" && [string tolower [lindex $l 1]] eq $name} {
            set in 1
            lappend body $l
            continue
        }
        if {$in} {
            lappend body $l
            if {$w eq ".ends"} {
                return $body
            }
        }
    }
    fail "subcircuit $name not found (or not closed) in $netlist"
}

proc split_gates {body} {
    set storage {q qb q2 q2b}
    set out {}
    set moved 0
    foreach l $body {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} {
            lappend out $l
            continue
        }
        set w [regexp -all -inline {\S+} $t]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".ends"} {
            lappend out ".ends nyq_cell8t_hnm"
            continue
        }
        if {$key eq ".subckt"} {
            lappend out "[lindex $w 0] nyq_cell8t_hnm [lrange $w 2 end]"
            lappend out "* split-gate copy for the hold noise margin (benches/hnm.tcl); the sources are zero at Vn = 0"
            lappend out "Vgq   q_g   q   0"
            lappend out "Egqb  qb_g  qb  q q_g 1"
            lappend out "Vgq2  q2_g  q2  0"
            lappend out "Egq2b q2b_g q2b q2 q2_g 1"
            continue
        }
        if {[string index $key 0] eq "x" && [regexp {sky130_fd_pr__[np]fet} $t]} {
            if {[llength $w] < 6} {
                fail "cannot read the device line '$t'"
            }
            set g [lindex $w 2]
            if {[lsearch -exact $storage [string tolower $g]] < 0} {
                fail "device [lindex $w 0] has its gate on '$g', not a storage node: the noise rule does not cover it"
            }
            lset w 2 "${g}_g"
            lappend out [join $w " "]
            incr moved
            continue
        }
        lappend out $l
    }
    if {$moved != 8} {
        fail "found $moved transistors in nyq_cell8t, expected 8"
    }
    return $out
}

set header [require SIGNOFF_HEADER]
set netlist [require SIGNOFF_NETLIST]
set dir [file normalize [require SIGNOFF_DIR]]
foreach p [list $header $netlist] {
    if {![file readable $p]} { fail "cannot read $p" }
}
set here [file dirname [file normalize [info script]]]
set f [open [file join $here hnm.sp.in] r]
set template [read $f]
close $f
# The drawn cell of row 0 carved from the extracted column: its eight transistors (the only devices gated by its
# storage nodes) and every capacitor on those nodes, the far end of one to another cell's net taken to vss.
proc carve_cell {netlist} {
    set f [open $netlist r]
    set lines [split [read $f] \n]
    close $f
    set ports {bl bl blb blb wl0 wl vdda vdda vss vss}
    set body [list ".subckt nyq_cell8t bl blb wl vdda vss" "* row 0's cell carved from the extracted column (benches/hnm.tcl)"]
    set in 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt" && [string tolower [lindex $w 1]] eq "nyq_col"} {
            set in 1
            continue
        }
        if {!$in} {
            continue
        }
        if {$key eq ".ends"} {
            break
        }
        if {[string index $key 0] eq "x" && [regexp {sky130_fd_pr__[np]fet} $l]} {
            if {[regexp {^xc0_(q|qb|q2|q2b)$} [lindex $w 2]]} {
                set out [list [lindex $w 0]]
                foreach n [lrange $w 1 4] {
                    if {[regexp {^xc0_(q|qb|q2|q2b)$} $n -> m]} {
                        lappend out $m
                    } elseif {[dict exists $ports $n]} {
                        lappend out [dict get $ports $n]
                    } else {
                        fail "row 0's device [lindex $w 0] reaches '$n', not a port of the cell"
                    }
                }
                lappend body [join [concat $out [lrange $w 5 end]] " "]
            }
        } elseif {[string index $key 0] eq "c" && [llength $w] >= 4} {
            set a [lindex $w 1]
            set b [lindex $w 2]
            if {[regexp {^xc0_} $a] || [regexp {^xc0_} $b]} {
                set ends {}
                foreach n [list $a $b] {
                    if {[regexp {^xc0_(q|qb|q2|q2b)$} $n -> m]} {
                        lappend ends $m
                    } elseif {[dict exists $ports $n]} {
                        lappend ends [dict get $ports $n]
                    } elseif {[regexp {^xc0_} $n]} {
                        fail "row 0's cell has an inner net '$n' besides its storage nodes"
                    } else {
                        lappend ends vss
                    }
                }
                lappend body "[lindex $w 0] [join $ends " "] [lindex $w 3]"
            }
        }
    }
    lappend body ".ends nyq_cell8t"
    return $body
}

set f [open $netlist r]
set has_cell [regexp -nocase -line {^\s*\.subckt\s+nyq_cell8t\s} [read $f]]
close $f
set body [expr {$has_cell ? [cell_text $netlist nyq_cell8t] : [carve_cell $netlist]}]
set cell [join [split_gates $body] \n]
set lines [split $template \n]
set at [lsearch -exact $lines "@CELL@"]
if {$at < 0 || [lsearch -exact [lrange $lines [expr {$at + 1}] end] "@CELL@"] >= 0} {
    fail "benches/hnm.sp.in must have exactly one @CELL@ line"
}
lset lines $at $cell
set deck "[lindex $lines 0]\n.include [file normalize $header]\n[join [lrange $lines 1 end] \n]"
file mkdir $dir
set path [file join $dir hnm.sp]
set f [open $path w]
puts -nonewline $f $deck
close $f
set log [file join $dir hnm.log]
# stderr to a file of its own: merged with stdout, ngspice's notes can land inside a figure line
if {[catch {exec ngspice -b $path > $log 2> $log.err} msg]} {
    fail "ngspice failed on $path ($msg); see $log and $log.err"
}
set f [open $log r]
set out [read $f]
close $f
set f [open $log.err r]
set err [read $f]
close $f
foreach l [split $err \n] {
    if {[regexp -nocase {error|abort|too small|singular} $l]} { fail "ngspice: [string trim $l]; see $log.err" }
}
set found 0
foreach l [split $out \n] {
    if {[regexp {^(hnm_\w+)\s*=\s*(\S+)$} $l -> n v]} {
        if {![string is double -strict $v]} { fail "unparsed figure line '$l'" }
        puts "$n = $v"
        if {$n eq "hnm_mv"} { set found 1 }
    } elseif {[regexp {^Error} $l]} {
        puts "# $l"
    }
}
if {!$found} { fail "the deck printed no hnm_mv; see $log" }
