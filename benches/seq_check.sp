nyq_seq check: the mapped sequencer on kit cells with nyq_dec (edge times, glitches, one row line a cycle)
* Simulates build/nyq_seq.spice (make it with scripts/seq_netlist.sh) at transistor level with cells/nyq_dec.spice.
* Run from the project root with the corner's models, .temp and .param vdd prepended (signoff does that);
* prints figures as name = number, times in ns, and fails = the count of failed checks (0 to pass).
* Any failed measure is an ngspice error, which voids the run.
.include build/nyq_seq.spice
.include cells/nyq_dec.spice
.include cells/nyq_cell8t.spice
.option num_threads=1
* Sequence: reset, read with sae, read with no sae (clk-fall timeout), write
* (sae ignored), cs = 0, read, then rst in the middle of a read. 20 ns cycles, clk high 10 ns.
* Loads: pre 50 fF, kick 45 fF, wen 40 fF (gates of 8 columns' nyq_pre / nyq_wdrv and wire), wle: nyq_dec
* itself plus 15 fF (replica and wire); row line wl5 carries 8 nyq_cell8t (bitlines held at 0) plus 6 fF wire,
* the other rows 25 fF each.
Vdd vdd 0 {vdd}
* clk edges of 47 ps put their midpoints off the time grid of the measures
Vclk clk 0 pulse(0 {vdd} 10n 47p 47p 9.953n 20n)
Vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 113n 0 113.05n {vdd} 118n {vdd} 118.05n 0)
* cycle starts (clk rise): 10 read a=5 sae, 30 read a=10 no sae, 50 write a=5, 70 cs=0 a=3, 90 read a=0, 110 read a=5, rst at 113
Vcs cs 0 pwl(0 {vdd} 65n {vdd} 65.05n 0 85n 0 85.05n {vdd})
Vwe we 0 pwl(0 0 45n 0 45.05n {vdd} 85n {vdd} 85.05n 0)
Va0 a0 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 65n {vdd} 65.05n {vdd} 85n {vdd} 85.05n 0 105n 0 105.05n {vdd})
Va1 a1 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0)
Va2 a2 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 65n {vdd} 65.05n 0 85n 0 85.05n 0 105n 0 105.05n {vdd})
Va3 a3 0 pwl(0 0 25n 0 25.05n {vdd} 45n {vdd} 45.05n 0)
* sae: wle delayed by 1.5 ns in reads (XSPICE, transport delay), none in the 30 ns read (the timeout case), and
* 0.1 ns after wle in the write, early enough to show that a write ignores it.
Vsen sen 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 65n 0 65.05n {vdd})
Vsenw senw 0 pwl(0 0 45n 0 45.05n {vdd} 65n {vdd} 65.05n 0)
Awa [wle sen senw] [dwle dsen dsenw] adcb
Awd1 dwle dwl15 dbuf15
Awd2 dwle dwl01 dbuf01
Awn1 [dwl15 dsen] ds1 dand
Awn2 [dwl01 dsenw] ds2 dand
Awr [ds1 ds2] dsae dor
Awo [dsae] [sae] dacb
.model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dbuf15 d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model dbuf01 d_buffer(rise_delay=0.1n fall_delay=0.1n)
.model dand d_and(rise_delay=1p fall_delay=1p)
.model dor d_or(rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.csparam vdd={vdd}
Xseq clk rst cs we sae pre kick wle wen vdd 0 nyq_seq
Cpre pre 0 50f
Ckick kick 0 45f
Cwen wen 0 40f
Cwle wle 0 15f
Xdec a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 nyq_dec
Vbl bl 0 0
Xc0 bl bl wl5 vdd 0 nyq_cell8t
Xc1 bl bl wl5 vdd 0 nyq_cell8t
Xc2 bl bl wl5 vdd 0 nyq_cell8t
Xc3 bl bl wl5 vdd 0 nyq_cell8t
Xc4 bl bl wl5 vdd 0 nyq_cell8t
Xc5 bl bl wl5 vdd 0 nyq_cell8t
Xc6 bl bl wl5 vdd 0 nyq_cell8t
Xc7 bl bl wl5 vdd 0 nyq_cell8t
Cw5 wl5 0 6f
* cells 0-3 store 1, cells 4-7 store 0 (set, so the row line's load does not depend on the operating point)
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc0.q2)={vdd} v(xc0.q2b)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc1.q2)={vdd} v(xc1.q2b)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc2.q2)={vdd} v(xc2.q2b)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xc3.q2)={vdd} v(xc3.q2b)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc4.q2)=0 v(xc4.q2b)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc5.q2)=0 v(xc5.q2b)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc6.q2)=0 v(xc6.q2b)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc7.q2)=0 v(xc7.q2b)={vdd}
Cw0 wl0 0 25f
Cw1 wl1 0 25f
Cw2 wl2 0 25f
Cw3 wl3 0 25f
Cw4 wl4 0 25f
Cw6 wl6 0 25f
Cw7 wl7 0 25f
Cw8 wl8 0 25f
Cw9 wl9 0 25f
Cw10 wl10 0 25f
Cw11 wl11 0 25f
Cw12 wl12 0 25f
Cw13 wl13 0 25f
Cw14 wl14 0 25f
Cw15 wl15 0 25f
.control
set num_threads=1
save clk rst sae pre kick wle wen xseq.wtmo wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 5p 125n 0 10p
let half = vdd/2
let lo = 0.1*vdd
let hi9 = 0.9*vdd
* sae is an ideal ramp: its threshold is off its midpoint so no time step lands exactly on it
let saeth = 0.43*vdd
let nbad = 0
* --- reset: outputs at 4 ns (rst high)
meas tran rst_pre find v(pre) at=4n
meas tran rst_kick find v(kick) at=4n
meas tran rst_wle find v(wle) at=4n
meas tran rst_wen find v(wen) at=4n
if (rst_pre < 0.95*vdd) | (rst_kick > 0.05*vdd) | (rst_wle > 0.05*vdd) | (rst_wen > 0.05*vdd)
  echo FAIL reset state
  let nbad = nbad + 1
