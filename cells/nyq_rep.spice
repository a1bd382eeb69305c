* nyq_rep: replica column, fires sae

* replica cell: nyq_cell8t, q strapped to vdd, qb to vss
.include nyq_sa.spice
.include nyq_pre.spice

.subckt nyq_rep_cell rbl rwl vdd vss
Xmp1 vdd q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp3 q2b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmp2 vss q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp4 q2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn1 vdd vss rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 q2b q2 rwl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmn4 q2 q2b rbl vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* storage-node wire of the drawn cell
Cwq2  q2  vss 2.1f
Cwq2b q2b vss 2.5f
.ends nyq_rep_cell

* dummy: bitline side of a cell storing 0
.subckt nyq_rep_dummy rbl vdd vss
Xmn4 q2 vdd rbl vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmp4 q2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmp2 vdd q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmn3 vdd q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwq2 q2 vss 2.1f
.ends nyq_rep_dummy

.subckt nyq_rep wle pre kick be wen sae vdd vss
* replica row: NAND3(wle, not wen, vdd) with the decoder's stack and sizes, then its row driver.
Xnw rwlb wle s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnb s1 wenb s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xna s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpw rwlb wle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb rwlb wenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wenb = not wen (minimum inverter)
Xwip wenb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xwin wenb wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd rwl rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnd rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the row line's wire across eight columns (estimate, as nyq_macro's row lines); its 8 cells are the replica's.
Cwrwl rwl vss 6f
xr0 rbl rwl vdd vss nyq_rep_cell
xr1 rbl rwl vdd vss nyq_rep_cell
xr2 rbl rwl vdd vss nyq_rep_cell
xr3 rbl rwl vdd vss nyq_rep_cell
xr4 rbl rwl vdd vss nyq_rep_cell
xr5 rbl rwl vdd vss nyq_rep_cell
xr6 rbl rwl vdd vss nyq_rep_cell
xr7 rbl rwl vdd vss nyq_rep_cell
xd0 rbl vdd vss nyq_rep_dummy
xd1 rbl vdd vss nyq_rep_dummy
xd2 rbl vdd vss nyq_rep_dummy
xd3 rbl vdd vss nyq_rep_dummy
xd4 rbl vdd vss nyq_rep_dummy
xd5 rbl vdd vss nyq_rep_dummy
xd6 rbl vdd vss nyq_rep_dummy
xd7 rbl vdd vss nyq_rep_dummy
* precharge, kick, clamp and equaliser of the replica pair rbl, rref: the column's own block
xpre rbl rref pre kick be eq vdd vss nyq_pre

* rbl's other loads, as a bitline's
xsal rbl vss vss sdum vdd vss nyq_sa
Xwdl vdd vss rbl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the drawn column's bitline wire, 44 fF, and its SA latch node's, 13 fF, behind the input switch
Cwrbl rbl vss 57f

* rref, the same load without cells
xe0 rref vdd vss nyq_rep_dummy
xe1 rref vdd vss nyq_rep_dummy
xe2 rref vdd vss nyq_rep_dummy
xe3 rref vdd vss nyq_rep_dummy
xe4 rref vdd vss nyq_rep_dummy
xe5 rref vdd vss nyq_rep_dummy
xe6 rref vdd vss nyq_rep_dummy
xe7 rref vdd vss nyq_rep_dummy
xe8 rref vdd vss nyq_rep_dummy
xe9 rref vdd vss nyq_rep_dummy
xe10 rref vdd vss nyq_rep_dummy
xe11 rref vdd vss nyq_rep_dummy
xe12 rref vdd vss nyq_rep_dummy
xe13 rref vdd vss nyq_rep_dummy
xe14 rref vdd vss nyq_rep_dummy
xe15 rref vdd vss nyq_rep_dummy
xsar rref vss vss sdumr vdd vss nyq_sa
Xwdr vdd vss rref vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwrref rref vss 57f

* trip offset, rref stepped up as the clamp lets go
* The comparator fires when rbl has risen this step above rref, wherever the kick left the pair.
* ceb rises three inverters after eq falls
Xs1p r1 eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs1n r1 eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsip ceb r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsin ceb r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs ceb rref sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* ch = ceb where the kick is off (be = 0): a larger step, as the bitlines part more slowly without the kick
Xh1p h1 be vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xh2p ch r2 h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xh1n ch be vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xh2n ch r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcs2 ch rref sky130_fd_pr__cap_mim_m3_1 w=1.33 l=1.33

* comparator: pfet pair, rref on the mirror's diode, rbl on the output n2, which falls as rbl passes rref
* pair 8/0.5 and mirror 4/1 on a 1 um tail: 4.7 mV of trip sigma at ss, -40 C, where a 4 um tail drove a
* 2/0.5 pair into triode (18 mV)
Xe2p fb k vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xe2n fb k vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xct tail tg vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xci1 n1 rref tail vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xci2 n2 rbl tail vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcm2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
* n2 held high while disarmed: the mirror's slow start keeps it there
Xcr n2 ceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* fired latch (NAND SR): k = nand(n2, g), g = nand(ceb, k); fb = not k
Xf1p k n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xf2p k g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xf1n k n2 km vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xf2n km g vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg1p g ceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg2p g k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xg1n g ceb gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xg2n gm k vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tail gate tg = nand(ceb, fb, wenb): on while armed, not yet fired, not a write
Xt1p tg ceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2p tg fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt3p tg wenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1n tg ceb tm vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt2n tm fb tm2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt3n tm2 wenb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* sae = not fb: drives 8 SAs' sae buffers (3 um of gate each), the sequencer and wire, about 50 fF.
Xo2p sae fb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xo2n sae fb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nyq_rep
