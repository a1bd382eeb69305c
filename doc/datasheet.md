# Nyaqore datasheet

Nyaqore is a 128-bit SRAM macro, 16 words of 8 bits, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It is
meant for register files and small caches that must keep their data through particle strikes at ground level.
Each bit is an 8T-SER cell that holds its value on four nodes (Q, Qb, Q2, Q2b), sized so that no node and no
stored value flips below 1.5 times the critical charge (Qcrit) of a plain 6T cell drawn at the same rules. A read
or a write takes one clock cycle, and a read returns its word 4.63 ns after the clock's rising edge at the slow
corner, 1.62 V and -40 C (CI run of commit 81468b4, extracted column; the limit is 5 ns, and under mismatch
some samples are slower, see "Read access").

Every figure below names the run that made it and says whether it comes from the behavioural model, the
schematic, or the drawn column extracted from its layout. In the whole-macro benches the column is the extracted
netlist and the decoder, replica, kick enable and sequencer are schematics. The specification's limits and which of
them are still missed are in the README's results table and in `signoff/pending`.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | cycle clock; a cycle starts at its rising edge |
| rst | input | 1 | asynchronous reset, active high: precharge on, row enable and write enable off |
| cs | input | 1 | chip select, sampled at clk rise |
| we | input | 1 | write enable, sampled at clk rise (1 write, 0 read) |
| a[3:0] | input | 4 | word address |
| din[7:0] | input | 8 | write data |
| dout[7:0] | output | 8 | read data, held by the sense amplifiers' latches until the next access; a write sets it to the word written |
| vdd | supply | | periphery and sequencer |
| vdda | supply | | the 128 cells alone (tied to vdd in use; kept apart so that the cells' current can be measured) |
| vss | ground | | |

dout is unknown after power-up and after reset until the first access. The cells power up in no defined state.

## Operation

The macro runs one access a cycle at 50 MHz. Address, data, we and cs must be set up before clk rises and held
while clk is high. At clk rise the sequencer releases the precharge, kicks both bitlines of every column about
0.2 V below ground where the die is cold, and raises the row enable.

In a read the addressed row drives each column's bitline pair, and a replica column fires the sense amplifiers
(sae) when its own bitline has moved the distance that the slowest real column needs. The row line falls at sae,
and the sense amplifiers' latches hold dout until the next access. If clk falls before sae comes, the row line falls
at clk fall, the read ends without sae, and dout keeps the previous word with no flag. This is why a read needs
the minimum clk high time of the timing table.

In a write the write drivers pull one bitline of each column up and kick the other down, and the row pulse ends a
fixed delay after it began (or at clk fall, whichever comes first). The precharge returns a measured delay after
the row line has fallen, never while it is high, so the bitline a write floats is not grounded while the cell
flips. The sense amplifiers fire in a write too, so dout then shows the word written.

## Timing

| parameter | value | condition | source |
|---|---|---|---|
| clock | 50 MHz, one access a cycle | | supply bench |
| address, data, we, cs setup to clk rise | 5 ns | as the benches drive them | all benches |
| read access, clk rise to dout | see "Figures" | ss, 1.62 V, -40 and 125 C | access bench, extracted column |
| minimum clk high time for a read | 2.8 ns | ss, 1.62 V, -40 C | access bench with its clk high swept, extracted column (README, Timing) |
| minimum clk high time for a write | 3.1 ns, estimate | ss, 1.62 V, 125 C | the model's T_WSEQ + T_FLIP (2.05 + 1.08 ns), model bench of commit be10f0a; not measured on the whole macro |
| power-up to first access | 500 ns after the supply is up | every corner | bias bench |

A cycle's clk high phase should therefore be at least 3.1 ns, and the benches use 10 ns (half the 50 MHz
cycle). A write whose clk high phase is too short ends its row pulse at clk fall before the cell has flipped, and
the word keeps its old value with no flag. The sequencer's gate-level bench reads every word with clk high at
2.8 ns and finds no error (doc/sequencer.md). A first cut of that bench also wrote with clk high at 2.8 ns and
lost those writes at the slow Liberty ("Design failures", "Writes lost with clk high at the read's minimum"),
which is why the write's figure is the larger.

