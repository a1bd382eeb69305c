* nyq_cell8t: 8T-SER bit cell, stored 1 is q = q2 = 1
.subckt nyq_cell8t bl blb wl vdd vss
* restoring pullups
* 1.68 um because the q-storing-1 strike was the cell's lowest Qcrit case at 0.84 um; L = 0.3 cuts their
* off current at ff_hot by four orders of magnitude against 0.15 um.
Xmp1 q   q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp3 q2b q   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* read feeds
* Long so that they lose to MN2/MN4 in a write, whose gates rise only to vdd - Vtn.
Xmp2 qb  q2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 q2  qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* row line pulldowns
Xmn1 q   qb  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 q2b q2  wl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bitline pulldowns
Xmn2 qb  q   bl  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmn4 q2  q2b blb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends nyq_cell8t
