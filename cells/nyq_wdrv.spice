* nyq_wdrv: write driver of one column.
* A write drives the side that must rise to vdd - Vtn (an nfet follower) and leaves the side that must fall
* floating at its kicked level, pushed further down by a write kick. din = 0 drives bl high: qb rises through
* MN2 and weakens MP4, and MN4 (gate q2b lifted, source well below 0 V) discharges q2 into blb; din = 1 drives
* blb high. Holding the falling side low against a live pull-up was the plan's scheme; it did not write at any
* corner with the first-cut cell (docs/failures.md).
* The same falling edge of the NAND output that turns the drive on couples the opposite bitline down through a
* MIM capacitor: the falling side gets the extra depth that a write needs (design review, second round,
* case 2), and only in the column being written.
* The drive is enabled by we, by not(pre) (it never fights the precharge) and by kick delayed through six
* inverters (it starts only after nyq_pre's equaliser, five inverters from kick, has let the bitlines go).
* Port order: bl blb we din pre kick vdd vss (pre and kick added to the plan's ports for that gating).
* Schematic rule: ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um).
.subckt nyq_wdrv bl blb we din pre kick vdd vss
* local inverters of pre and din, and the six-inverter kick delay: minimum size, light loads.
Xipp preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xipn preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidp dinb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidn dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1p kd1 kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk1n kd1 kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2p kd2 kd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2n kd2 kd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk3p kd3 kd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk3n kd3 kd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk4p kd4 kd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk4n kd4 kd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk5p kd5 kd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk5n kd5 kd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk6p kd kd5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk6n kd kd5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gbl = nand(we, preb, kd, dinb): low drives bl high. Four series nfets twice the pfets' width.
Xgblp0 gbl we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblp1 gbl preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblp2 gbl kd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblp3 gbl dinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgbln0 gbl we gbl_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgbln1 gbl_1 preb gbl_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgbln2 gbl_2 kd gbl_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgbln3 gbl_3 dinb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gblb = nand(we, preb, kd, din): low drives blb high. Four series nfets twice the pfets' width.
Xgblbp0 gblb we vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblbp1 gblb preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblbp2 gblb kd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblbp3 gblb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgblbn0 gblb we gblb_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgblbn1 gblb_1 preb gblb_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgblbn2 gblb_2 kd gblb_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgblbn3 gblb_3 din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drive: an inverter of each NAND output and a 2 um nfet follower lift the bitline to vdd - Vtn (about 1.1 V at
* tt) in about 0.3 ns. A pfet to full vdd wrote as well, but every half-selected cell storing 1 then had qb
* lifted to vdd - Vtn through MN2, turning MN1 on against MP1: that crowbar and the bitline's swing cost
* about 130 uA of the supply row at tt; a bitline at vdd - Vtn lifts qb only to about vdd - 2 Vtn.
Xdi1p dbl gbl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdi1n dbl gbl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdn1 vdd dbl bl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdi2p dblb gblb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdi2n dblb gblb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xdn2 vdd dblb blb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* write kick, MIM: (1.6+0.15)^2 um2 x 2 fF/um2 = 6.1 fF from the NAND output to the opposite bitline.
Xwk1 gbl blb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xwk2 gblb bl sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
.ends nyq_wdrv