end
* --- cycle 1, read with sae (clk rise 10 ns, fall 20 ns)
meas tran r1_pre_fall  trig v(clk) val=$&half rise=1 targ v(pre)  val=$&half fall=1
meas tran r1_kick_rise trig v(clk) val=$&half rise=1 targ v(kick) val=$&half rise=1
meas tran r1_wle_rise  trig v(clk) val=$&half rise=1 targ v(wle)  val=$&half rise=1
meas tran r1_wl_rise   trig v(clk) val=$&half rise=1 targ v(wl5)  val=$&half rise=1
meas tran r1_sae_rise  trig v(clk) val=$&half rise=1 targ v(sae)  val=$&saeth rise=1
meas tran r1_wle_fall  trig v(clk) val=$&half rise=1 targ v(wle)  val=$&half fall=1
meas tran r1_wl_fall   trig v(clk) val=$&half rise=1 targ v(wl5)  val=$&half fall=1
meas tran r1_pre_rise  trig v(clk) val=$&half fall=1 targ v(pre)  val=$&half rise=1
meas tran r1_kick_fall trig v(clk) val=$&half fall=1 targ v(kick) val=$&half fall=1
meas tran wl_rise_10_90 trig v(wl5) val=$&lo rise=1 targ v(wl5) val=$&hi9 rise=1
meas tran wl_fall_90_10 trig v(wl5) val=$&hi9 fall=1 targ v(wl5) val=$&lo fall=1
let r1_kick_after_pre = r1_kick_rise - r1_pre_fall
let r1_wle_after_kick = r1_wle_rise - r1_kick_rise
let r1_dec_wle_to_wl = r1_wl_rise - r1_wle_rise
let r1_wle_fall_after_sae = r1_wle_fall - r1_sae_rise
let r1_kick_fall_after_pre = r1_kick_fall - r1_pre_rise
* --- cycle 2, read, no sae: wle ends at clk fall (40 ns)
meas tran r2_wle_rise  trig v(clk) val=$&half rise=2 targ v(wle) val=$&half rise=2
meas tran r2_wle_fall  trig v(clk) val=$&half fall=2 targ v(wle) val=$&half fall=2
meas tran r2_pre_rise  trig v(clk) val=$&half fall=2 targ v(pre) val=$&half rise=2
meas tran r2_kick_fall trig v(clk) val=$&half fall=2 targ v(kick) val=$&half fall=2
* --- cycle 3, write (clk rise 50 ns); sae comes 1.5 ns after wle and must be ignored
meas tran w3_pre_fall  trig v(clk) val=$&half rise=3 targ v(pre)  val=$&half fall=3
meas tran w3_kick_rise trig v(clk) val=$&half rise=3 targ v(kick) val=$&half rise=3
meas tran w3_wen_rise  trig v(clk) val=$&half rise=3 targ v(wen)  val=$&half rise=1
meas tran w3_wle_rise  trig v(clk) val=$&half rise=3 targ v(wle)  val=$&half rise=3
meas tran w3_wle_fall  trig v(clk) val=$&half rise=3 targ v(wle)  val=$&half fall=3
meas tran w3_pre_rise  trig v(clk) val=$&half rise=3 targ v(pre)  val=$&half rise=3
meas tran w3_kick_fall trig v(clk) val=$&half rise=3 targ v(kick) val=$&half fall=3
meas tran w3_wen_fall  trig v(clk) val=$&half rise=3 targ v(wen)  val=$&half fall=1
meas tran w3_sae_rise  trig v(clk) val=$&half rise=3 targ v(sae)  val=$&saeth rise=2
meas tran w3_wtmo_rise trig v(clk) val=$&half rise=3 targ v(xseq.wtmo) val=$&half rise=3
let t_wr = w3_wle_fall - w3_wle_rise
let t_pre = w3_pre_rise - w3_wle_fall
let w3_wen_fall_after_pre = w3_wen_fall - w3_pre_rise
let w3_kick_fall_after_pre = w3_kick_fall - w3_pre_rise
* --- order of events (architecture, section 5; R2, R5, R6)
* sae ignored in the write: wle ends after wtmo, later than an honoured sae would have ended it
let w3_sae_ignored = (w3_wle_fall gt w3_wtmo_rise) & ((w3_sae_rise + r1_wle_fall_after_sae) lt w3_wle_fall)
if (r1_kick_after_pre <= 0) | (r1_wle_after_kick <= 0) | (r1_wle_fall_after_sae <= 0) | (r1_wle_fall_after_sae > 1.5n)
  echo FAIL read start or sae did not end wle
  let nbad = nbad + 1
