# The sequencer's flow and logic bench

rtl/nyq_seq.sv is simulated in the SPICE decks as Yosys maps it (scripts/seq_netlist.sh, `make seq`). Two command
benches of signoff/nyaqore.toml judge its logic on its own: `flow` places, routes and times it, and `logic` runs
its gate-level netlist in Icarus.

## The flow

`make flow` (flow/run.sh, into build/flow, or the bench's run folder under signoff) runs the kit's stock
OpenROAD flow (ORFS at $FLOW_HOME, /opt/orfs/flow by default, platform sky130hd) with flow/config.mk: Yosys
through read_slang, a 60 x 60 um die, placement, a clock tree on clk and sae alone, routing and fill, on one
thread in about 1.5 CPU-minutes. It repairs at two corners (CORNERS = slow fast: ss_n40C_1v60 and ff_n40C_1v95)
with 0.1 ns of setup and hold margin, and repairs after the tree in flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING).
The flow's netlist and layout are for the block's layout and timing only; the decks keep Yosys's mapping.
The tie cell of sdone's D (conb_1) keeps a site free either side at every legalisation (flow/padding.tcl): beside
some cells it breaks the kit's npc.2 rule, which the router's DRC does not check.

The RTL's kept cells (the four delay chains, u_wdly, the input latches and the output drivers) are dont_touch from
the floorplan on (flow/keep.tcl), and those with a clk pin from the tree on (the tree builder moves clk pins onto
its buffers). flow/kept.py then checks the flow's final netlist against Yosys's: the same 16 instances with the
same cells, and the same 15 direct links from one kept cell to another, so every delay chain is whole. The flow
added the tree's buffers, a hold delay cell on rst and a copy of the inverter after the write row pulse's chain.

After the flow, the script reads the final detailed route's DRC report and the antenna check after it, and runs
OpenSTA (flow/sta.tcl, `openroad -exit`) on the routed block with its extracted parasitics, one Liberty corner at a
time with a 5 % derate (set_timing_derate -early 0.95 -late 1.05). The judge first requires check_setup to be clean
(every register clocked, every endpoint constrained, no loop) and every cell's supply pins on the grid.

## What the SDC constrains (flow/nyq_seq.sdc)

- clk, 20 ns (the macro's 50 MHz cycle), and sae as its own clock: the replica's pulse clocks the sdone register.
- cs, we and rst arrive 1 to 4 ns after clk rises; the input latches close at clk rise, act and wr sample there.
- pre, kick, wle and wen settle 2 ns before the next clk rise, from either clk edge; wle ends within 5 ns of sae.

Four exceptions, each with its reason in the SDC:

1. clk and sae are asynchronous: sae comes from the replica at an analog time. The two crossings (act's clear of
   sdone, sdone's end of a read's row pulse against clk) are the access, margins and seq_check benches' to judge.
2. rst's paths to the outputs: rst forces them idle through the drivers' own inputs, and its release changes no
   output before the next clk rise. Its release at the registers (recovery, removal) is timed.
3. The removal check of act's clear against the clk rise through ~clk: fin is already low by then, because its
   release after kick_d's fall is timed to come before that rise (the recovery check, kept).
4. What the input latches launch through u_go: they are open while clk is low, when u_go holds go_n high, so
   their change reaches u_go's output only with the next clk rise, which is timed from clk. In its place rdl must
   settle at u_go within 9 ns of clk's fall (a max delay).

## Figures

The flow bench of the CI run of commit 85c018f (the write row pulse with five delay cells; Liberty corners set by
the judge), with the worst paths as `signoff sim signoff/nyaqore.toml flow` reported them on commit 5cd1851 (four
delay cells, where the slow setup slack was 1.670 ns):

| figure | value | worst path |
|---|---|---|
| flow_violations | 0 | DRC of the final route, antennas |
| slack_setup_slow_ns | 0.897 | clk's fall through start and the write row pulse's chain to wle |
| slack_hold_slow_ns | 0.244 | we to wr, against the tree's latency |
| slack_setup_fast_ns | 4.275 | sae to wle (0.64 ns against 5) |
| slack_hold_fast_ns | 0.245 | clk's rise to pre |
| worst_slack_slow_ns, worst_slack_fast_ns | 0.244, 0.245 | the hold slacks |

The worst setup path is pessimistic: after clk's fall, clk itself holds wle low at u_wle.

Design area 517 um² of cells in a 2411 um² core (21 %).

![The routed sequencer](seq_layout.png)

The routed block, 60 x 60 um, with the power grid's straps over it (the flow's final image from the same run).

