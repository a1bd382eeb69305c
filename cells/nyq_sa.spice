* nyq_sa: column sense amplifier, an input-isolated pfet latch with an output SR latch
.subckt nyq_sa bl blb sae dout vdd vss
* sae chain: s1 isolates, s2 enables the foot, s3 the tail
Xs1p s1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n s1 sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs3n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input isolation: a and b follow the bitlines while sae = 0 and are cut off two stages before the tail turns
* on, so the latch's kick stays inside. Minimum width: the switch's own channel charge spreads over a and the
* bitline while it turns off, and the bitlines' loads differ with the data.
Xil bl  s1 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xir blb s1 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail
Xpt tail s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cross-coupled pfets: they take the decision, so their area sets the offset (2.4 um2, 3.8 mV a device)
Xpa a b tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpb b a tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled nfets and foot. One 1/0.3 finger each, sources shared. The kit's mismatch of a short, narrow nfet
* grows past its area's share (44 mV for a 0.5/0.15 finger, 10.7 mV for 1/0.3), and at ff, 125 C the nfets turn
* on early in the decision: two 0.5/0.15 fingers a side gave 9.3 mV of offset sigma there. No wider: a and b are
* bitline load while sae = 0, and a wider nfet, turned on by a lifted bitline, couples it into the kicked one
* (2/0.3 lost writes at fs, 1.62 V, -40 C under mismatch).
Xna a b foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xnb b a foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.145 pd=2.58 ps=1.29
Xnf foot s2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* buffers: b high (blb above bl) sets, a high resets. NAND with s2: a and b follow a bitline that a write drives
* high while sae = 0, and dout must keep the last read. Small, as a and b are bitline load while sae = 0.
Xib1 sn b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib2 sn b  ms  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib3 ms s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib4 sn s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xib5 rn a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib6 rn a  mt  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib7 mt s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xib8 rn s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND SR latch: dout = NAND(sn, qr), qr = NAND(rn, dout)
Xld1 dout sn  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xld2 dout qr  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xld3 dout sn  md  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xld4 md   qr  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlr1 qr rn   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlr2 qr dout vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlr3 qr rn   mr  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlr4 mr dout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nyq_sa
