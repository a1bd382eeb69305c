* nyq_macro: Nyaqore top level, 16 words x 8 bits
.subckt nyq_macro clk rst cs we a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vdda vss
xseq clk rst cs we sae pre kick wle wen vdd vss nyq_seq
xdec a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss nyq_dec
xrep wle pre kick be wen sae vdd vss nyq_rep
xkdet be bw vdd vss nyq_kdet
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din0 sae dout0 vdd vdda vss nyq_col
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din1 sae dout1 vdd vdda vss nyq_col
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din2 sae dout2 vdd vdda vss nyq_col
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din3 sae dout3 vdd vdda vss nyq_col
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din4 sae dout4 vdd vdda vss nyq_col
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din5 sae dout5 vdd vdda vss nyq_col
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din6 sae dout6 vdd vdda vss nyq_col
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre kick be bw wen din7 sae dout7 vdd vdda vss nyq_col
* row line wire across eight columns (estimate)
Cwwl0 wl0 vss 6f
Cwwl1 wl1 vss 6f
Cwwl2 wl2 vss 6f
Cwwl3 wl3 vss 6f
Cwwl4 wl4 vss 6f
Cwwl5 wl5 vss 6f
Cwwl6 wl6 vss 6f
Cwwl7 wl7 vss 6f
Cwwl8 wl8 vss 6f
Cwwl9 wl9 vss 6f
Cwwl10 wl10 vss 6f
Cwwl11 wl11 vss 6f
Cwwl12 wl12 vss 6f
Cwwl13 wl13 vss 6f
Cwwl14 wl14 vss 6f
Cwwl15 wl15 vss 6f
.ends nyq_macro
