# est_view.tcl: the schematic view of nyq_col with its estimated wire loads
# usage: tclsh scripts/est_view.tcl OUT.spice

set root [file dirname [file dirname [file normalize [info script]]]]
set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh scripts/est_view.tcl OUT.spice"
    exit 2
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# cells, each body once, includes dropped
set text "* nyq_col with estimated wire loads, written by scripts/est_view.tcl from cells/: do not edit\n"
foreach cell {nyq_cell8t nyq_pre nyq_wdrv nyq_sa nyq_col} {
    set body [regsub -all -line {^\.include .*$} [slurp [file join $root cells $cell.spice]] ""]
    switch $cell {
        nyq_cell8t {
            set loads "* estimated storage-node wire\nCwq q vss 0.3f\nCwqb qb vss 0.3f\nCwq2 q2 vss 0.3f\nCwq2b q2b vss 0.3f\n"
        }
        nyq_col {
            set loads "* estimated bitline wire\nCwbl bl vss 40f\nCwblb blb vss 40f\n"
        }
        default {
            set loads ""
        }
    }
    if {$loads ne "" && [regsub ".ends $cell" $body "$loads.ends $cell" body] != 1} {
        puts stderr "est_view: no .ends $cell in cells/$cell.spice"
        exit 1
    }
    append text $body
}
file mkdir [file dirname $out]
set f [open $out w]
puts -nonewline $f $text
close $f
