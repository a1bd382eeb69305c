.subckt nyq_dec a y vss
.ends nyq_dec
