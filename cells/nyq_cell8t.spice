* nyq_cell8t: the 8T-SER bit cell (architecture, section 3), first cut.
* Four storage nodes in an interlock: NMOS cross-coupled within a pair, each PMOS gated from the other pair.
* The row line wl is the source of MN1 and MN3, the bitlines are the sources of MN2 and MN4: the read path is
* nfets only. Stored 1: q=1 qb=0 q2=1 q2b=0. Hold: wl = bl = blb = 0. Symmetry: q<->q2b, qb<->q2, bl<->blb,
* so the devices come in mirrored pairs (MP1/MP3, MN1/MN3, MP2/MP4, MN2/MN4) with equal sizes.
* Schematic rule (architecture, section 4): ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um) on every device,
* C_w = 0.3 fF on every storage node; the drawn column loses C_w.
.subckt nyq_cell8t bl blb wl vdd vss
* MP1/MP3 hold q (q2b) high: they restore q after a strike that pulls it down (the cell's lowest Qcrit case,
* 32.8 fC at 0.84 um against 54 fC at 1.68 um, tt) and must beat MN1 (MN3) when a half-selected cell's qb is
* lifted through MN2 by a bitline driven high. L = 0.3 because a 0.15 um pfet leaks 224 nA/um at ff_hot
* against 0.018 nA/um at 0.3 um.
Xmp1 q   q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp3 q2b q   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* MP2/MP4 feed the read current (fully on in a read) and must lose to MN2 (MN4) in a write, where their gate
* has only risen to VDD - Vtn: L = 0.5 weakens them there (a write at fs_cold stalled with L = 0.3) and costs
* little read current, which MN4's lifted gate limits.
Xmp2 qb  q2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 q2  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN1/MN3 only lift a gate node (q or q2b) to VDD - Vtn in a read and hold it low in hold: minimum width.
Xmn1 q   qb  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 q2b q2  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MN2/MN4 carry the read current into the bitline and pull q2 (qb) down in a write, both with a gate only
* lifted to VDD - Vtn: 1.2 um, for the write at fs_cold (slow nfet, 1.62 V, -40 C) and the read current at ss.
Xmn2 qb  q   bl  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmn4 q2  q2b blb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends nyq_cell8t
