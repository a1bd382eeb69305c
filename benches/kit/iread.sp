* Kit numbers: the cell's read current with both bitlines held at VBL
.lib "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" ${PROC}
.include ${ROOT}/cells/nyq_cell8t.spice
.temp ${TEMP}
.option num_threads=1
.param vdd=${VDD} vbl=0
Vdd vdd 0 {vdd}
Vbl bl 0 {vbl}
Vblb blb 0 {vbl}
Vwl wl 0 pwl(0 0 0.1n 0 0.15n {vdd})
X1 bl blb wl vdd 0 nyq_cell8t
.ic v(x1.q)={vdd} v(x1.qb)=0 v(x1.q2)={vdd} v(x1.q2b)=0
.control
set num_threads=1
foreach v 0 -0.1 -0.2 -0.3
  alterparam vbl=$v
  reset
  tran 5p 0.45n uic
  meas tran iblb find i(vblb) at=0.4n
  meas tran vq2b find v(x1.q2b) at=0.4n
  meas tran vq2 find v(x1.q2) at=0.4n
  let iua = iblb*1e6
  echo iread corner=${CORNER} vdd=${VDD} temp=${TEMP} vbl=$v i_read_uA=$&iua v_q2b=$&vq2b v_q2=$&vq2
end
.endc
.end
