# The routed nyq_seq at one Liberty corner, 5 % derate: worst setup and hold slack (openroad -exit)
foreach v {NYQ_LIB NYQ_ODB NYQ_SPEF NYQ_SDC NYQ_CORNER} {
  if {![info exists ::env($v)]} { puts stderr "sta.tcl: $v is not set"; exit 1 }
}
set corner $::env(NYQ_CORNER)
read_liberty $::env(NYQ_LIB)
read_db $::env(NYQ_ODB)
read_spef $::env(NYQ_SPEF)
set ::clock_tree_built 1
read_sdc $::env(NYQ_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every cell's supply pins on the grid's nets
set unpowered 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach it [$inst getITerms] {
    set type [[$it getMTerm] getSigType]
    if {($type eq "POWER" || $type eq "GROUND") && [$it getNet] eq "NULL"} {
      puts stderr "sta.tcl: [$inst getName] [[$it getMTerm] getName] is not connected"
      incr unpowered
    }
  }
}
if {$unpowered} { exit 1 }

# every register clocked, every endpoint constrained (check_setup returns 1 when clean)
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  puts stderr "sta.tcl: check_setup found problems at $corner"
  exit 1
}
# rdl's max delay at u_go (the SDC's exception 4): OpenSTA warns that u_go/B is no endpoint, and times it as an
# internal one
if {[llength [find_timing_paths -to [get_pins u_go/B] -path_delay max]] == 0} {
  puts stderr "sta.tcl: no path to u_go/B at $corner"
  exit 1
}
report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name s} [list setup $setup hold $hold] {
  if {abs($s) > 1e6} { puts stderr "sta.tcl: no $name path at $corner"; exit 1 }
  puts [format "slack_%s_%s_ns = %.3f" $name $corner $s]
}