## The logic bench

`tclsh benches/logic/logic.tcl` (signoff's `logic` bench) builds once and runs every test in benches/logic/*.sv at
three Liberty corners of the kit: ss_n40C_1v60 and ff_n40C_1v95, the slowest and fastest near the macro's 1.62 to
1.98 V (the flow's corners), and tt_025C_1v80. The delay chains are slower at ss, 1.60 V cold than hot
(clkdlybuf4s50_1 rising 0.89 ns against 0.80 ns at 100 C, in the bench's SDF) and faster at ff, 1.95 V cold (0.31
against 0.34 ns). It copies the kit's timing models of the cells Yosys used (the
`_TIMING_V` blocks of sky130_fd_sc_hd.v, with their specify blocks) into the run folder, gives the netlist's
escaped instance names plain ones (Icarus's SDF reader splits \g_wr[0].u_dly at its dot), and writes an SDF at
each corner with OpenSTA (benches/logic/sdf.tcl), with the flow's 50 fF on each output. The wires are ideal, so
the SDF's zero INTERCONNECT lines are left out. Icarus applies the IOPATH delays but not the timing checks, which the flow's STA covers. Each test
prints `failures = N`; a test that does not end, prints no count or reports an SDF error counts one failure. The
bench prints `<test>_failures` summed over the corners, and `rtl_failures` over all tests.

A test names more sources (a behavioural model of the array, say) on lines `// uses: FILE ...`.

benches/logic/reset.sv holds the sequencer in reset for two cycles (pre 1, kick, wle and wen 0), releases rst
while clk is low, runs twelve cycles of cs and we (idle, reads, writes, we alone, and every change between them,
with sae 3 ns after clk in reads), asserts rst again while clk is high, and fails on any unknown or floating
output from 5 ns on, sampled every 100 ps and at every change. It also counts a row pulse in each of the eight
cycles with cs, so a netlist stuck in reset fails. `signoff sim signoff/nyaqore.toml logic --out build/h/logic`
on commit 5cd1851: reset_failures = 0, rtl_failures = 0.

benches/logic/macro_tb.sv is the read/write bench. It puts the gate-level sequencer around the behavioural model's
array (model/nyq_array.sv), with the array's timing from the model bench at the SPICE corner nearest each Liberty
corner (ss_hot for the slow Liberty, tt, ff_hot for the fast), and compares every read with a reference memory.
After reset it writes and reads back all 16 words, a checkerboard and its inverse, reads each word right after
writing it and again after a second write, then runs 400 seeded random reads, writes and idle cycles. Two cases
follow that the design review asked for. One read is made with the replica dead (the array's sae held low): the
row pulse must end at clk fall, dout must keep its word, and the next reads must be right. Then every word is
read with clk high for only 2.8 ns, the datasheet's minimum, between ordinary writes. Throughout, the bench
fails any wle that rises while pre is not low, any pre that rises while a write's row line is high (the write
would be grounded before the cell has flipped), and any wle still high 1 ns after clk falls. It prints clk to wle
in a read, the write row pulse and the smallest row-line fall to pre rise in a write: at the slow, typical and
fast Liberty 1.24, 0.61 and 0.39 ns, 4.21, 2.28 and 1.54 ns, and 1.20, 0.42 and 0.20 ns (commit 85c018f, `tclsh
benches/logic/logic.tcl` by hand), with no failure.

The planted fault tests/faults/pre_before_row_fall.patch takes the write's precharge from the head of its delay
chain (c_pre[0]) instead of its end. The read/write bench then fails at the typical and fast Liberty: pre rises
while the row line of every write is still high (245 failures at each, by hand on a patched copy of commit
936d674's files).

