* Nyaqore hold noise margin of nyq_cell8t (architecture, section 7; design review R8), one mismatch sample
* The cell holds with wl = bl = blb = 0 V on {vdd} (signoff sets vdd = 1.62 for row hold_margin). For each
* stored value and each node pair (Q/Qb, Q2/Q2b), a DC voltage Vn is applied as a series source at every gate
* driven by the pair's two nodes, in the polarity that pushes toward a flip: the gates of the pair's high node
* see it Vn lower, the gates of its low node Vn higher. The state is set by .nodeset (all four nodes) and
* checked on all four nodes at Vn = 0, the first point of a DC sweep of Vn in 1 mV steps (a fixed count:
* 1.2 x vdd / 1 mV points), which carries the state from point to point. A flip is any of the four nodes on
* the wrong side of vdd/2. The deck prints the last Vn before the first flip for each case
* (hnm_pair1_bit1_mv: pair Q/Qb, stored 1, and so on) and hnm_mv, the lowest of the four. A failed state
* check, a sweep that finds no flip, or a sweep that stops prints an Error line and no hnm_mv.
*
* Gate access: nyq_cell8t must carry the proposed gate-noise sources (not yet in cells/nyq_cell8t.spice; the
* deck fails with an ngspice error until they are): each storage node drives its gates through a net of its
* own, node_g, q_g = q + v(vgq) by the zero-volt source vgq, qb_g = qb - v(vgq) by an E source controlled by
* vgq's voltage, and likewise vgq2 for q2_g and q2b_g. A source on a gate net stands for one at each gate of
* that net (gates draw no DC current), and one swept source a pair keeps the two offsets equal and opposite.
* The cell comes from the product file below (no copy of its devices here). It is not taken through nyq_col's
* netlist: an idle column instance beside the cell made every DC point solve about 170 more devices, 2 to 3.5
* minutes a run instead of 5 s.
.include ../cells/nyq_cell8t.spice
.option num_threads=1
.param sq=1
Vdd vdd 0 {vdd}
* cell under test, in hold: bl, blb, wl and vss at 0 V
xhnm 0 0 0 vdd 0 nyq_cell8t
* the supply as a vector for the control section
.csparam vsup={vdd}
* stored value: sq = 1 stores 1 (q = q2 = vdd, qb = q2b = 0), sq = 0 stores 0
.nodeset v(xhnm.q)={sq*vdd} v(xhnm.qb)={(1-sq)*vdd} v(xhnm.q2)={sq*vdd} v(xhnm.q2b)={(1-sq)*vdd}
.control
set num_threads=1
* vectors made here live in the constant plot and survive each analysis
let worst = 1e6
let failed = 0
let h = vsup/2
let stop = 0
let step = 0
let q0 = 0
let qb0 = 0
let q20 = 0
let q2b0 = 0
let dq = 0
let dqb = 0
let dq2 = 0
let dq2b = 0
let vflip = 0
let vlast = 0
let vmax = 0
foreach bit 1 0
  alterparam sq=$bit
  reset
  * the pair's high node's gates go down when it holds 1 (sweep to negative vgq), up when it holds 0
  let stop = (1 - 2*$bit)*1.2*vsup
  let step = (1 - 2*$bit)*1e-3
  foreach pair 1 2
    if $pair = 1
      dc v.xhnm.vgq 0 $&stop $&step
      let vn = abs(v(xhnm.q_g) - v(xhnm.q))
    else
      dc v.xhnm.vgq2 0 $&stop $&step
      let vn = abs(v(xhnm.q2_g) - v(xhnm.q2))
    end
    * the state at Vn = 0: every node within 10 % of vdd of its rail
    let q0 = v(xhnm.q)[0]
    let qb0 = v(xhnm.qb)[0]
    let q20 = v(xhnm.q2)[0]
    let q2b0 = v(xhnm.q2b)[0]
    let dq = abs(q0 - $bit*vsup)
    let dqb = abs(qb0 - (1 - $bit)*vsup)
    let dq2 = abs(q20 - $bit*vsup)
    let dq2b = abs(q2b0 - (1 - $bit)*vsup)
    if (dq > 0.1*vsup) | (dqb > 0.1*vsup) | (dq2 > 0.1*vsup) | (dq2b > 0.1*vsup)
      echo Error: hnm state check at Vn = 0 failed, stored $bit pair $pair: q $&q0 qb $&qb0 q2 $&q20 q2b $&q2b0
      let failed = 1
    end
    * nodes on the wrong side of vdd/2 at each point; the first such point is the flip
    let w = abs((v(xhnm.q) gt h) - $bit) + abs((v(xhnm.qb) gt h) - (1 - $bit)) + abs((v(xhnm.q2) gt h) - $bit) + abs((v(xhnm.q2b) gt h) - (1 - $bit))
    let bad = w gt 0
    let vflip = vecmin(vn + 1e3*(1 - bad))
    let vmax = vecmax(vn)
    if vflip > vmax
      echo Error: hnm found no flip up to Vn = $&vmax V, stored $bit pair $pair
      let failed = 1
    end
    let vlast = vecmax(vn*(1 - bad)*(vn lt vflip))*1000
    echo hnm_pair{$pair}_bit{$bit}_mv = $&vlast
    if vlast < worst
      let worst = vlast
    end
    destroy all
  end
end
if failed = 0
  echo hnm_mv = $&worst
end
.endc
.end
