* Kit numbers: off current per um of nfet_01v8 and pfet_01v8 against channel length, at ff_hot
* (ff, 1.98 V, 125 C), full drain voltage, gate at its source. Run by scripts/kit_numbers.sh.
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ff
.temp 125
.option num_threads=1
.param vd=1.98 ll=0.15
Vd d 0 {vd}
Xn d 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l={ll} ad=0.29 as=0.29 pd=2.58 ps=2.58
Vp s 0 {vd}
Xp 0 s s s sky130_fd_pr__pfet_01v8 w=1 l={ll} ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
foreach l 0.15 0.18 0.2 0.25 0.3 0.35 0.4 0.5
  alterparam ll=$l
  reset
  op
  let in = -i(vd)*1e9
  let ip = -i(vp)*1e9
  echo ioff L_um=$l nfet_nA_per_um=$&in pfet_nA_per_um=$&ip
end
.endc
.end
