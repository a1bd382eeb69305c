* nyq_rep: the replica column that fires sae (architecture sections 1 and 5, design review R4 and R10).
* A replica row line rwl, driven from wle through the same NAND3 and row driver as nyq_dec (it tracks the row
* line's delay), lifts 6 strapped replica cells that pull the replica bitline rbl up from its kicked level,
* as a cell storing 1 pulls blb. rbl carries 16 - 6 strapped dummies, the bitline wire and an SA input gate,
* so it is loaded like the heaviest bitline (every dummy ties its 0 node to rbl). 6 cells on one bitline's load
* make rbl move several times as fast as a read bitline (rbl is heavier than a bitline in simulation: its kick is
* -0.16 V against -0.19 V at ss, 1.62 V, -40 C): a comparator fires sae when rbl crosses about 0 V, which is when
* the slowest read bitline (a 0 into 15 cells storing 1) has moved about 100 mV at ss, 1.62 V, -40 C.
* Strapped cells cannot flip (R4): the replica cell's q is tied to vdd and qb to vss, so its read pair
* (MP4, MN3, MN4) works as in a real cell storing 1 and nothing can change its state.
* The comparator is enabled by kick delayed through two inverters (after the bitline has been kicked below
* its 0 V threshold), and kick's fall after pre resets it and sae (clk fall ends a read whose sae never came).
* Ports: wle pre kick sae vdd vss.
* Schematic rule: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um); C_w = 0.3 fF on each storage node.

* Replica cell: nyq_cell8t's devices and sizes, q strapped to vdd and qb to vss.
.include nyq_sa.spice

.subckt nyq_rep_cell rbl rwl vdd vss
Xmp1 vdd q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp3 q2b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp2 vss q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 q2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1 vdd vss rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 q2b q2 rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmn4 q2 q2b rbl vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Cwq2  q2  vss 0.3f
Cwq2b q2b vss 0.3f
.ends nyq_rep_cell

* Dummy: the bitline side of a cell storing 0 (q2b and qb strapped to vdd): MN4 ties q2 to rbl.
.subckt nyq_rep_dummy rbl vdd vss
Xmn4 q2 vdd rbl vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmp4 q2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2 vdd q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 vdd q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwq2 q2 vss 0.3f
.ends nyq_rep_dummy

.subckt nyq_rep wle pre kick sae vdd vss
* replica row: NAND3 with two inputs tied high (the decoder's stack and sizes), then its row driver.
Xnw rwlb wle s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnb s1 vdd s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xna s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpw rwlb wle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd rwl rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the rest of a row line's load: 8 - 6 cells' sources and lifted nodes, and 40 um of wire (estimate).
Cwrwl rwl vss 10f
xr0 rbl rwl vdd vss nyq_rep_cell
xr1 rbl rwl vdd vss nyq_rep_cell
xr2 rbl rwl vdd vss nyq_rep_cell
xr3 rbl rwl vdd vss nyq_rep_cell
xr4 rbl rwl vdd vss nyq_rep_cell
xr5 rbl rwl vdd vss nyq_rep_cell
xd0 rbl vdd vss nyq_rep_dummy
xd1 rbl vdd vss nyq_rep_dummy
xd2 rbl vdd vss nyq_rep_dummy
xd3 rbl vdd vss nyq_rep_dummy
xd4 rbl vdd vss nyq_rep_dummy
xd5 rbl vdd vss nyq_rep_dummy
xd6 rbl vdd vss nyq_rep_dummy
xd7 rbl vdd vss nyq_rep_dummy
xd8 rbl vdd vss nyq_rep_dummy
xd9 rbl vdd vss nyq_rep_dummy
* precharge and kick as nyq_pre (same devices and 10 fF capacitor), no equaliser: rbl has no partner line.
Xnp rbl pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkp kb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkn kb kick vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck kb rbl sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* the bitline's other loads: a copy of the column's SA (its sae held low: its input load is the real one, a
* gate whose channel is off while sae = 0) and the write driver's 2 um pfet drain. A plain pfet gate with its
* channel on put 17 fF here instead of about 5 fF and slowed the replica against the bitlines it stands for.
xsal rbl vss vss sdum vdd vss nyq_sa
Xwdl rbl vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated bitline wire, as nyq_col
Cwrbl rbl vss 8f
* comparator enable en_b = kb delayed by two inverters (low = enabled).
Xe1p e1 kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe1n e1 kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2p enb e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2n enb e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator: pfet pair (rbl against vss), nfet mirror load; tail 2/0.15, on only while kicked: with 1/0.5 the
* output took 1.2 ns to cross after rbl crossed 0 V at ss, 1.62 V, -40 C.
* pair 1/0.3: its offset (some 10 mV) is small against the 0.2 V step; its gate loads rbl by about 2 fF.
Xct tail enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xci1 n1 rbl tail vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xci2 n2 vss tail vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcm2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* n2 held low while disabled
Xcr n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: two inverters; the last drives 8 SAs' sae buffers (3 um of gate each), the sequencer and wire: ~50 fF.
Xo1p s1b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo1n s1b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xo2p sae s1b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xo2n sae s1b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nyq_rep
