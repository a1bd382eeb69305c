# pattern_status.tcl: did every pattern run read its bits back
# usage: tclsh scripts/pattern_status.tcl RUNDIR SIMLOG PENDING

proc figure {text name} {
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![regexp "^$number\$" $value]} {
        return -code error "no figure $name"
    }
    return $value
}

proc main {argv} {
    lassign $argv rundir simlog pending
    set logs [lsort [glob -nocomplain -directory $rundir */run.log]]
    if {[llength $logs] == 0} {
        puts "pattern: no run.log under $rundir"
        return 2
    }
    set status 0
    foreach log $logs {
        set corner [file tail [file dirname $log]]
        set f [open $log]
        set text [read $f]
        close $f
        if {[catch {
            set ok [figure $text bits_correct]
            set n [figure $text bits_read]
            set hok [figure $text hammer_bits_correct]
            set hn [figure $text hammer_bits_read]
        } message]} {
            puts "pattern $corner: $message in $log"
            set status 2
            continue
        }
        set good [expr {$ok == $n && $hok == $hn && $n > 0 && $hn > 0}]
        puts [format "pattern %s: %s, checkerboard %g of %g bits, hammer %g of %g bits" $corner \
            [expr {$good ? "read back" : "READ WRONG"}] $ok $n $hok $hn]
        if {!$good && $status == 0} {
            set status 1
        }
    }
    set listed {}
    if {[file exists $pending]} {
        set f [open $pending]
        foreach line [split [read $f] \n] {
            if {[regexp {^nyaqore:spec:(\S+)} $line -> row]} {
                lappend listed $row
            }
        }
        close $f
    }
    if {[file exists $simlog]} {
        set f [open $simlog]
        foreach line [split [read $f] \n] {
            if {[regexp {^row (\S+), missed} $line -> row]} {
                puts "row $row: missed, [expr {$row in $listed ? "pending (signoff/pending)" : "NOT pending"}]"
            }
        }
        close $f
    }
    return $status
}

exit [main $argv]
