.subckt nyq_col bl blb vss
X0 xc0_q bl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends nyq_col
