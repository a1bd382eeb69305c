# The drawn column

`make column` draws nyq_col in Magic from `layout/column.tcl` with the kit's device generators (the sky130 Tcl
procedures that the kit's magicrc loads), writes GDS and .mag views into build/layout (never committed), and runs
`signoff run signoff/column.toml`: Magic's full rules and the kit's KLayout deck, LVS against cells/nyq_col.spice,
capacitance extraction, the column bench on the extracted netlist at tt, ss_hot and ff_hot, and the planted layout
fault. `make layout` only draws.

![nyq_col, cut into four equal heights, bottom part left](column_layout.png)

The picture is made by `klayout -zz -r layout/column_png.py -rd gds=build/layout/nyq_col.gds -rd
png=doc/column_layout.png`. From the bottom (left): the write-kick capacitors, the sense amplifier, the write
driver, the eight strips of nyq_pre and its kick capacitors, then the 16 cells.

## Status (make column, signoff 1.6c)

| check | result |
|---|---|
| drc, Magic full rules and KLayout deck | 0 errors (nyq_col) |
| lvs | match (netgen: circuits match uniquely, 258 devices and 137 nets each side) |
| pex | 403.7 fF of wiring capacitance (nyq_col.wiring_fF) |
| column bench, extracted | bits_correct 4 of 4 at tt and ff_hot, **2 of 4 at ss_hot** (spec column_rw fails) |
| fault cell_drain_stub | caught by lvs |

The verdict is SIGNOFF FAIL on the ss_hot row alone; see "Writes at ss_hot" below. Two columns placed side by
side at the 5.2 um pitch have no Magic DRC error either (full rules, checked on a two-instance cell outside the
flow).

## Column bench

benches/column.sp drives pre, kick, we, din, sae and the row lines through two kit inverters each (real edges from
a real driver), takes be from the macro's supply detector nyq_kdet, loads dout with 10 fF (architecture, section
6) and sets every cell by .ic (row r holds r mod 2).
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
| column nyq_col | 5.2 x 222.9 um | 1159 um2 (1248) |
| of which the 16 cells | 5.2 x 96.0 um | 499 um2 |
| of which the periphery | 5.2 x 126.9 um | 660 um2 |
| nyq_pre (eight strips 44.7 um, kick MIMs 11.3 um) | 5.2 x 56.0 um | 291 um2 |
| nyq_wdrv | 5.2 x 18.3 um | 95 um2 |
| nyq_sa | 5.2 x 43.6 um | 227 um2 |
| write-kick MIMs (nyq_wdrv_caps) | 5.2 x 9.0 um | 47 um2 |

The periphery grew from 89.1 to 126.9 um with the kick enable: nyq_pre from 18.6 to 56.0 um (the clamp bias
alone, six 0.42/8 nfets and the 4/4 decoupling nfet with the pfet diode, takes 17.9 um), nyq_wdrv from 17.9 to
18.3 um.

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

- nyq_pre, eight strips from the write driver up, then the kick MIMs:
  1. the kick NAND (kb), with the full-width tracks kick and be;
  2. the precharge nfets at the bitlines, the release-charge dummies beside them and the equaliser on the axis,
     all joined to the bitlines on first metal, with the full-width track pre;
  3. the equaliser delay e1 to e5;
  4. the be inverter, e6 and e7 (ce);
  5. the clamp gate: cz1 and cz2 to vss, cg1 and cg2 in series to vb;
  6. the two clamps, each two 4 um fingers that share their vss contact, bitline contacts outside;
  7. the 4/4 decoupling nfet on vb and the pfet diode;
  8. the six series 0.42/8 nfets, one folded diffusion under one poly plate tied to vdd.
  Nets cross the strips on fixed second-metal lanes: pre under both bitlines (-2.22 and 2.22 um), kick at -0.75,
  ce at 0.75 (away from both bitlines, as it falls after the equaliser lets go), be at 1.78 (static); kb rises to
  the capacitors on two fourth-metal lines, one beside each bitline, joined between the capacitors. The 2.6 um kick
  MIMs sit 4.2 um apart, the bitlines on second metal beside them.
- nyq_wdrv: the write-kick NAND3 (wk) at the top, with full-width kick and be tracks, then the pre and kd
  inverters, the two NAND4 (series nfets joined by li), the drive inverters and the two followers, each next to
  its bitline. wk runs down to the two 1.3 um write-kick MIMs at the bottom of the column (cell nyq_wdrv_caps) on
  two fourth-metal lines, one beside each bitline, joined at the capacitors.
- nyq_sa: the input pair p1/p2 as four 2-finger units (w = 2 um a finger) in two rows, ABBA over BAAB (common
  centroid), the tail in the middle of each unit; the cross-coupled pfets p3/p4 the same way, each unit above
  its cross-coupled nfet unit (n5/n6, w = 0.5 um a finger), so the latch's nodes ob and obb each run one gate
  column from nfet to pfet. Dummy poly lines close every matched row at both ends. xl and xr run the
  amplifier's height on second metal under bl and blb; ob and obb on second metal at -1.78 and +1.78 um.
  Then the resets, the sae buffer and tail, the output buffers and the NAND latch.