<!-- figures -->

<!-- Written by scripts/datasheet.py from a signoff run; do not edit. -->

## Figures

From the CI run of commit 81468b4 (`.ci/run` on a clean clone, 8 cores, seven simulations side by side). Corners: tt (tt, 1.80 V, 27 C); ss_hot (ss, 1.62 V, 125 C); ff_hot (ff, 1.98 V, 125 C); sf_cold (sf, 1.62 V, -40 C); fs_cold (fs, 1.62 V, -40 C).

### Critical charge

Lowest charge that flipped the cell, in fC, per struck node and stored value, on the drawn column extracted (the schematic column with its estimated wire in brackets), beside the 6T reference's lowest at the same corner. A case marked (bound) never flipped up to the search's bound of 12 times the 6T's lowest. LET in MeV cm2/mg is Q / (10.4 fC/um x 1 um). Qcrit bench, schematic and extracted.

| case | tt | ss_hot | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| Q storing 1 | 61.6 (54) | 47.7 (41.3) | 81.6 (73) | 40 (33.6) | 48.5 (41.9) |
| Q storing 0 | 61.6 (55.9) | 38.5 (33.8) | 68.6 (62.7) | 64.1 (58.5) | 50.5 (44.6) |
| Qb storing 1 | 150 (140) | 99.4 (90.9) | 171 (161) | 140 (132) | 127 (117) |
| Qb storing 0 | 294 (294) (bound) | 217 (217) (bound) | 421 (421) (bound) | 190 (190) (bound) | 268 (268) (bound) |
| Q2 storing 1 | 294 (294) (bound) | 217 (217) (bound) | 421 (421) (bound) | 190 (190) (bound) | 268 (268) (bound) |
| Q2 storing 0 | 149 (140) | 98 (90.9) | 170 (161) | 138 (132) | 124 (117) |
| Q2b storing 1 | 60.3 (55.9) | 37.5 (33.8) | 67.2 (62.7) | 62.7 (58.5) | 48.8 (44.6) |
| Q2b storing 0 | 61.2 (54) | 47.4 (41.3) | 81 (73) | 39.7 (33.6) | 48.1 (41.9) |
| 8T lowest as LET (extracted) | 5.80 | 3.60 | 6.46 | 3.82 | 4.63 |
| 6T reference, lowest | 24.5 | 18.1 | 35.1 | 15.8 | 22.3 |
| 6T lowest as LET | 2.36 | 1.74 | 3.37 | 1.52 | 2.15 |
| ratio, 8T lowest over 6T lowest (at least 1.5) | 2.19 | 1.85 | 1.77 | 2.11 | 1.86 |
| Q2 and Q2b only, over 6T lowest (stretch: 10) | 2.19 | 1.85 | 1.77 | 2.11 | 1.86 |

### Read access

Clock rise to the last dout crossing 50 %, in the access bench's slowest read (a 0 into a bitline that 15 cells storing 1 load), with its parts. Extracted column.

| condition | access (ns, at most 5) | clk to wle | wle to row line | row line to sae | sae to dout | smallest bl - blb at sae (mV) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 4.63 | 0.864 | 0.48 | 1.89 | 1.39 | 43.4 |
| ss, 1.62 V, 125 C | 4.42 | 0.858 | 0.426 | 1.99 | 1.15 | 39.8 |

Under fixed-seed mismatch of the replica, its comparator, the SAs and the cells (20 samples at ss, 1.62 V, -40 C) read access spans 4.65 to 4.97 ns, and 0 of the 20 samples take longer than 5 ns.

The behavioural model's read access against the whole macro's at each corner (model bench: the model's parts from block runs, the macro's from the access deck at the same corner, extracted column):

| corner | model (ns) | transistors (ns) | error (%, at most 15) |
|---|---|---|---|
| tt | 2.67 | 2.69 | 0.665 |
| ss_hot | 4.38 | 4.42 | 0.827 |
| ff_hot | 1.68 | 1.68 | 0.456 |
| sf_cold | 3.43 | 3.44 | 0.537 |
| fs_cold | 4.06 | 4.02 | 0.887 |

