# deck.tcl: runs a whole-macro deck on the configured netlists, with the drawn column's inner-net names
# usage (a command bench): tclsh benches/deck.tcl DECK
#
# A deck that instantiates the macro reaches the column's inner nets through it (xmac.xcol0.xc0.q), where
# signoff's rewriting for a drawn cell does not reach; on the extracted column such a net is xmac.xcol0.xc0_q.
# This runs the deck with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its folder, those names mended where the column
# is the extracted one, and prints the deck's figures.

source [file join [file dirname [file normalize [info script]]] spice_run.tcl]

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: deck.tcl runs as a signoff command bench"
    }
    return $::env($name)
}

proc main {argv} {
    if {[llength $argv] != 1} {
        error "usage: tclsh benches/deck.tcl DECK"
    }
    set root [pwd]
    set src [file normalize [lindex $argv 0]]
    set header [file normalize [require SIGNOFF_HEADER]]
    set netlist [file normalize [require SIGNOFF_NETLIST]]
    set dir [file normalize [require SIGNOFF_DIR]]
    foreach path [list $src $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    # a parameter that the header sets (--at NAME=...) overrides the deck's own default
    set given {}
    foreach line [split [spice::slurp $header] \n] {
        if {[regexp -nocase {^\s*\.param\s+([a-z_][a-z_0-9]*)\s*=} $line -> name]} {
            lappend given [string tolower $name]
        }
    }
    set lines {}
    foreach line [split [spice::slurp $src] \n] {
        if {[regexp -nocase {^\s*\.param\s+([a-z_][a-z_0-9]*)\s*=} $line -> name]
            && [string tolower $name] in $given} {
            set line "* $line (set by the run)"
        }
        lappend lines $line
    }
    set text [lindex $lines 0]\n
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text [join [lrange $lines 1 end] \n]
    set text [string map [list {$ROOT} $root] $text]
    if {[spice::flat_col $netlist]} {
        foreach inst [lsort -unique [regexp -all -inline {xmac\.xcol[0-9]+} $text]] {
            set text [spice::col_names $text $inst]
        }
    }
    file mkdir $dir
    set deck [file join $dir run.sp]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set log [spice::run $deck $dir {^\s*[a-z_][a-z_0-9]* = } "the deck [file tail $src]" "no figure printed"]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_][a-z_0-9]*) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}

if {[catch {main $argv} msg]} {
    puts stderr "deck.tcl: $msg"
    exit 1
}
