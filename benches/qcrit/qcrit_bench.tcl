# qcrit_bench.tcl: the qcrit command bench, one corner, both views of the column

set here [file dirname [file normalize [info script]]]
source [file join $here qcrit_lib.tcl]

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: this bench is run by signoff (use qcrit_case.tcl or `make qcrit` by hand)"
    }
    return $::env($name)
}

proc progress {kind text} {
    puts "# $kind $text"
    flush stdout
}

proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP} {
        set v($name) [require $name]
    }
    set vdd [qcrit::check_number SIGNOFF_VDD $v(SIGNOFF_VDD) 0.5 3.0]
    qcrit::check_number SIGNOFF_TEMP $v(SIGNOFF_TEMP) -273 300
    # the configured column (extracted once drawn), then the schematic with its estimated wire loads
    set est [file join $v(SIGNOFF_DIR) est nyq_col.spice]
    if {[catch {exec tclsh scripts/est_view.tcl $est} msg]} {
        error "est_view: $msg"
    }
    set schematic [file join $v(SIGNOFF_DIR) est netlist.spice]
    set f [open $schematic w]
    foreach file [list $est cells/nyq_dec.spice cells/nyq_kdet.spice cells/ref_6t.spice] {
        puts $f ".include \"[file normalize $file]\""
    }
    close $f
    set ratios {}
    set six ""
    set t0 [clock seconds]
    foreach view {configured schematic} netlist [list $v(SIGNOFF_NETLIST) $schematic] {
        set dir [file join $v(SIGNOFF_DIR) qcrit_$view]
        set ctx [qcrit::context $dir $v(SIGNOFF_HEADER) $netlist $vdd $v(SIGNOFF_PROCESS)]
        dict set ctx why [file join $dir judgements.txt]
        puts "# qcrit at corner $v(SIGNOFF_CORNER), $view view: process $v(SIGNOFF_PROCESS), $vdd V,\
              $v(SIGNOFF_TEMP) C; struck cell xc[dict get $ctx row] of nyq_col"
        # the 6T reference is the same schematic in both views: searched once
        set result [qcrit::run_corner $ctx "" progress $six]
        set six [dict get $result six]
        foreach line [qcrit::report $result 1.0] {
            if {[regexp {^(ratio|q2_ratio) = (\S+)$} $line -> name value]} {
                dict lappend ratios $name $value
                puts "${name}_$view = $value"
            } elseif {$view eq "configured" || [string match "#*" $line]} {
                puts $line
            } else {
                puts "sch_$line"
            }
        }
    }
    foreach name {ratio q2_ratio} {
        if {![dict exists $ratios $name] || [llength [dict get $ratios $name]] != 2} {
            error "no $name from both views"
        }
        puts "$name = [tcl::mathfunc::min {*}[dict get $ratios $name]]"
    }
    puts "# wall time at corner $v(SIGNOFF_CORNER): [expr {[clock seconds] - $t0}] s,\
          $qcrit::decks ngspice runs"
}

if {[catch main msg]} {
    puts stderr "qcrit_bench: $msg"
    exit 1
}
