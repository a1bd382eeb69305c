# qcrit_case.tcl: one Qcrit case beside the 6T reference
# usage: tclsh benches/qcrit/qcrit_case.tcl -node Q2b -bit 1 ?-corner ss? ?-temp -40? ?-vdd 1.62? ?-l 1?
#        ?-row 0? ?-dir DIR? ?-netlist FILE?

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here qcrit_lib.tcl]

proc usage {} {
    return "usage: tclsh benches/qcrit/qcrit_case.tcl -node Q|Qb|Q2|Q2b -bit 0|1 ?-corner tt|ss|ff|sf|fs|NAME?\
?-temp C? ?-vdd V? ?-l UM? ?-row 0..15? ?-dir DIR? ?-netlist FILE?"
}

proc parse_args {argv} {
    set opt [dict create node "" bit "" corner "" temp "" vdd "" l "" row "" dir "" netlist ""]
    if {[llength $argv] % 2} {
        error "odd argument list '$argv'\n[usage]"
    }
    foreach {k v} $argv {
        set key [string trimleft [string tolower $k] -]
        if {![string match -* $k] || ![dict exists $opt $key]} {
            error "unknown option '$k'\n[usage]"
        }
        dict set opt $key [string trim $v]
    }
    return $opt
}

proc main {argv} {
    global root
    set opt [parse_args $argv]
    if {[dict get $opt node] eq ""} {
        error "NODE (-node) is required: Q, Qb, Q2 or Q2b\n[usage]"
    }
    if {[dict get $opt bit] eq ""} {
        error "BIT (-bit) is required: 0 or 1\n[usage]"
    }
    set node [qcrit::check_node 8t [dict get $opt node]]
    set bit [qcrit::check_bit [dict get $opt bit]]
    set limits [file join $root signoff nyaqore.limits.toml]
    set corners [expr {[file exists $limits] ? [qcrit::read_corners $limits] : {}}]
    set name [expr {[dict get $opt corner] eq "" ? "tt" : [dict get $opt corner]}]
    set corner [qcrit::resolve_corner $corners $name]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    if {[dict get $opt temp] ne ""} {
        set temp [qcrit::check_number TEMP [dict get $opt temp] -273 300]
    }
    if {[dict get $opt vdd] ne ""} {
        set vdd [qcrit::check_number VDD [dict get $opt vdd] 0.5 3.0]
    }
    set l_um [expr {[dict get $opt l] eq "" ? 1.0 : [qcrit::check_number "L (um)" [dict get $opt l] 1e-3 1e3]}]
    set row [expr {[dict get $opt row] eq "" ? 0 : [qcrit::check_row [dict get $opt row]]}]
    set process [dict get $corner process]
    set case [qcrit::case_id 8t $node $bit]
    set dir [dict get $opt dir]
    if {$dir eq ""} {
        set dir [file join $root build qcrit [dict get $corner name]_${temp}C_${vdd}V_$case]
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set cellfiles [lmap cell {nyq_col nyq_dec nyq_kdet ref_6t} {file join $root cells $cell.spice}]
    if {[dict get $opt netlist] ne ""} {
        set cellfiles [list [dict get $opt netlist]]
    }
    lassign [qcrit::standalone_setup $dir $process $temp $vdd $cellfiles] header netlist
    set ctx [qcrit::context $dir $header $netlist $vdd $process $row]
    dict set ctx why [file join $dir judgements.txt]
    puts "# Nyaqore Qcrit of one case: 8T node [string map {q Q} $node], stored $bit, struck cell xc$row;\
          corner [dict get $corner name] (process $process), $vdd V, $temp C; runs in $dir"
    set t0 [clock seconds]
    set result [qcrit::run_corner $ctx [list $case] {apply {{kind text} {puts "# $kind $text"; flush stdout}}}]
    foreach line [qcrit::report $result $l_um] {
        puts $line
    }
    set res [dict get $result eight $case]
    set q [expr {[dict get $res status] eq "never" ? [dict get $result bound] : [dict get $res hi]}]
    puts "# $case against the 6T's lowest: Qcrit [format %.4g $q] fC over [format %.4g [dict get $result six_min]] fC"
    puts "case_ratio = [format %.4g [expr {$q / [dict get $result six_min]}]]"
    puts "# wall time: [expr {[clock seconds] - $t0}] s, $qcrit::decks ngspice runs"
}

if {[catch {main $argv} msg]} {
    puts stderr "qcrit_case: $msg"
    exit 1
}
