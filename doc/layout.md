# The drawn column

`make column` draws nyq_col in Magic from `layout/column.tcl` with the kit's device generators (the sky130 Tcl
procedures that the kit's magicrc loads), writes GDS and .mag views into build/layout (never committed), and runs
`signoff run signoff/column.toml`: Magic's full rules and the kit's KLayout deck, LVS against cells/nyq_col.spice,
capacitance extraction, the column bench on the extracted netlist at tt, ss_hot and ff_hot, and the planted layout
fault. `make layout` only draws.

![nyq_col, cut into four equal heights, bottom part left](column_layout.png)

The picture is made by `klayout -zz -r layout/column_png.py -rd gds=build/layout/nyq_col.gds -rd
png=doc/column_layout.png`. From the bottom (left): the write-kick capacitors, the sense amplifier, the write
driver, the precharge strips and the kick capacitors, then the 16 cells.

## Status (make column, signoff 1.6c)

| check | result |
|---|---|
| drc, Magic full rules and KLayout deck | 0 errors (nyq_col; each block and the cell alone as well) |
| lvs | match (netgen: circuits match uniquely, 237 devices each side) |
| pex | 341.8 fF of wiring capacitance (nyq_col.wiring_fF) |
| column bench, extracted | bits_correct 4 of 4 at tt, ss_hot and ff_hot |
| fault cell_drain_stub | caught by lvs |

Every block drawn alone also matched its own schematic (nyq_cell8t, a 16-cell array, nyq_pre, nyq_sa, and nyq_wdrv
without its two MIMs, which sit below the sense amplifier in the column).

## Column bench

benches/column.sp drives pre, kick, we, din, sae and the row lines through two kit inverters each (real edges from
a real driver), loads dout with 10 fF (architecture, section 6) and sets every cell by .ic (row r holds r mod 2).
Cycle k starts at 2 + 8k ns: pre falls, kick and we follow 0.2 ns later, the row line 0.5 ns later; a write's row
pulse lasts 2 ns, a read's ends 0.1 ns after sae, which rises 1.5 ns after the row line; pre rises 4.5 ns into
the cycle. Cycles: write row 0 = 1, write row 15 = 0, read both, write row 0 = 0, write row 15 = 1, read both;
each write flips its cell. bits_correct counts the reads whose dout is within 10 % of the right rail 1 ns after
sae falls. Rows 0 and 15 are the ends of the bitlines, nearest and farthest from the periphery. It also prints
bl_kicked_mv and dv_sae_min_mv (below).

## Areas

Drawn at the same rules, with the same generator calls. Pitch areas (the cells abut on their rails); the figures in
brackets are signoff's bounding boxes, which include the rails' and wells' overhang.

| drawn | pitch | area |
|---|---|---|
| 8T-SER cell nyq_cell8t | 5.2 x 6.0 um | 31.2 um2 (37.2) |
| 6T reference ref_6t (drawn for the comparison, not part of the macro) | 4.4 x 3.6 um | 15.8 um2 (20.4) |
| column nyq_col | 5.2 x 185.1 um | 962 um2 (1037) |
| of which the 16 cells | 5.2 x 96.0 um | 499 um2 |
| of which the periphery | 5.2 x 89.1 um | 463 um2 |

The 8T cell takes 1.97 times the 6T's area at these rules. The 6T drawn here has its access nfets outside its
inverters and the row line as a first-metal track; it is DRC clean and matches cells/ref_6t.spice without its
estimated wire capacitors.

## The cell

