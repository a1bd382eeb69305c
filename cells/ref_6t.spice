* ref_6t: the fixed 6T reference cell, at kit-rule sizing
.subckt ref_6t bl blb wl vdd vss
* pull-ups: minimum width, the kit's 6T ratio
Xp1 q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2 qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs: twice the access width (cell ratio 2, read-stable)
Xn1 q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn2 qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* access devices: minimum width
Xa1 bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load on each storage node (about 3 um of li1 with its contacts)
Cwq  q  vss 0.3f
Cwqb qb vss 0.3f
.ends ref_6t
