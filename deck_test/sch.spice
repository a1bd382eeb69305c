.subckt nyq_col bl blb vss
xc0 bl blb vss nyq_cell8t
.ends nyq_col
