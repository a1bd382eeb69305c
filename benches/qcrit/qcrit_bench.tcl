# qcrit_bench.tcl: the command bench "qcrit" of signoff/nyaqore.toml (cell nyq_col), run as
# `tclsh benches/qcrit/qcrit_bench.tcl` in the project root once a corner. It simulates the cells that
# $SIGNOFF_NETLIST holds (nyq_col, nyq_dec, ref_6t and what they include) under $SIGNOFF_HEADER (models,
# .temp, .param vdd), works in $SIGNOFF_DIR, and prints its figures as "name = number":
#   ratio     lowest over the eight 8T cases of the highest surviving charge, over the lowest flipping
#             charge of the four 6T cases (conservative on both sides; row qcrit, limit 1.5)
#   q2_ratio  the same over the Q2 and Q2b cases alone (stretch row q2_never_flips, 10)
#   qcrit_<case>_fc, qsurv_<case>_fc, let_<case> for every case, qcrit_6t_min_fc, bound_fc, let_depth_um
# Other lines start with "#". Any failed simulation, missing measure or wrong starting state exits non-zero.
# The search has no mismatch: SIGNOFF_SEED is not used (the header's .option seed is harmless).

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
    set dir [file join $v(SIGNOFF_DIR) qcrit]
    set ctx [qcrit::context $dir $v(SIGNOFF_HEADER) $v(SIGNOFF_NETLIST) $vdd $v(SIGNOFF_PROCESS)]
    dict set ctx why [file join $dir judgements.txt]
    puts "# qcrit at corner $v(SIGNOFF_CORNER): process $v(SIGNOFF_PROCESS), $vdd V, $v(SIGNOFF_TEMP) C;\
          struck cell xc[dict get $ctx row] of nyq_col"
    set t0 [clock seconds]
    set result [qcrit::run_corner $ctx "" progress]
    foreach line [qcrit::report $result 1.0] {
        puts $line
    }
    puts "# wall time at corner $v(SIGNOFF_CORNER): [expr {[clock seconds] - $t0}] s,\
          $qcrit::decks ngspice runs; judgements in [dict get $ctx why]"
}

if {[catch main msg]} {
    puts stderr "qcrit_bench: $msg"
    exit 1
}