The read at ss, 1.62 V, -40 C (scripts/read_waveform.py, the same run's deck rerun with its waveforms written out):

![Read of word 1 at ss, 1.62 V, -40 C](read_waveform.png)

### Currents

| figure | value | limit | condition |
|---|---|---|---|
| supply current, reads and writes alternating at 50 MHz, every write flipping 8 bits | 383.4 uA | 150 uA | tt, 1.80 V, 27 C |
| array standby current (vdda, all cells written) | 51.5 nA | 2 uA | ff, 1.98 V, 125 C |

### Sense amplifier offset and cell margins

Fixed-seed mismatch samples; mean and standard deviation of the samples' own figures. Extracted column.

SA input offset on the column's own floating bitlines, a 0 read into a bitline that 15 cells storing 1 load (offset bench, pattern a); positive where bl must lie above blb. Limit: sigma at most 8 mV.

| corner | samples | mean (mV) | sigma (mV) |
|---|---|---|---|
| tt, 1.80 V, 27 C | 40 | 11.14 | 6.31 |
| ss, 1.62 V, 125 C | 40 | 9.63 | 6.36 |
| ff, 1.98 V, 125 C | 40 | 12.07 | 6.50 |
| sf, 1.62 V, -40 C | 40 | 9.67 | 6.41 |
| fs, 1.62 V, -40 C | 40 | 9.93 | 6.20 |

| corner | hold margin at 1.62 V, 30 samples (mV) | read-disturb margin, 10 samples (mV) | write margin, 10 samples (ns) |
|---|---|---|---|
| tt | 762 / 17 / 711 | 1452 / 71 / 1238 | 1.15 / 0.05 / 1.00 |
| ss_hot | 752 / 17 / 700 | 1418 / 42 / 1293 | 1.40 / 0.14 / 0.98 |
| ff_hot | 732 / 17 / 680 | 1249 / 89 / 982 | 0.57 / 0.08 / 0.34 |
| sf_cold | 717 / 17 / 665 | 1108 / 125 / 732 | 2.20 / 0.09 / 1.95 |
| fs_cold | 820 / 18 / 767 | 1596 / 1 / 1592 | 1.18 / 0.14 / 0.75 |

Each entry is mean / sigma / mean - 3 sigma. Limits: hold margin mean - 3 sigma at least 200 mV; read-disturb and write margins mean - 3 sigma above 0, sigma over mean at most 0.25.

![Qcrit of each node and stored value over the 6T reference's lowest, per corner](qcrit_corners.png)

<!-- end of figures -->

## Soft errors

The cell flips only when a strike's charge on one node exceeds that node's Qcrit for the value stored. At
minimum size the 8T-SER cell loses to the 6T on 0-to-1 strikes (the comparison study of 6T and 8T-SER cells);
Nyaqore's restoring pull-ups are sized so that the lowest Qcrit over the four nodes and both stored values is at
least 1.5 times the 6T reference's lowest at every corner (the specification's binding row). The stretch row, no
flip from Q2 or Q2b strikes up to ten times the 6T's Qcrit, is not met (see the critical charge table).
The upset map (doc/upset-map.md, `make upset-map`) strikes the behavioural model at every node, stored value and
corner over LET. Flips in neighbouring cells (multi-cell upsets) are outside it; column interleaving against them
is later work.

![Flips of the model by LET, every corner, beside the 6T](upset_map.png)

## Area

Drawn at the same rules with the kit's device generators (`make layout`, layout of commit 0bd68d9, unchanged
since; doc/layout.md). Pitch areas, with signoff's bounding boxes in brackets.

| drawn | pitch | area |
|---|---|---|
| 8T-SER cell nyq_cell8t | 5.2 x 6.0 um | 31.2 um2 (37.2) |
| 6T reference ref_6t, same rules | 4.4 x 3.6 um | 15.8 um2 (20.4) |
| column nyq_col: 16 cells, precharge and kick, write driver, SA | 5.2 x 224.05 um | 1165 um2 (1255) |

The 8T-SER cell takes 1.97 times the 6T's area. Eight columns abut at the 5.2 um pitch to 41.6 x 224 um; the
replica column and the decoder are not drawn, and the sequencer's routed block is 60 x 60 um (doc/sequencer.md).

![The drawn column](column_layout.png)

