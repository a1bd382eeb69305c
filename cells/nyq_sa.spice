* nyq_sa: the column sense amplifier (architecture, sections 2 and 6), first cut.
* A PMOS-input StrongARM latch, two buffers and a static NAND SR latch that holds dout while sae is low.
* Inputs bl, blb sit between -0.2 V (kicked) and +0.3 V, so the input pair is PMOS: it is on with its gates
* near ground. dout = 1 when blb > bl (a stored 1 pulls blb up). sae = 1 evaluates, sae = 0 resets the StrongARM:
* both its outputs ob (bl side) and obb (blb side) fall to 0, the buffers give sn = rn = 1 and the NAND latch
* holds dout, so only the next sae changes dout, whatever the bitlines do in between (pre grounds them while sae
* may still be high: a regenerated StrongARM ignores its inputs).
* Evaluation: the input with the lower gate (bl when blb > bl) passes more current, its x node and then its output
* rise first; the cross-coupled pfets and nfets regenerate; ob high sets dout, obb high resets it.
* Offset (first cut, tt): the pair's Vth mismatch gives 5.3 mV sigma, the cross-coupled pfets about 3.5 mV
* (their Vth decides when each output starts to rise, so they are wide and short, never the current-limiting
* device); the tail is kept small so the pair runs at low overdrive (high gm/I), which shrinks the latch's share.
* Schematic rule (architecture, section 4): ad = as = W x 0.29 um, pd = ps = 2 x (W + 0.29 um) on every device.
* Matched devices are separate instances (mismatch is drawn per instance, never with m=).
.subckt nyq_sa bl blb sae dout vdd vss
* sae buffer: saeb drives the tail gate and the four reset gates; 2:1 so the tail turns on fast.
Xpsb saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnsb saeb sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: on while sae = 1. Small on purpose: a 6 um tail ran the pair at about 1 V overdrive and let the
* cross-coupled pfets' Vth set the offset (17 mV estimated); 2.5 um gives 6.6 mV estimated and 0.73 ns at ss
* (2 um: 6.4 mV, 0.81 ns; 3 um: 6.7 mV, 0.67 ns).
Xpt tail saeb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* input pair: W x L = 2.4 um^2 each; the kit's pfet_01v8 Vth mismatch is 5.856 mV um / sqrt(W L) a device,
* 5.35 mV for the pair. W/L = 27 for low overdrive at the tail's current. While sae = 0 the tail is off and
* the pair sits in weak inversion: each bitline sees about 4.9 fF (tt, charge for a 65 mV rise, sae = 0).
Xp1 xl bl  tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp2 xr blb tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pfets: turn on once x passes their threshold and carry the current into the outputs. Wide and
* minimum length: a longer or narrower pair limits the current and its Vth mismatch then adds straight to the
* offset (4/0.3 gave a sensitivity of 1.2, 8/0.15 gives 0.46 of its Vth shift).
Xp3 ob  obb xl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4 obb ob  xr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled nfets: turn on as the outputs pass Vtn and pull the losing output back to 0; they act late,
* so their mismatch counts little (0.03 of their Vth shift).
Xn5 ob  obb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn6 obb ob  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: outputs and x nodes to 0 while sae = 0 (minimum width: they have the rest of the cycle).
Xr1 ob  saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2 obb saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr3 xl  saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr4 xr  saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffers: ob and obb each drive one inverter, whose input load does not depend on the latch state (latch gates
* on ob directly load it by the stored value and gave 46 mV of systematic offset). 1.5 : 1 puts the threshold
* above the common-mode rise of ob and obb before they split (0.25 to 0.35 V at 65 mV), so only the winner passes.
Xib1 sn ob  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xib2 sn ob  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib3 rn obb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xib4 rn obb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND SR latch, active-low set sn and reset rn, both high while sae = 0 (hold): dout = NAND(sn, qr),
* qr = NAND(rn, dout). dout is the latch node itself, one gate after sn falls, so this NAND drives the
* 10 fF output load: 2.5 um pfets, 3 um series nfets.
Xld1 dout sn  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xld2 dout qr  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xld3 dout sn  md  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xld4 md   qr  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the other half drives only dout's gates; its pfets lift qr fast in a reset (dout falls one gate after it).
Xlr1 qr rn   vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlr2 qr dout vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlr3 qr rn   mr  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlr4 mr dout vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nyq_sa
