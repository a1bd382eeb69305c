# nyq_seq: clk, sae, the ports and the kept cells (rtl/nyq_seq.sv)
set period 20.0

# clk: the macro's cycle, 50 MHz
create_clock -name clk -period $period [get_ports clk]
# sae: the replica's pulse, which clocks the sdone register
create_clock -name sae -period $period [get_ports sae]
set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Exception 1: sae comes from the replica's comparator at an analog time inside clk's high phase, so clk and
# sae are asynchronous here. This leaves two crossings to the SPICE benches (access, margins, seq_check):
# act's clear of sdone (released at clk rise, long before sae) and sdone's end of a read's row pulse (wle).
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sae]

# inputs from the macro's user, launched by clk
set_input_delay -max 4.0 -clock clk [get_ports {cs we rst}]
set_input_delay -min 1.0 -clock clk [get_ports {cs we rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk sae cs we rst}]

# outputs to the precharge, kick, row and write drivers: every edge, from either clk edge, settled 2 ns
# before the next clk rise (left to the bitlines' precharge). A write's self-timed row pulse may end after clk
# falls: clk's fall ends it then (the timeout), so nothing is required of the outputs at clk fall.
set out [get_ports {pre kick wle wen}]
set_output_delay -max 2.0 -clock clk $out
set_output_delay -min 0.0 -clock clk -add_delay $out
# a read's row line ends within 5 ns of sae: sae comes inside the 5 ns read access, and wle ends by clk fall
set_output_delay -max [expr {$period - 5.0}] -clock sae -add_delay [get_ports wle]
set_output_delay -min 0.0 -clock sae -add_delay [get_ports wle]
set_load 0.05 $out ;# the drivers' inputs and wire, an estimate (the decks carry the real loads)

# Exception 2: rst is the macro's asynchronous reset. It forces the outputs idle through the drivers' own
# inputs, and its release changes no output before the next clk rise (the latches and act stay clear), so its
# paths to the outputs are not timed; its release at the registers (recovery, removal) is.
set_false_path -from [get_ports rst] -to $out

# Exception 3: act's clear (fin) is timed for its release before the next clk rise (recovery, kept); its
# removal check against the same rise through ~clk is false, as fin is already low by then (kick_d fell)
set act_q [get_pins -of_objects [get_nets act] -filter "direction == output"]
set act_reg [get_cells -of_objects $act_q]
set_false_path -hold -from [get_clocks clk] -to [get_pins -of_objects $act_reg -filter "name == RESET_B"]

# Exception 4: the input latches are open while clk is low, when u_go's clk input holds go_n high, so what they
# launch at clk fall passes u_go only at the next clk rise, a path timed from clk itself. In its place rdl must
# settle at u_go 1 ns before that rise: within 9 ns of the fall (clk's low phase less 1 ns). OpenSTA warns that
# u_go/B is no endpoint and times it as an internal one (flow/sta.tcl checks that it does).
set latches [get_cells {u_csl u_wel}]
set_false_path -from $latches -through [get_pins u_go/Y]
set_max_delay 9.0 -from $latches -to [get_pins u_go/B]

# The kept cells' dont_touch is the flow's (flow/keep.tcl, flow/post_cts.tcl), not a timing constraint.
