# Nyaqore datasheet

Nyaqore is a 128-bit SRAM macro, 16 words of 8 bits, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It is
meant for register files and small caches that must keep their data through particle strikes at ground level.
Each bit is an 8T-SER cell that holds its value on four nodes (Q, Qb, Q2, Q2b), sized so that no node and no
stored value flips below 1.5 times the critical charge (Qcrit) of a plain 6T cell drawn at the same rules. A read
or a write takes one clock cycle, and a read returns its word within 5 ns of the clock's rising edge at the slow
corner.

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
| dout[7:0] | output | 8 | read data, held by the sense amplifiers' latches until the next read |
| vdd | supply | | periphery and sequencer |
| vdda | supply | | the 128 cells alone (tied to vdd in use; kept apart so that the cells' current can be measured) |
| vss | ground | | |

dout is unknown after power-up and after reset until the first read. The cells power up in no defined state.

## Operation

The macro runs one access a cycle at 50 MHz. Address, data, we and cs must be set up before clk rises and held
while clk is high. At clk rise the sequencer releases the precharge, kicks both bitlines of every column about
0.2 V below ground where the die is cold, and raises the row enable.

In a read the addressed row drives each column's bitline pair, and a replica column fires the sense amplifiers
(sae) when its own bitline has moved the distance that the slowest real column needs. The row line falls at sae,
and the sense amplifiers' latches hold dout until the next read. If clk falls before sae comes, the row line falls
at clk fall, the read ends without sae, and dout keeps the previous word with no flag. This is why a read needs
the minimum clk high time of the timing table.

In a write the write drivers pull one bitline of each column up and kick the other down, and the row pulse ends a
fixed delay after it began (or at clk fall, whichever comes first). The precharge returns only a measured delay
after the row line has fallen, so that the cell completes its flip first.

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
2.8 ns and finds no error (doc/sequencer.md); at the slow Liberty the same bench lost writes made with clk high
at 2.8 ns, which is why the write's figure is the larger.

<!-- figures -->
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

