# Nyaqore

Nyaqore is a 128-bit (16 words x 8 bits) soft-error-robust SRAM macro on SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 125 C), for register files and small caches at ground level. Each bit is an 8T-SER cell that spreads its
value over four storage nodes (Q, Qb, Q2, Q2b), sized so that no node and no stored value flips below 1.5 times
the critical charge of a plain 6T cell in the same kit. The macro is hand-written SPICE on nfet_01v8 and
pfet_01v8, with a SystemVerilog sequencer mapped onto sky130_fd_sc_hd. "How Nyaqore works" (doc/) explains it.

## Block diagram

```
 clk cs we rst --> nyq_seq (rtl/nyq_seq.sv on sky130_fd_sc_hd) --- pre, kick, wen, wle ----------+
                     ^ sae                                                                       |
 a[3:0] ---------> nyq_dec (2+2 predecode, NAND3, row drivers) --- wl[15:0] ---+                 |
                                                                               v                 v
 din[7:0] -------> 8 x nyq_col: 16 x nyq_cell8t (on vdda), nyq_pre (precharge, kick, clamp, equaliser),
 dout[7:0] <------           nyq_wdrv (drives the rising side, kicks the falling side), nyq_sa
                   nyq_rep: replica row and bitline pair on its own nyq_pre, comparator --> sae
                   nyq_kdet: kick enables be (read) and bw (write), low where a hot or high supply needs no kick
```

Blocks, one file each under `cells/`: nyq_cell8t, nyq_pre, nyq_wdrv, nyq_sa, nyq_col, nyq_dec, nyq_rep,
nyq_kdet, nyq_macro, and ref_6t (the fixed 6T reference). The sequencer is `rtl/nyq_seq.sv`. The column is drawn
by `layout/column.tcl` ("The drawn column").

