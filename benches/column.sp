* Nyaqore column bench: rows 0 and 15 written and read, both values
.option num_threads=1
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* control drivers
.subckt drv in out vdd vss
Xp1 m in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 m in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 out m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 out m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv

Vpre ipre 0 pulse({vdd} 0 2n 50p 50p 4.5n 8n)
Vkick ikick 0 pulse(0 {vdd} 2.2n 50p 50p 4.5n 8n)
Vwe iwe 0 pwl(0 0 2.2n 0 2.25n {vdd} 6.7n {vdd} 6.75n 0 10.2n 0 10.25n {vdd} 14.7n {vdd} 14.75n 0
+ 34.2n 0 34.25n {vdd} 38.7n {vdd} 38.75n 0 42.2n 0 42.25n {vdd} 46.7n {vdd} 46.75n 0)
Vdin idin 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 41n 0 41.05n {vdd})
* sae held until the precharge has grounded the bitlines, as the replica's latch holds it in the macro
Vsae isae 0 pwl(0 0 20n 0 20.05n {vdd} 23n {vdd} 23.05n 0 28n 0 28.05n {vdd} 31n {vdd} 31.05n 0
+ 52n 0 52.05n {vdd} 55n {vdd} 55.05n 0 60n 0 60.05n {vdd} 63n {vdd} 63.05n 0)
Vwl0 iwl0 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.5n {vdd} 4.55n 0 18.5n 0 18.55n {vdd} 20.1n {vdd} 20.15n 0
+ 34.5n 0 34.55n {vdd} 36.5n {vdd} 36.55n 0 50.5n 0 50.55n {vdd} 52.1n {vdd} 52.15n 0)
Vwl15 iwl15 0 pwl(0 0 10.5n 0 10.55n {vdd} 12.5n {vdd} 12.55n 0 26.5n 0 26.55n {vdd} 28.1n {vdd} 28.15n 0
+ 42.5n 0 42.55n {vdd} 44.5n {vdd} 44.55n 0 58.5n 0 58.55n {vdd} 60.1n {vdd} 60.15n 0)
Vidle iidle 0 0
xdpre ipre pre vdd 0 drv
xdkick ikick kick vdd 0 drv
xdwe iwe we vdd 0 drv
xddin idin din vdd 0 drv
xdsae isae sae vdd 0 drv
xdwl0 iwl0 wl0 vdd 0 drv
xdwl15 iwl15 wl15 vdd 0 drv
xdidle iidle idle vdd 0 drv

* kick enable from the macro's detector
.include $ROOT/cells/nyq_kdet.spice
xkdet be bw vdd 0 nyq_kdet

xcol bl blb wl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle wl15 pre kick be bw we din
+ sae dout vdd vdda 0 nyq_col
* output load (architecture, section 6)
Cdout dout 0 10f

* row r holds r mod 2
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd} v(xcol.xc0.q2)=0 v(xcol.xc0.q2b)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0 v(xcol.xc1.q2)={vdd} v(xcol.xc1.q2b)=0
.ic v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc2.q2)=0 v(xcol.xc2.q2b)={vdd}
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0 v(xcol.xc3.q2)={vdd} v(xcol.xc3.q2b)=0
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc4.q2)=0 v(xcol.xc4.q2b)={vdd}
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0 v(xcol.xc5.q2)={vdd} v(xcol.xc5.q2b)=0
.ic v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd} v(xcol.xc6.q2)=0 v(xcol.xc6.q2b)={vdd}
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0 v(xcol.xc7.q2)={vdd} v(xcol.xc7.q2b)=0
.ic v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc8.q2)=0 v(xcol.xc8.q2b)={vdd}
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0 v(xcol.xc9.q2)={vdd} v(xcol.xc9.q2b)=0
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc10.q2)=0 v(xcol.xc10.q2b)={vdd}
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0 v(xcol.xc11.q2)={vdd} v(xcol.xc11.q2b)=0
.ic v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd} v(xcol.xc12.q2)=0 v(xcol.xc12.q2b)={vdd}
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0 v(xcol.xc13.q2)={vdd} v(xcol.xc13.q2b)=0
.ic v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc14.q2)=0 v(xcol.xc14.q2b)={vdd}
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0 v(xcol.xc15.q2)={vdd} v(xcol.xc15.q2b)=0

.control
set num_threads=1
save dout bl blb vdd
tran 10p 66n 0 0.2n
meas tran vsup find v(vdd) at=1n
* reads: row 0 1, row 15 0, row 0 0, row 15 1
meas tran r0a find v(dout) at=22n
meas tran r15a find v(dout) at=30n
meas tran r0b find v(dout) at=54n
meas tran r15b find v(dout) at=62n
* bitline difference the right way at sae, and the kicked level as the row line rises
meas tran a1 find v(blb) at=20n
meas tran b1 find v(bl) at=20n
meas tran a2 find v(bl) at=28n
meas tran b2 find v(blb) at=28n
meas tran a3 find v(bl) at=52n
meas tran b3 find v(blb) at=52n
meas tran a4 find v(blb) at=60n
meas tran b4 find v(bl) at=60n
meas tran kicked find v(bl) at=18.5n
let dv = a1 - b1
let dv = (dv + (a2 - b2) - abs(dv - (a2 - b2)))/2
let dv = (dv + (a3 - b3) - abs(dv - (a3 - b3)))/2
let dv = (dv + (a4 - b4) - abs(dv - (a4 - b4)))/2
let dv_mv = 1000*dv
let kick_mv = 1000*kicked
let hi = 0.9*vsup
let lo = 0.1*vsup
let ok = (r0a gt hi) + (r15a lt lo) + (r0b lt lo) + (r15b gt hi)
echo "bits_correct = $&ok"
echo "bits_read = 4"
echo "dv_sae_min_mv = $&dv_mv"
echo "bl_kicked_mv = $&kick_mv"
echo "dout_r0a_v = $&r0a"
echo "dout_r15a_v = $&r15a"
echo "dout_r0b_v = $&r0b"
echo "dout_r15b_v = $&r15b"
.endc
.end