end
if (r2_wle_fall > 1n) | (r2_wle_fall <= 0) | (r2_pre_rise <= r2_wle_fall)
  echo FAIL clk fall did not end the read without sae
  let nbad = nbad + 1
end
if (t_pre <= 0) | (w3_wen_fall_after_pre <= 0) | (w3_kick_fall_after_pre <= 0) | (w3_sae_ignored < 0.5)
  echo FAIL write order (wle fall, pre rise, wen and kick fall) or sae not ignored
  let nbad = nbad + 1
end
* --- cycle 4, cs = 0 (70-90 ns): nothing moves
meas tran c4_pre_min  min v(pre)  from=70n to=90n
meas tran c4_kick_max max v(kick) from=70n to=90n
meas tran c4_wle_max  max v(wle)  from=70n to=90n
meas tran c4_wen_max  max v(wen)  from=70n to=90n
if (c4_pre_min < 0.95*vdd) | (c4_kick_max > 0.05*vdd) | (c4_wle_max > 0.05*vdd) | (c4_wen_max > 0.05*vdd)
  echo FAIL cs=0 cycle moved an output
  let nbad = nbad + 1
end
* --- cycle 5, read after the idle cycle (clk rise 90 ns)
meas tran r5_wle_rise trig v(clk) val=$&half rise=5 targ v(wle) val=$&half rise=4
* --- cycle 6, rst at 113 ns in a read (wle already up): outputs cleared 1 ns later
meas tran x6_pre  find v(pre)  at=114n
meas tran x6_kick find v(kick) at=114n
meas tran x6_wle  find v(wle)  at=114n
if (x6_pre < 0.95*vdd) | (x6_kick > 0.05*vdd) | (x6_wle > 0.05*vdd)
  echo FAIL rst in a cycle
  let nbad = nbad + 1
end
* --- idle before each clk rise (just before 30, 50, 70, 90, 110 ns)
foreach tt 29.9n 49.9n 69.9n 89.9n 109.9n
  meas tran ip find v(pre) at=$tt
  meas tran ik find v(kick) at=$tt
  meas tran iw find v(wle) at=$tt
  meas tran ie find v(wen) at=$tt
  if (ip < 0.95*vdd) | (ik > 0.05*vdd) | (iw > 0.05*vdd) | (ie > 0.05*vdd)
    echo FAIL not idle at $tt
    let nbad = nbad + 1
  end