Ports beyond the plan's: nyq_kdet gives `be` (read kick and clamp) and `bw` (write kick); nyq_col takes both,
nyq_rep takes `be`; nyq_pre outputs `eq` (its equaliser's gate), from whose fall nyq_wdrv starts its drive;
nyq_wdrv takes pre; nyq_rep takes wen.

## Area

Drawn by `layout/column.tcl` with the kit's device generators, the 6T reference with the same calls and rules
(`make layout`, layout of 0bd68d9; "The drawn column", "Areas"). Pitch areas; signoff's bounding boxes, which
include the rails' and wells' overhang, in brackets.

| drawn | pitch | area |
|---|---|---|
| 8T-SER cell nyq_cell8t | 5.2 x 6.0 um | 31.2 um2 (37.2) |
| 6T reference ref_6t, same rules | 4.4 x 3.6 um | 15.8 um2 (20.4) |
| column nyq_col: 16 cells, precharge and kick, write driver, SA | 5.2 x 224.05 um | 1165 um2 (1255) |

The 8T-SER cell takes 1.97 times the 6T's area. Two columns placed side by side at the 5.2 um pitch show no error
in Magic's full rules, so eight columns and a replica column of the same pitch abut; the replica is not drawn.

## The kick and the device limits

The read path is two nfets deep, so at 1.62 V and -40 C the bitlines are kicked about 0.2 V under ground to get
read current. A capacitive kick grows with the supply, and at 1.98 V it put 2.37 V across the unselected cells'
read devices. We keep the kick where it is needed with a supply detector and a clamp ("How Nyaqore works", "Keeping
the kick inside the device limits"): nyq_kdet cuts the read and write kicks where the die is warm or the supply
high, and a clamp biased one pfet threshold under the supply grades what is left. A clamp alone could not follow
the kick's edge at 1.98 V, and a detector alone moves its threshold by 0.6 V over temperature, so we use both.

## Timing

| parameter | value | condition | run |
|---|---|---|---|
| clock | 50 MHz, one access a cycle | | supply bench |
| address, data, we, cs setup to clk rise | 5 ns | as the benches drive them | all benches |
| read access, clk rise to dout | see the results table | ss, 1.62 V, -40 and 125 C | access bench |
| minimum clk high time for a read | 2.8 ns | ss, 1.62 V, -40 C, extracted column | access bench, `--at t_clk_high=1.6e-9,...,4e-9` |
| power-up to first access | 500 ns after the supply is up | every corner | bias bench |

A read whose clk high phase is shorter than the minimum ends before sae fires; dout then keeps the previous
word and nothing flags it. The sweep (`signoff sim signoff/nyaqore.toml access --corner ss_hot --at temp=-40 --at
t_clk_high=...`, circuits of commit 28da065): at 2.0 ns and less the second read returns the first word's data in
all 8 bits; at 2.4 ns it reads right with 38 mV at sae; from 2.8 ns on the difference at sae is the long-clock
48 mV. The minimum is set at 2.8 ns. With the replica comparator of commit 37f02fa (sae later after the row line)
the same command on commit e200560 at 2.8, 3.2, 3.6 and 4.0 ns read 16 of 16 bits with 43.0 to 43.3 mV at sae;
values under 2.8 ns were not run again.

## Results

The table gives each row's worst figure; the datasheet (doc/datasheet.md) gives the figures per corner, the
critical charge of every node and stored value beside the 6T reference, and the plots.

<!-- results -->

Written by scripts/readme_results.py from build/signoff; do not edit.

From the CI run of commit 81468b4 (`.ci/run` on a clean clone, 8 cores, seven simulations side by side; 266.6 CPU-minutes). Netlist is signoff's label of each row's figures: extracted where every listed block was its layout's extracted netlist, schematic where any was a schematic, configured where a command bench chose its own. In signoff/nyaqore.toml the column nyq_col is its extracted netlist in every bench (its [[cell]] layout) and the other blocks are schematics, so those rows read schematic; qcrit takes the lower of the extracted column and the schematic column with its estimated wire; hnm carves row 0's cell from the extracted column. A row not measured had a run that gave no figure; signoff/pending gives its figures and reason.

| configuration | row | limit | worst | unit | where | status | netlist |
|---|---|---|---|---|---|---|---|
| nyaqore.toml | hammer | at least 128 | 128 | bits | tt | met on the schematic | schematic |
| nyaqore.toml | device_stress | at most 2 | 2.1948 | V | ff_hot | missed on the schematic | schematic |
| nyaqore.toml | bitline_floor | at least -0.3 | -0.31106 | V | sf_cold | missed on the schematic | schematic |
| nyaqore.toml | read_disturb_margin | at least 0 (3sigma) | 732.21 | mV | sf_cold, 3sigma of 10 samples | met on the schematic | schematic |
| nyaqore.toml | write_margin | at least 0 (3sigma) | 0.34123 | ns | ff_hot, 3sigma of 10 samples | met on the schematic | schematic |
| nyaqore.toml | read_disturb_margin_4sigma | at most 0.25 (sigma/mean) | 0.11309 |  | sf_cold, sigma/mean of 10 samples | met on the schematic | schematic |
| nyaqore.toml | write_margin_4sigma | at most 0.25 (sigma/mean) | 0.13399 |  | ff_hot, sigma/mean of 10 samples | met on the schematic | schematic |
| nyaqore.toml | access_mismatch | at most 5 | 4.9709 | ns | ss_hot temp=-40 sample 19 | met on the schematic | schematic |
| nyaqore.toml | access_data_mismatch | at least 16 | 16 | bits | ss_hot temp=-40 sample 1 | met on the schematic | schematic |
| nyaqore.toml | dv_sae_min_mv | at least 65 | 37.916 | mV | sf_cold | missed on the schematic | schematic |
| nyaqore.toml | dv_sae_min_mv_cold | at least 65 | 43.4 | mV | ss_hot temp=-40 | missed on the schematic | schematic |
| nyaqore.toml | kick_on_cold | at least 1 | 1 |  | sf_cold | met on the schematic | schematic |
| nyaqore.toml | kick_off_high | at most 0 | 0 |  | tt | met on the schematic | schematic |
| nyaqore.toml | write_kick_on | at least 1 | 1 |  | tt | met on the schematic | schematic |
| nyaqore.toml | write_kick_off_high | at most 0 | 0 |  | ff_hot | met on the schematic | schematic |
| nyaqore.toml | sense_margin_a | at most 65 (3sigma) | 40.097 | mV | tt, 3sigma of 40 samples | met on the schematic | schematic |
| nyaqore.toml | sense_margin_a_negative | at most 65 (3sigma) | 10.398 | mV | tt, 3sigma of 40 samples | met on the schematic | schematic |
| nyaqore.toml | sense_margin_b | at most 65 (3sigma) | 40.034 | mV | tt, 3sigma of 40 samples | met on the schematic | schematic |
| nyaqore.toml | sense_margin_b_negative | at most 65 (3sigma) | 10.51 | mV | tt, 3sigma of 40 samples | met on the schematic | schematic |
| nyaqore.toml | model_qcrit_ratio | at least 1.5 | 2.4425 | x | tt | met on the schematic | schematic |
| nyaqore.toml | pattern | at least 256 | 256 | bits | tt | met on the schematic | schematic |
| nyaqore.toml | qcrit | at least 1.5 | 1.775 | x | ff_hot | met on the schematic | schematic |
| nyaqore.toml | read_access | at most 5 | 4.6257 | ns | ss_hot temp=-40 | met on the schematic | schematic |
| nyaqore.toml | sa_offset | at most 8 (sigma) | 6.5025 | mV | ff_hot, sigma of 40 samples | met on the schematic | schematic |
| nyaqore.toml | hold_margin | at least 200 (3sigma) | 665.38 | mV | sf_cold vdd=1.62, 3sigma of 30 samples | met | configured |
| nyaqore.toml | standby | at most 2 | 0.051534 | uA | ff_hot | met on the schematic | schematic |
| nyaqore.toml | supply | at most 150 | 383.4 | uA | tt | missed on the schematic | schematic |
| nyaqore.toml | model_access | at most 15 | 0.88749 | % | fs_cold | met on the schematic | schematic |
| nyaqore.toml | q2_never_flips | at least 10 | 1.775 | x | ff_hot | missed on the schematic (stretch) | schematic |
| nyaqore.toml | pattern_tt | at least 256 | 256 | bits | tt | met on the schematic | schematic |
| nyaqore.toml | bias_startup | at most 500 | -6.0395 | ns | sf_cold | met on the schematic | schematic |
| nyaqore.toml | logic_reset | at most 0 | 0 | failures | tt | met | configured |
| nyaqore.toml | logic_rtl | at most 0 | 0 | failures | tt | met | configured |
| nyaqore.toml | flow_violations | at most 0 | 0 | violations | tt | met | configured |
| nyaqore.toml | flow_slack_slow | at least 0 | 0.244 | ns | tt | met | configured |
| nyaqore.toml | flow_slack_fast | at least 0 | 0.245 | ns | tt | met | configured |
| column.toml | column_rw | at least 4 | 4 | bits | tt | met | extracted |

<!-- end of results -->

Read access by part at ss, 1.62 V, -40 C (access bench, CI run of commit 81468b4): clk to wle 0.86 ns, wle to the
row line 0.48 ns, row line to sae 1.89 ns, sae to dout 1.39 ns; 4.63 ns in all.

## Commands

Set-up on a fresh machine is done by these two commands (they need the machine's EDA tools, `PDK_ROOT` with
sky130A, and `signoff`):

    make pattern        # the main job: the whole macro writes and reads back a checkerboard, its inverse and a write hammer
    make test           # the tests: the Tcl tests, then `signoff run` on signoff/nyaqore.toml and signoff/column.toml

`make pattern` draws the column and simulates the macro with it extracted (VIEW=extracted, CORNER=tt; VIEW=schematic
and CORNER=all or a corner name are the alternatives). Its exit status says whether every bit read back; the
bench's other rows are printed as met or missed, and a missed row says whether signoff/pending lists it.

Others: `make column` (draw the column and sign it off alone), `make qcrit NODE=Q2b BIT=1 CORNER=ss TEMP=-40`
(one Qcrit case beside the 6T), `make model CORNER=tt` (the behavioural model's parameters from its block runs
at one corner, beside the whole macro's figures), `make upset-map` (the model struck over LET at every corner,
into doc/upset-map.md), `make flow` (the sequencer through the stock OpenROAD flow), `make test-tcl`,
`make seq-check`, `make kit-numbers`.

## Sign-off

The project needs `signoff`, a tool that judges what the project has built against the specification's locked
limits (`signoff/nyaqore.limits.toml`, included by `signoff/nyaqore.toml`). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of what is not met yet,
`signoff/pending`, which CI prints. `.ci/run` runs `make test` with an empty HOME, prints its CPU-minutes against
a budget of 150, and ends with a count of passed and failed Tcl tests and configurations.

## Documents

- doc/datasheet.md: what a user of the macro needs: ports, timing, and its figures per corner.
- doc/design.md: how the macro works, for a new colleague.
- doc/design_review.rst: each design-review finding with its failing case, severity, fix and covering run.
- doc/failures.md: each design failure met, with its cause and fix.
- doc/layout.md: the drawn column, its sign-off and areas.
- doc/supply.md: the supply current's charge a cycle by block.
- doc/crossings.md: the crossing runs outside CI.
- doc/kit-numbers.md: the kit's read and off currents behind the kick and the lengths.
- doc/model.md: the behavioural model's equations, its parameters and the block runs that measure them.
- doc/upset-map.md: flips of the model by node, stored value and corner over LET (generated).
- doc/sequencer.md: the sequencer's gate-level benches and its OpenROAD flow.
