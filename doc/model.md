# The behavioural model

model/nyq_macro.sv (the sequencer written as its timing) and model/nyq_array.sv (array, decoder, replica, SAs and
strikes) are real-number SystemVerilog for Icarus (`iverilog -g2012`). Every parameter comes from block runs of
the model bench (benches/model/model_bench.tcl, command bench `model` of signoff/nyaqore.toml) at the corner that
signoff gives it, on the configured netlists (the drawn column's extracted netlist, the other blocks' schematics).

`make model CORNER=tt` runs the bench at one corner and prints the parameters beside the whole macro's figures;
`make upset-map` strikes the model over LET at every corner (doc/upset-map.md, doc/upset_map.png).

## Equations

A cycle starts at clk rise with cs; t = 0 there.

    read:   pre falls at T_PREF, kick at T_PREF + T_KICK, wle rises at T_SEQ
            row line at T_SEQ + T_DEC, sae at T_SEQ + T_DEC + T_BL, dout at
            t_access = T_SEQ + T_DEC + T_BL + T_SA
            wle falls T_END after sae (or at clk fall); pre rises at clk fall, kick T_KICK later
    write:  wle rises at T_WSEQ and falls T_WR later (or at clk fall); pre rises T_PRE after it
            the cell takes din once its row line has been high with wen for T_FLIP, and holds it
            T_SETTLE after the row line falls (a pre that rises in between does not undo it)
    strike: a charge Q on node n of a cell storing v flips it when Q > QCRIT_n_v
            LET = Q / (10.4 fC/um x L_UM), L_UM = 1

The model fires no sae in a write, so its dout keeps the word last read; in the macro the sense amplifiers fire
in a write too, and dout shows the word written.

## Parameters and the block runs that measure them

Times are between 50 % points; every measure must find its event, or the bench stops.

| parameter | meaning | block run | measured |
|---|---|---|---|
| T_SEQ | clk rise to wle, read | sequencer deck | clk 50 % to wle 50 %, third cycle (a read) |
| T_PREF | clk rise to pre fall | sequencer deck | read |
| T_KICK | pre fall to kick | sequencer deck | read (pre rise to kick release is printed as t_kick_rel) |
| T_END | sae to wle fall | sequencer deck | read, sae from the replica |
| T_WSEQ | clk rise to wle, write | sequencer deck | second cycle (a write of 0) |
| T_WR | write row pulse | sequencer deck | wle rise to fall, write |
| T_PRE | wle fall to pre rise, write | sequencer deck | write |
| T_FLIP | row line rise to the flip | sequencer deck | wl1 50 % to the crossing of Q2 and Qb, the slower of the writes of 1 and 0 |
| T_SETTLE | row line fall to the latched cell | sequencer deck | wl1 fall to the last of Q, Qb, Q2, Q2b crossing 50 %; 0 if all crossed before |
| T_DEC | wle to row line | row deck | wle 50 % to wl1 50 % |
| T_BL | row line to sae | row deck | wl1 50 % to sae 50 %, a 0 read into a bitline that 15 cells storing 1 load |
| T_SA | sae to dout | SA deck | sae 50 % to dout 50 %, dout falling from 1 |
| QCRIT_n_v | Qcrit of node n storing v | Qcrit search | qcrit_lib.tcl on the configured column, 5 % steps: the lowest charge that flipped |

- Sequencer deck: build/nyq_seq.spice clocked as the access bench clocks the macro (ideal 0.1 ns edges on the
  macro's pins), writing 1 and then 0 into row 1 and reading it. Its loads are the next blocks themselves:
  nyq_dec, nyq_rep and the column; the other seven columns are mirrored on each shared line (pre, kick, wen,
  sae and the 16 row lines) by an F source drawing seven times the column's own current; each row line also
  carries its 6 fF of wire. dout carries 10 fF.
- Row deck: the sequencer's own output cells (and2_4, o21a_4, o2111a_4, and4bb_4) drive pre, kick, wen and wle,
  each fed an ideal 50 ps edge at the time its input crossed in the sequencer deck's read; the deck prints how
  far each driven line lands from the sequencer deck's (within 35 ps at tt and ss_hot). nyq_dec drives the row
  lines of the column and seven mirrored, with their wire; nyq_rep fires sae into eight columns' SAs and the
  sequencer's sae flop. One deck serves T_DEC and T_BL because the replica's row and the decoder share wle.
- SA deck: the column alone, row lines low, precharge off, kick on. The bitlines are held by switches at the row
  deck's levels at sae and released 0.1 ns before it; the SA first reads a 1 (the same difference reversed, sae
  high 2 ns) so that dout falls in the measured read. sae comes from a copy of the replica's output inverter
  (nyq_rep Xo2p/Xo2n) into eight columns' SAs (one and seven mirrored) and the sequencer's flop.
