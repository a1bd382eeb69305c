* Nyaqore bias bench: start-up of the kick enable and the clamp bias from a supply ramp
.option num_threads=1
.include $ROOT/cells/nyq_kdet.spice
* supply ramps to its value in 1 us, then holds
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdda vdda 0 pwl(0 0 1u {vdd})
* the column idle: precharge on, everything else low, through 1 kohm
Vpre pre_s 0 pwl(0 0 1u {vdd})
Rpre pre_s pre 1k
Vlow low_s 0 0
Rlow low_s low 1k
xkdet be bw vdd 0 nyq_kdet
xcol bl blb low low low low low low low low low low low low low low low low pre low be bw low low low dout vdd vdda 0
+ nyq_col
Cdout dout 0 10f
.control
set num_threads=1
save v(be) v(bw) v(xcol.xpre.vb) v(vdd)
tran 1n 4u 0 5n
meas tran vbf find v(xcol.xpre.vb) at=4u
meas tran bef find v(be) at=4u
meas tran bwf find v(bw) at=4u
meas tran vdf find v(vdd) at=4u
* settled: the last time vb is more than 10 mV, or be more than 10 % of 1.8 V, from its final value
let vbe = abs(v(xcol.xpre.vb) - vbf)
let bee = abs(v(be) - bef)
let lvb = time * (vbe gt 0.01)
let lbe = time * (bee gt 0.18)
let bwe = abs(v(bw) - bwf)
let lbw = time * (bwe gt 0.18)
let tvb = vecmax(lvb)
let tbe = vecmax(lbe)
let tbw = vecmax(lbw)
let kick_on = bef gt vdf/2
let wkick_on = bwf gt vdf/2
* vb matters only while the kick is on: with be low the clamp's gate is held at 0 and the bias is off
let t1 = (tvb - 1e-6)*1e9*kick_on - 1000*(1 - kick_on)
let t2 = (tbe - 1e-6)*1e9
let t12 = (t1 + t2 + abs(t1 - t2))/2
let t3 = (tbw - 1e-6)*1e9
let ts = (t12 + t3 + abs(t12 - t3))/2
echo "bias_settle_ns = $&ts"
echo "vb_v = $&vbf"
echo "kick_enabled = $&kick_on"
echo "write_kick_enabled = $&wkick_on"
.endc
.end
