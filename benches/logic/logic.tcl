# Logic bench: the sequencer's gate-level netlist with the kit's timing models, each test at each Liberty corner
# tclsh benches/logic/logic.tcl; works in $SIGNOFF_DIR (else build/logic); prints <test>_failures, rtl_failures
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
proc fail {msg} { puts stderr "logic.tcl: $msg"; exit 1 }

foreach v {PDK_ROOT} { if {![info exists ::env($v)]} { fail "$v is not set" } }
foreach cmd {iverilog vvp openroad} { if {[auto_execok $cmd] eq ""} { fail "$cmd not found" } }
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
# Yosys's mapping (make seq), the netlist the SPICE decks simulate
set netlist build/nyq_seq.v
if {![file exists $netlist] || [file mtime $netlist] < [file mtime rtl/nyq_seq.sv]} {
  fail "$netlist is missing or older than the RTL (scripts/seq_netlist.sh writes it)"
}
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $work
set work [file normalize $work]

# Liberty corners: the kit's slowest and fastest near the macro's 1.62 to 1.98 V, and its typical. The delay chains
# are slower at ss, 1.60 V cold than hot (clkdlybuf4s50_1 0.89 against 0.80 ns) and faster at ff, 1.95 V cold.
set corners {
  slow ss_n40C_1v60
  typical tt_025C_1v80
  fast ff_n40C_1v95
}

# The kit's timing models (with specify blocks) of the cells the netlist uses, copied out of the kit's file
set fh [open $netlist]; set text [read $fh]; close $fh
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
set fh [open $kit/verilog/sky130_fd_sc_hd.v]; set lib [read $fh]; close $fh
set out [open $work/cells.v w]
foreach cell $used {
  set tag [string toupper $cell]_TIMING_V
  set a [string first "`ifndef $tag\n" $lib]
  set b [string first "`endif  // $tag" $lib $a]
  if {$a < 0 || $b < 0} { close $out; fail "no timing model of $cell in the kit" }
  puts $out [string range $lib $a [expr {$b + [string length "`endif  // $tag"] - 1}]]
}
close $out

# The netlist with plain names: Icarus's SDF reader splits an escaped name such as \g_wr[0].u_dly at its dot
set map {}
foreach name [lsort -unique [regexp -all -inline {\\\S+\s} $text]] {
  lappend map $name "[string map {\\ {} [ _ ] _ . _} [string trim $name]] "
}
set fh [open $work/nyq_seq.v w]; puts $fh [string map $map $text]; close $fh

# SDF at each corner (OpenSTA on the same netlist). Its wires are ideal (INTERCONNECT 0), so they are left out
# with the top cell's then empty block; the header's ranges get their typical value, which Icarus reads.
foreach {corner name} $corners {
  set env(NYQ_LIB) $kit/lib/sky130_fd_sc_hd__$name.lib
  set env(NYQ_NETLIST) $work/nyq_seq.v
  set env(NYQ_SDF) $work/sta_$corner.sdf
  if {[catch {exec openroad -exit -no_init -threads 1 benches/logic/sdf.tcl > $work/sdf_$corner.log 2>@1}]
      || ![file exists $env(NYQ_SDF)]} {
    fail "no SDF at $corner ($work/sdf_$corner.log)"
  }
  set fh [open $env(NYQ_SDF)]; set sdf [read $fh]; close $fh
  set sdf [regsub -all -line {^\s*\(INTERCONNECT .*\)\s*$\n} $sdf {}]
  set sdf [regsub {\(CELL\s*\(CELLTYPE "nyq_seq"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*} $sdf {}]
  set sdf [regsub -all {\((VOLTAGE|PROCESS|TEMPERATURE) ("?)([-0-9.]+)::([-0-9.]+)("?)\)} $sdf {(\1 \2\3:\3:\4\5)}]
  set fh [open $work/nyq_seq_$corner.sdf w]; puts -nonewline $fh $sdf; close $fh
}

# Each test (its top module named as its file): compiled once a corner with the netlist, the cells' models and what
# it uses, run, and its "failures = N" read; a test that does not end, print it or annotate its SDF fails
set total 0
foreach test [lsort [glob benches/logic/*.sv]] {
  set top [file rootname [file tail $test]]
  # more sources a test names on lines "// uses: FILE ..." (a behavioural model, for example)
  set fh [open $test]; set uses [regexp -all -inline -line {^// uses:(.*)$} [read $fh]]; close $fh
  set extra {}
  foreach {line files} $uses { lappend extra {*}$files }
  foreach f $extra { if {![file exists $f]} { fail "$top uses $f, which is missing" } }
  set sum 0
  foreach {corner name} $corners {
    set vvp $work/${top}_$corner.vvp
    if {[catch {exec iverilog -g2012 -gspecify -o $vvp -s $top -DSDF_FILE="$work/nyq_seq_$corner.sdf" -DLIB_[string toupper $corner] \
                  $test {*}$extra $work/nyq_seq.v $work/cells.v $kit/verilog/primitives.v > $work/${top}_$corner.build.log 2>@1}]} {
      fail "$top does not compile ($work/${top}_$corner.build.log)"
    }
    set n ""
    catch {exec timeout 300 vvp -n $vvp > $work/${top}_$corner.log 2>@1}
    set fh [open $work/${top}_$corner.log]; set log [read $fh]; close $fh
    if {[regexp -line {^.*ERROR.*$} $log line]} {
      puts "logic: $top at $corner: $line ($work/${top}_$corner.log)"
      set n 1
    } elseif {![regexp -line {^failures = (\d+)$} $log -> n]} {
      puts "logic: $top at $corner did not end or printed no failure count ($work/${top}_$corner.log)"
      set n 1
    }
    puts "logic: $top at $corner ($name): $n failures"
    incr sum $n
  }
  puts "${top}_failures = $sum"
  incr total $sum
}
puts "rtl_failures = $total"