end
* --- glitches: count crossings of vdd/2 over the whole run and compare with the cycles above
* (pre, kick, wle: cycles 1, 2, 3, 5, 6, one rise and one fall each; wen: the write alone)
let n = length(time)
let a = v(pre) gt half
let d = a[1,n-1] - a[0,n-2]
let up = mean(d gt 0.5)*(n-1)
let dn = mean(d lt -0.5)*(n-1)
echo edges of pre: up $&up, down $&dn, expected 5 each
if (abs(up - 5) > 0.5) | (abs(dn - 5) > 0.5)
  echo FAIL edge count of pre
  let nbad = nbad + 1
end
let a = v(kick) gt half
let d = a[1,n-1] - a[0,n-2]
let up = mean(d gt 0.5)*(n-1)
let dn = mean(d lt -0.5)*(n-1)
echo edges of kick: up $&up, down $&dn, expected 5 each
if (abs(up - 5) > 0.5) | (abs(dn - 5) > 0.5)
  echo FAIL edge count of kick
  let nbad = nbad + 1
end
let a = v(wle) gt half
let d = a[1,n-1] - a[0,n-2]
let up = mean(d gt 0.5)*(n-1)
let dn = mean(d lt -0.5)*(n-1)
echo edges of wle: up $&up, down $&dn, expected 5 each
if (abs(up - 5) > 0.5) | (abs(dn - 5) > 0.5)
  echo FAIL edge count of wle
  let nbad = nbad + 1
end
let a = v(wen) gt half
let d = a[1,n-1] - a[0,n-2]
let up = mean(d gt 0.5)*(n-1)
let dn = mean(d lt -0.5)*(n-1)
echo edges of wen: up $&up, down $&dn, expected 1 each
if (abs(up - 1) > 0.5) | (abs(dn - 1) > 0.5)
  echo FAIL edge count of wen
  let nbad = nbad + 1
end
* --- one row line per cycle
foreach c 0 1 2 4 5
  let hi = 0
  let t0 = 10n + 20n*$c
  let t1 = t0 + 20n
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran m max v(wl$r) from=$&t0 to=$&t1
    if m > half
      let hi = hi + 1
      echo cycle $c row $r high, max = $&m
    end
  end
  if hi <> 1
    echo FAIL cycle $c has $&hi row lines high
    let nbad = nbad + 1
  end
end
let mxoff = 0
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  meas tran m max v(wl$r) from=5n to=30n
  if m > mxoff
    let mxoff = m
  end
end
* --- figures (ns)
let clk_to_pre_fall_ns = r1_pre_fall*1e9
let kick_after_pre_ns = r1_kick_after_pre*1e9
let wle_after_kick_ns = r1_wle_after_kick*1e9
let clk_to_wle_ns = r1_wle_rise*1e9
let clk_to_wl_ns = r1_wl_rise*1e9
let wle_to_wl_ns = r1_dec_wle_to_wl*1e9
let wl_rise_ns = wl_rise_10_90*1e9
let wl_fall_ns = wl_fall_90_10*1e9
let sae_to_wle_fall_ns = r1_wle_fall_after_sae*1e9
let clkfall_to_wle_fall_ns = r2_wle_fall*1e9
let clkfall_to_pre_rise_ns = r1_pre_rise*1e9
let kick_fall_after_pre_ns = r1_kick_fall_after_pre*1e9
let wen_after_kick_ns = (w3_wen_rise - w3_kick_rise)*1e9
let t_wr_ns = t_wr*1e9
let t_pre_ns = t_pre*1e9
let wen_fall_after_pre_ns = w3_wen_fall_after_pre*1e9
let wr_kick_fall_after_pre_ns = w3_kick_fall_after_pre*1e9
let idle_row_max_mv = mxoff*1e3
let fails = nbad
print clk_to_pre_fall_ns
print kick_after_pre_ns
print wle_after_kick_ns
print clk_to_wle_ns
print clk_to_wl_ns
print wle_to_wl_ns
print wl_rise_ns
print wl_fall_ns
print sae_to_wle_fall_ns
print clkfall_to_wle_fall_ns
print clkfall_to_pre_rise_ns
print kick_fall_after_pre_ns
print wen_after_kick_ns
print t_wr_ns
print t_pre_ns
print wen_fall_after_pre_ns
print wr_kick_fall_after_pre_ns
print idle_row_max_mv
print fails
.endc
.end
