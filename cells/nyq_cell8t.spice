* nyq_cell8t: the 8T-SER bit cell (architecture, section 3), first cut.
* Four storage nodes in an interlock: NMOS cross-coupled within a pair, each PMOS gated from the other pair.
* The row line wl is the source of MN1 and MN3, the bitlines are the sources of MN2 and MN4: the read path is
* nfets only. Stored 1: q=1 qb=0 q2=1 q2b=0. Hold: wl = bl = blb = 0. Symmetry: q<->q2b, qb<->q2, bl<->blb,
* so the devices come in mirrored pairs (MP1/MP3, MN1/MN3, MP2/MP4, MN2/MN4) with equal sizes.
* Schematic rule (architecture, section 4): ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um) on every device,
* C_w = 0.3 fF on every storage node; the drawn column loses C_w.
.subckt nyq_cell8t bl blb wl vdd vss
* MP1/MP3 hold q (q2b) high and must beat MN1 (MN3) when a half-selected cell's qb follows a floating bitline
* up to VDD - Vtn; L = 0.3 because a 0.15 um pfet leaks 224 nA/um at ff_hot against 0.018 nA/um at 0.3 um.
Xmp1 q   q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmp3 q2b q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MP2/MP4 hold qb (q2) high against the read pull of MN2 (MN4) and lose to it in a write, where the bitline is
* held low; same length rule as MP1.
Xmp2 qb  q2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 q2  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN1/MN3 only lift a gate node (q or q2b) to VDD - Vtn in a read and hold it low in hold: minimum width.
Xmn1 q   qb  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 q2b q2  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN2/MN4 carry the read current into the bitline and pull q2 (qb) down in a write: the read path.
Xmn2 qb  q   bl  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xmn4 q2  q2b blb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* estimated wire load of each storage node (schematic only)
Cwq   q   vss 0.3f
Cwqb  qb  vss 0.3f
Cwq2  q2  vss 0.3f
Cwq2b q2b vss 0.3f
.ends nyq_cell8t