Rails on the cell's edges: vss with the substrate tap at the bottom, vdd (the column's vdda) with the well tap at
the top; odd rows are mirrored, so neighbours share a rail and its tap. The nfets stand in a row above the vss rail,
the pfets in a row under the vdd rail; the row line runs on first metal between the vss rail and the nfets. The
gate columns pair an nfet with the pfet on the same storage node (MN2 and MP3 on q, MN1 and MP4 on qb, MN3 and MP2
on q2, MN4 and MP1 on q2b), so each column is one poly line. Between the rows, four first-metal tracks carry q2, qb,
q and q2b from the top; the drains reach them by second-metal stubs and the gates by a poly contact.
The storage nodes are not mirror images of each other: each pfet is gated from the other pair, so q and q2b
both cross the cell. bl and blb run on third metal over the whole column at x = -2.22 and +2.22 um, with the same
neighbours (the next column's blb and bl). Two second-metal straps join all vss rails and all vdda rails.

## Periphery

Each block is a stack of strips of one pattern: a vss rail with its tap, nfets, a channel of first-metal tracks,
pfets, a vdd rail with its tap; strips alternate in orientation so that they share rails. Gate columns carry a
poly contact to their track; drains reach tracks by second-metal stubs; a net that leaves a strip runs on second
metal across the neighbouring rows. vdd and vss of the periphery run on two fourth-metal straps (x = -0.32 and
+0.32 um) with a via stack on each rail. Each block is one procedure of the script (cell8t, array16, pre, wdrv,
sa, wdrv_caps, column), so a changed schematic redraws one block.

- nyq_pre: the precharge nfets and the equaliser next to the bitlines (symmetric about the column's axis), the
  kick inverter, the five-inverter equaliser delay in a second strip, and the two kick MIMs between the strips and
  the cells. pre reaches the write driver on two second-metal lines, one under each bitline.
- nyq_wdrv: the six-inverter kick delay, the two NAND4 (series nfets joined by li), the drive inverters and the
  two followers, each next to its bitline. Its two write-kick MIMs are at the bottom of the column (cell
  nyq_wdrv_caps), reached on fourth metal.
- nyq_sa: the input pair p1/p2 as four 2-finger units (w = 2 um a finger) in two rows, ABBA over BAAB (common
  centroid), the tail in the middle of each unit; the cross-coupled pfets p3/p4 the same way, each unit above
  its cross-coupled nfet unit (n5/n6, w = 0.5 um a finger), so the latch's nodes ob and obb each run one gate
  column from nfet to pfet. Dummy poly lines close every matched row at both ends. xl and xr run the
  amplifier's height on second metal under bl and blb; ob and obb on second metal at -1.78 and +1.78 um.
  Then the resets, the sae buffer and tail, the output buffers and the NAND latch.

## Extracted bitlines

From the extracted netlist of `make column` (the column bench's run at tt uses the same): total wiring
capacitance 36.2 fF on bl and 35.8 fF on blb (schematic estimate before drawing: 8 fF each). About half of each
bitline lies in the periphery, which the bitlines cross from the cells to the write-kick capacitors at the bottom.
Largest couplings that differ between the two sides: to kb 0.99 and 0.92 fF (beside the 10 fF MIMs), to kick 0.15
and 0.06 fF, to we 0.13 and 0.04 fF; all three switch while the equaliser holds bl and blb together.

The column bench (`signoff sim signoff/column.toml column --corner C`, extracted, and the same with `--schematic`)
prints the bitline level as the row line rises and the smallest bitline difference (the right way) at sae, 1.5 ns
after the row line. The schematic column has no wire capacitance since its 8 fF estimate was dropped:

| corner | bl kicked, extracted | schematic | difference at sae, extracted | schematic |
|---|---|---|---|---|
| tt | -165 mV | -246 mV | 174 mV | 289 mV |
| ss_hot | -143 mV | -216 mV | 93 mV | 162 mV |
| ff_hot | -175 mV | -242 mV | 313 mV | 487 mV |

The drawn bitlines carry 36 fF of wiring each, 28 fF more than the dropped estimate; against no wiring the kick is
a third shallower and the difference at sae about 40 % smaller. The column still writes and reads at all three
corners. The
replica column, which times sae, keeps the schematic's estimate until it is loaded like the drawn column (design
review, D3).

## Met while drawing

- A MIM capacitor must keep 1.34 um from any third metal that is not its own bottom plate (capm.11). The
  bitlines run on third metal 4.06 um apart, too close for a 2.1 um MIM between them: beside the capacitors the
  bitlines change to second metal, and each bottom plate reaches its bitline through a via2 under the
  generator's bottom-plate contact and a second-metal jog.
- The kit's MIM generator always draws its bottom-plate contact at one end; the capacitors are turned so that the
  contacts face away from the top-plate connection (kick) or from the other capacitor.
- The nfet and pfet generators with several fingers and no poly contacts drew overlapping fingers here; a unit
  of two fingers is drawn as two single fingers that share the middle contact.
- A poly contact on the track next to a pfet row left a 0.045 um notch under a wide gate (poly.2); the contact's
  poly is extended to the gate.
