* nyq_col: one column, 16 cells on vdda, periphery on vdd
.include nyq_cell8t.spice
.include nyq_pre.spice
.include nyq_wdrv.spice
.include nyq_sa.spice
.subckt nyq_col bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw we din sae dout vdd vdda vss
xc0 bl blb wl0 vdda vss nyq_cell8t
xc1 bl blb wl1 vdda vss nyq_cell8t
xc2 bl blb wl2 vdda vss nyq_cell8t
xc3 bl blb wl3 vdda vss nyq_cell8t
xc4 bl blb wl4 vdda vss nyq_cell8t
xc5 bl blb wl5 vdda vss nyq_cell8t
xc6 bl blb wl6 vdda vss nyq_cell8t
xc7 bl blb wl7 vdda vss nyq_cell8t
xc8 bl blb wl8 vdda vss nyq_cell8t
xc9 bl blb wl9 vdda vss nyq_cell8t
xc10 bl blb wl10 vdda vss nyq_cell8t
xc11 bl blb wl11 vdda vss nyq_cell8t
xc12 bl blb wl12 vdda vss nyq_cell8t
xc13 bl blb wl13 vdda vss nyq_cell8t
xc14 bl blb wl14 vdda vss nyq_cell8t
xc15 bl blb wl15 vdda vss nyq_cell8t
xpre bl blb pre kick be eq vdd vss nyq_pre
xwd bl blb we din pre bw eq vdd vss nyq_wdrv
xsa bl blb sae dout vdd vss nyq_sa
.ends nyq_col