- Qcrit search: the qcrit bench's search and decks (benches/qcrit/qcrit_lib.tcl) on the configured column only,
  at 5 % steps in place of 1 %, with the 8T floor at the 6T's lowest Qcrit in place of 1 % of it (a case that
  flips there is printed at the floor, so the ratio still fails); the 6T reference's four cases by the same
  search. A case that never flips up to the bound, 12 times the 6T's lowest, carries the bound.

All decks cap the step at 50 ps, as the access deck does. The model then runs in Icarus
(benches/model/nyq_model_tb.sv): it writes word 0 all ones and word 1 all zeros, reads both (every bit toggles),
takes clk rise to the last dout edge as its access, writes and reads back a checkerboard and its inverse over
all 16 words, and finds each node's flip threshold by a 40-step log bisection of the strike charge (a write, a
strike on bit 3 of word 5, a read back). The whole macro's access deck (benches/access.sp, `tclsh
benches/deck.tcl`) runs at the same corner in a sub-folder; access_error_pct compares the two. The model's
access is built from the block runs only.

## Figures

Run: the model bench in the CI run of commit 81468b4 (all five corners); the table is printed by
`python3 scripts/model_report.py --table build/signoff/nyaqore`. "Macro" is the access deck's part of the same
read in the whole macro (t_clk_wle, t_wle_wl, t_wl_sae, t_sae_dout); "(bound)" marks a case that did not flip up
to the search's bound.

| figure | tt | ss_hot | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| T_SEQ (ns), model / macro | 0.557 / 0.559 | 0.855 / 0.858 | 0.454 / 0.455 | 0.731 / 0.733 | 0.659 / 0.661 |
| T_DEC (ns), model / macro | 0.325 / 0.330 | 0.424 / 0.426 | 0.273 / 0.274 | 0.457 / 0.464 | 0.349 / 0.349 |
| T_BL (ns), model / macro | 0.983 / 0.997 | 1.980 / 1.992 | 0.420 / 0.423 | 0.911 / 0.936 | 1.940 / 1.932 |
| T_SA (ns), model / macro | 0.803 / 0.800 | 1.126 / 1.145 | 0.530 / 0.532 | 1.327 / 1.312 | 1.108 / 1.079 |
| read access (ns), model / macro | 2.668 / 2.686 | 4.385 / 4.421 | 1.677 / 1.685 | 3.426 / 3.445 | 4.056 / 4.020 |
| access_error_pct (at most 15) | 0.66 | 0.83 | 0.46 | 0.54 | 0.89 |
| T_PREF (ns) | 0.271 | 0.401 | 0.232 | 0.349 | 0.320 |
| T_KICK (ns) | 0.110 | 0.150 | 0.098 | 0.219 | 0.122 |
| T_END (ns) | 0.633 | 0.940 | 0.471 | 0.924 | 0.705 |
| T_WSEQ (ns) | 1.332 | 2.085 | 1.035 | 1.908 | 1.611 |
| T_WR (ns) | 2.010 | 2.924 | 1.523 | 3.103 | 2.515 |
| T_PRE (ns) | 0.906 | 1.384 | 0.692 | 1.516 | 1.054 |
| T_FLIP (ns) | 0.494 | 1.076 | 0.547 | 0.651 | 1.034 |
| T_SETTLE (ns) | 0.248 | 0.477 | 0.232 | 0.292 | 0.844 |
| QCRIT_Q_1 (fC) | 61.17 | 47.82 | 83.56 | 40.19 | 48.87 |
| QCRIT_Q_0 (fC) | 63.59 | 39.38 | 68.82 | 64.05 | 50.81 |
| QCRIT_QB_1 (fC) | 155.3 | 100 | 174.7 | 144.8 | 129 |
| QCRIT_QB_0 (fC) | 300.5 (bound) | 217.4 (bound) | 426.8 (bound) | 189.9 (bound) | 269.8 (bound) |
| QCRIT_Q2_1 (fC) | 300.5 (bound) | 217.4 (bound) | 426.8 (bound) | 189.9 (bound) | 269.8 (bound) |
| QCRIT_Q2_0 (fC) | 149.4 | 100 | 174.7 | 139.2 | 129 |
| QCRIT_Q2B_1 (fC) | 61.17 | 37.88 | 68.82 | 64.05 | 48.87 |
| QCRIT_Q2B_0 (fC) | 61.17 | 47.82 | 83.56 | 40.19 | 48.87 |
| 6T lowest Qcrit (fC) | 25.04 | 18.12 | 35.57 | 15.83 | 22.48 |
| qcrit_ratio_model (at least 1.5, row at tt) | 2.442 | 2.091 | 1.935 | 2.539 | 2.174 |
| bl - blb at sae, row deck (mV) | 47.6 | 39.6 | 60.3 | 39.8 | 43.7 |

Rows: model_access (locked, at most 15 %) met at every corner, 0.46 to 0.89 %; model_qcrit_ratio (at least 1.5, at
tt) 2.44. In the model bench's run of commit be10f0a each corner took 216 (ff_hot) to 292 s (sf_cold) of one core:
the three block decks 31 to 52 s, the Qcrit search (18 decks) 140 to 188 s, the access deck 45 to 63 s. The model's
Qcrit follow the struck model to the search's 5 % steps; its lowest flip charge at tt (61.2 fC: Q storing 1, Q2b
storing 1 and 0) is the search's lowest flipping charge.

Mirror cases (Q storing v and Q2b storing 1 - v, Qb storing v and Q2 storing 1 - v) agree within one search step at
every corner, as the mirrored cell should. T_SETTLE is 0.84 ns at fs_cold against 0.23 to 0.48 ns elsewhere: in the
write of 1 at fs_cold Q, pulled up through MP1 once Q2b falls, passes 50 % last ("Design failures", "Behavioural
model: every write lost at fs_cold").

Step cap: the three block decks at 20 ps in place of 50 ps, on the netlists of the run of commit be10f0a (a scratch
script around benches/model/model_lib.tcl with its step cap set to 20 ps): the four access parts summed to 4.374
against 4.382 ns at ss_hot and 4.076 against 4.076 ns at fs_cold (each part within 5 ps); T_WSEQ moved most, 2.032
against 2.051 ns at ss_hot and 1.565 against 1.610 ns at fs_cold, T_FLIP and T_SETTLE by at most 24 ps.

Qcrit steps: the qcrit bench's own search (1 % steps, 8T floor at 1 % of the 6T's lowest) on the tt netlists of the
run of commit be10f0a (a scratch script around qcrit_lib.tcl) gave the 6T's lowest 24.54 fC against 25.04 and the
8T's lowest flipping charge 60.32 fC (Q2b storing 1) against 61.17 fC, so a ratio of 2.458 against the bench's
2.442; every 8T case that flipped within one 5 % step of its 1 % figure, and the two that never flipped unflipped at
both bounds.

## Planted fault

A [[fault]] of signoff/nyaqore.toml, weak_restore (tests/faults/weak_restore.patch, `build = "make layout"`):
the cell's MP1 at the kit's minimum width, 0.42/0.3, in place of 1.68/0.3, in the cell and its layout together,
while MP3 keeps 1.68/0.3. Each attempt below was run as `signoff sim signoff/nyaqore.toml model --corner tt` on a
copy of the work tree (the bench of commit 1868922) with the patch applied and `make layout` run in it; the clean
figure is the five-corner run above.

| attempt | patch | lowest case | model's lowest (fC) | qcrit_ratio_model | caught |
|---|---|---|---|---|---|
| clean | none | Q storing 1, Q2b storing 1 and 0 | 61.2 | 2.44 | |
| 1 | MP1 and MP3 at 0.84/0.3 (the first cut of "Design failures", "Qcrit ratio under the limit with the first-cut pull-ups") | Q storing 1 | 41.5 | 1.66 | no |
| 2 | MP1 and MP3 at 0.42/0.3 | Q2b storing 1 (Q storing 1 never flipped up to 300.5 fC) | 56.6 | 2.26 | no |
| 3, kept | MP1 alone at 0.42/0.3 | Q storing 1 (Q2b storing 0 never flipped) | 28.1 | 1.12 | yes |

Both pull-ups weakened together weaken the strike's path too: the struck Q lifts Q2b through MP3, so a weak MP3
lifts it less. The first cut's 0.84/0.3 pair, for which the qcrit bench of its day gave 1.33, gives 1.66 on the
extracted column in the model bench. The patched layout matches its schematic in LVS
(`signoff run signoff/column.toml --only lvs` on the patched copy: 1 of 1 passed). signoff's own fault run
(`signoff run signoff/nyaqore.toml --only faults -j 2`, commit 34ccb3c) planted it, built its layout and gave
qcrit_ratio_model = 1.12 at tt; that run was stopped while it ran the clean copy's pattern bench at every corner,
so its verdict was not read.