## Extracted bitlines

From the extracted netlist of `make column` (build/signoff/column/netlists/nyq_col.spice, signoff 1.6c; the column
bench's extracted runs use the same): total wiring capacitance 44.0 fF on bl and 44.9 fF on blb (36.2 and 35.8 fF
before the kick enable). The bitlines are 37.8 um longer with the taller nyq_pre, and 18.3 fF of each is to vss.
Couplings that differ between the two sides: to be 0.06 and 0.64 fF and to vb 0.24 and 1.03 fF (both static), to
kb 2.73 and 3.08 fF, to wk 2.52 and 2.27 fF, to we 0.30 and 0.05 fF, to ce 0.04 and 0.21 fF, to eq 0.04 and 0.15
fF, to e4 0.19 and 0.06 fF. kb, wk, we and e4 switch while the equaliser holds bl and blb together; ce and eq fall
after it lets go, and ce runs on the lane nearest the column's axis for that reason.

The column bench (`make column` for the extracted rows, `signoff sim signoff/column.toml column --corner C
--schematic` for the schematic, both signoff 1.6c) prints the bitline level as the row line rises and the smallest
bitline difference (the right way) at sae, 1.5 ns after the row line. The schematic column carries no wire
capacitance:

| corner | bits correct, extracted | schematic | bl kicked, extracted | schematic | difference at sae, extracted | schematic |
|---|---|---|---|---|---|---|
| tt | 4 | 4 | -121 mV | -61 mV | 91 mV | 169 mV |
| ss_hot | **2** | 4 | -101 mV | -114 mV | -36 mV (the writes failed) | 77 mV |
| ff_hot | 4 | 4 | -3 mV | -1 mV | 203 mV | 323 mV |

## Writes at ss_hot

At ss_hot the drawn column reads both rows but writes neither: rows 0 and 15 keep their .ic values, so the first
two reads return the old data and the last two (which write those values back) pass. In the extracted run
(`make column`, signoff 1.6c, the ss_hot deck rerun to 8 ns with the cell's nodes saved) the falling bitline sits
near +0.04 V once the clamp lets go, the rising one reaches 0.69 V by the end of the row
pulse (0.85 V in the schematic run), and the cell's q rises only to 0.7 V and falls back when the row line drops;
the schematic cell crosses just before the row line falls and completes through q2 and q2b afterwards.

The failure is in the write's margin, not in the periphery's wiring. Reruns by ngspice of that ss_hot deck
(build/signoff/column/spec/column/ss_hot/run.sp of `make column`): with every capacitor of the periphery removed
from the extracted netlist (only the cells' own wiring kept) the row-0 write still fails (3 of 4); with the row
pulses 1 ns longer neither write succeeds (2 of 4); with no wiring capacitor at all both write (4 of 4, 71 mV at
sae). The schematic deck of `signoff sim signoff/column.toml column --corner ss_hot --schematic` with 40 fF of
lumped capacitance added on each bitline passes (4 of 4, 60 mV at sae). So it is the cells' internal wiring,
which did not change with this drawing, that takes the last of the write's margin at ss_hot; the drawing of
nyq_pre and nyq_wdrv cannot restore it.

## Met while drawing

- A MIM capacitor must keep 1.34 um from any third metal that is not its own bottom plate (capm.11). The
  bitlines run on third metal 4.06 um apart, too close for a 2.6 um MIM between them: beside the capacitors the
  bitlines change to second metal, and each bottom plate reaches its bitline through a via2 under the
  generator's bottom-plate contact and a second-metal jog.
- The kit's MIM generator always draws its bottom-plate contact at one end; the capacitors are turned so that the
  contacts face away from the top-plate connection (kick) or from the other capacitor.
- The nfet and pfet generators with several fingers and no poly contacts drew overlapping fingers here; a unit
  of two fingers is drawn as two single fingers that share the middle contact.
- A poly contact on the track next to a pfet row left a 0.045 um notch under a wide gate (poly.2); the contact's
  poly is extended to the gate.
- The 2.6 um kick MIMs: with each bottom plate 1.34 um from the other capacitor's top plate (capm.11) the two
  centres sit 4.2 um apart, and the bitlines return to third metal 1.5 um above the upper capacitor. kb's
  fourth-metal lines keep 0.36 um from the bottom-plate contact bars (1.44 um from the axis at 2.6 um).
- Five nets cross from nyq_wdrv into nyq_pre and up through its strips; with slots 1 um apart a second-metal lane
  can only pass where the slot beside it has its source (li) on that side, so each inverter's output side is
  chosen for the lanes of its strip.
- An l = 8 um gate does not fit across a 5.2 um column: the six series nfets are drawn as six vertical diffusion
  stripes joined alternately at the ends, under one poly plate (the kit's generator draws a single straight
  device). The poly plate's contact to vdd sits on a tab beyond the stripes with li only (a lone first-metal
  pad there is under the minimum area, met1.6).
