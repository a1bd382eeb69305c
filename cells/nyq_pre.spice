* nyq_pre: bitline precharge to ground, the read kick and the bitline equaliser of one column.
* pre = 1 holds bl and blb at vss. At kick (after pre falls) the driver node kb falls from vdd to vss and the
* two MIM capacitors couple both bitlines to about -0.2 V (the read assist of architecture section 3).
* The kick's depth would depend on the column's data (cells storing 1 tie qb to bl, cells storing 0 tie q2 to
* blb), so an equaliser shorts bl to blb from before the kick until a short local delay after it and releases
* before the row line rises: both bitlines start the access at the same level.
* Schematic rule: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
.subckt nyq_pre bl blb pre kick vdd vss
* precharge: 1 um pulls a 40 fF bitline from +0.3 V to under 20 mV in well under 1 ns at ss; at kick it is
* off with its source 0.2 V below its gate, so it is kept at minimum length but no wider than needed.
Xnp1 bl  pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnp2 blb pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick driver kb = not kick: pulls kb down fast so the bitlines see one clean step.
Xkp kb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkn kb kick vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick capacitors, MIM: (2.1+0.15)^2 um2 x 2 fF/um2 = 10 fF against about 70 fF of bitline (16 cells
* with 1.2 um read nfets, the equaliser, driver and SA) gives -0.23 V at tt and -0.20 V at 1.62 V, -40 C.
Xck1 kb bl  sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
Xck2 kb blb sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
* equaliser gate eq = not(kick) delayed by five inverters (about 0.17 ns at tt, 0.3 ns at ss, 1.62 V, -40 C):
* on in idle and through the kick step and its settling, off before the row line rises (the sequencer puts
* about 0.5 ns at tt and 0.8 ns at ss, -40 C between kick and the row line). Three inverters let go before the
* step had settled at ss, -40 C and left 67 mV between the bitlines of an all-ones column.
Xe1p e1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe1n e1 kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe2n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe3n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe4p e4 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe4n e4 e3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe5p eq e4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xe5n eq e4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* equaliser: 1.5 um settles the data-dependent difference (up to about 0.1 V) within 0.1 ns.
Xeq bl eq blb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends nyq_pre
