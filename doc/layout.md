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

## Status (layout of 371fd17; make layout, signoff run signoff/column.toml -j 2, clean build, signoff 1.6c)

| check | result |
|---|---|
| drc, Magic full rules and KLayout deck | 0 errors (nyq_col) |
| lvs | match (netgen: circuits match uniquely, 260 devices and 138 nets each side) |
| pex | 410.0 fF of wiring capacitance (nyq_col.wiring_fF) |
| column bench, extracted | bits_correct 4 of 4 at tt and ff_hot, **3 of 4 at ss_hot** (spec column_rw fails) |
| fault cell_drain_stub | caught by lvs |

The verdict is SIGNOFF FAIL on the ss_hot row alone; see "Writes at ss_hot" below. The two-column check (two
instances at the 5.2 um pitch, Magic full rules) was made on the drawing before the falling-side write kick and not
repeated; the shapes added since keep at least 0.8 um from the column's sides.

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
| column nyq_col | 5.2 x 223.4 um | 1162 um2 (1252) |
| of which the 16 cells | 5.2 x 96.0 um | 499 um2 |
| of which the periphery | 5.2 x 127.4 um | 662 um2 |
| nyq_pre (eight strips 44.7 um, kick MIMs 11.3 um) | 5.2 x 56.0 um | 291 um2 |
| nyq_wdrv | 5.2 x 18.7 um | 97 um2 |
| nyq_sa | 5.2 x 43.6 um | 227 um2 |
| write-kick MIMs (nyq_wdrv_caps) | 5.2 x 9.0 um | 47 um2 |

The periphery grew from 89.1 to 126.9 um with the kick enable: nyq_pre from 18.6 to 56.0 um (the clamp bias
alone, six 0.42/8 nfets and the 4/4 decoupling nfet with the pfet diode, takes 17.9 um), nyq_wdrv from 17.9 to
18.3 um. The two write-kick NAND2s in place of the NAND3 made nyq_wdrv's top strip 0.49 um taller (18.7 um); the
two 1.6 um MIMs fit the same 9.0 um as the two 1.3 um ones.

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
- nyq_wdrv: at the top the two write-kick NAND2s, mirror images about the column's axis (wk2 = nand(dblb, be)
  on the left, wk1 = nand(dbl, be) on the right, be on the vss side of each series pair) with a full-width be
  track; then the pre and kd inverters, the two NAND4 (series nfets joined by li), the drive inverters and the two
  followers, each next to its bitline. dbl and dblb rise from the drive inverters on third metal at -1.0 and
  +1.0 um (between the second-metal lanes) and cross to the opposite NAND on two first-metal tracks, so that each
  output leaves on the side of the bitline it kicks: wk2 on fourth metal at -1.65 beside bl, wk1 at +1.65 beside
  blb. Both lines run down through nyq_sa to the two 1.6 um write-kick MIMs at the bottom of the column (cell
  nyq_wdrv_caps): wk1's above, onto blb, wk2's below, onto bl, each line to the bottom of the cell so that both
  have the same length beside their bitline.
- nyq_sa: the input pair p1/p2 as four 2-finger units (w = 2 um a finger) in two rows, ABBA over BAAB (common
  centroid), the tail in the middle of each unit; the cross-coupled pfets p3/p4 the same way, each unit above
  its cross-coupled nfet unit (n5/n6, w = 0.5 um a finger), so the latch's nodes ob and obb each run one gate
  column from nfet to pfet. Dummy poly lines close every matched row at both ends. xl and xr run the
  amplifier's height on second metal under bl and blb; ob and obb on second metal at -1.78 and +1.78 um.
  Then the resets, the sae buffer and tail, the output buffers and the NAND latch.

## Extracted bitlines

From the extracted netlist of the status run above (build/signoff/column/netlists/nyq_col.spice, signoff 1.6c; the
column bench's extracted runs use the same): total wiring capacitance 44.2 fF on bl and 45.8 fF on blb (44.0 and
44.9 fF with the single write-kick net, 36.2 and 35.8 fF before the kick enable); 18.3 and 18.2 fF of it is to vss
and 4.3 fF between the two. The write kick is now symmetric: wk2 to bl 2.39 fF and to blb 0.18 fF, wk1 to blb
2.50 fF and to bl 0.07 fF; dbl to bl 0.92 fF, dblb to blb 0.89 fF. Couplings that still differ between the two
sides are nyq_pre's: to be 0.07 and 0.64 fF and to vb 0.24 and 1.03 fF (both static), to kb 2.73 and 3.08 fF, to
ce 0.03 and 0.20 fF. kb switches while the equaliser holds bl and blb together; ce falls after it lets go, and
runs on the lane nearest the column's axis for that reason.

The column bench (the status run above for the extracted rows, `signoff sim signoff/column.toml column --corner C
--schematic` for the schematic, both signoff 1.6c) prints the bitline level as the row line rises and the smallest
bitline difference (the right way) at sae, 1.5 ns after the row line. The schematic column carries no wire
capacitance:

| corner | bits correct, extracted | schematic | bl kicked, extracted | schematic | difference at sae, extracted | schematic |
|---|---|---|---|---|---|---|
| tt | 4 | 4 | -118 mV | -60 mV | 91 mV | 167 mV |
| ss_hot | **3** | 4 | -104 mV | -111 mV | -37 mV (row 0's write failed) | 76 mV |
| ff_hot | 4 | 4 | -4 mV | -1 mV | 202 mV | 319 mV |

## Writes at ss_hot

With the falling-side write kick the drawn column writes row 15 both ways at ss_hot but not row 0 to 1 (the first
write of the bench): the first read returns the old 0; the others pass. The numbers below are ngspice reruns of
the status run's ss_hot deck (build/signoff/column/spec/column/ss_hot/run.sp and its cells.spice), against the
schematic deck of `signoff sim signoff/column.toml column --corner ss_hot --schematic` (signoff 1.6c).

The write starts too late. Half-supply crossings, extracted against schematic: kick 2.32 and 2.31 ns, eq 2.97 and
2.65 ns, ce 3.32 and 2.81 ns, kd 3.54 and 2.90 ns, gblb 3.74 and 3.03 ns, dblb 3.90 and 3.09 ns, wk2 4.13 and
3.20 ns; the row line falls at 4.61 ns in both. Every gate of the enable path, from the equaliser delay in nyq_pre
to the followers' gates, takes about twice its schematic delay at ss_hot with its wiring (1.9 to 4.5 fF on e1 to
eq, 7.1 fF on ce, 3.3 fF on kd, 4.1 fF on gblb, 5.4 fF on dbl and dblb), so blb's follower turns on 0.8 ns later
and the row pulse has 0.7 ns left instead of 1.5 ns. By the row line's fall the extracted write has blb at 0.68 V
(0.85 V in the schematic), bl kicked to -0.03 V at its lowest (-0.08 V) and qb at 0.84 V (-0.09 V): qb stops at
0.74 V and q falls back to 0.32 V, where the schematic cell flips and completes through q2 and q2b.

Reruns of that deck, each changing one thing:

| rerun of the extracted ss_hot deck | bits correct | difference at sae |
|---|---|---|
| as run | 3 | -37 mV |
| write row pulses 0.8 ns longer | 4 | 32 mV |
| no wiring capacitance on nyq_pre's enable path (kick, e1 to e6, eq, ce) | 4 | 56 mV |
| no wiring capacitance on dbl and dblb | 4 | 33 mV |
| wiring capacitance on dbl and dblb at 65 % and 75 % | 3 | -37 mV |
| wiring capacitance on kd, gbl, gblb, dbl and dblb at 80 % | 4 | 33 mV |
| the same at 85 % | 3 | -37 mV |

So the write at ss_hot is decided by the delay from kick to the followers: it misses by 15 to 20 % of nyq_wdrv's
own wiring on that path, and removing nyq_pre's part alone also restores it. Of the 5.4 fF on dbl an estimated
2 fF is the third-metal run from the drive inverters up to the write-kick NAND2s at the top of nyq_wdrv; moving
that run between the strips' lanes changed the total by less than 0.1 fF. Putting the NAND2s next to the
followers would need nyq_wdrv's strips reordered (its top strip must keep the vss rail that nyq_pre's bottom strip
shares), and the reruns above say that would be marginal on its own. The schematic's drive enable, derived from
the equaliser's delay, has no margin for the drawn wiring at ss_hot.

## Met while drawing

- A MIM capacitor must keep 1.34 um from any third metal that is not its own bottom plate (capm.11). The
  bitlines run on third metal 4.06 um apart, too close for a 2.6 um MIM between them: beside the capacitors the
  bitlines change to second metal, and each bottom plate reaches its bitline through a via2 on the plate between
  the top plate and the generator's contact bar, and a second-metal jog.
- The generator's bottom plate reaches 2.46 um past a 1.6 um MIM's centre on its contact side, with the
  fourth-metal contact bar to 2.44 um: the upper write-kick MIM sits 3.2 um below nyq_sa, else its plate and bar
  meet nyq_sa's strap landing (blb shorted to vss). The two face away from each other, 3.2 um apart.
- The two NAND2 outputs in nyq_wdrv's top strip are 0.66 um apart: their via2s carry 0.33 um third-metal pads
  (0.085 um past the cut along the column, via2.5) rather than the usual 0.38 um, to keep 0.3 um between them.
- The kit's MIM generator always draws its bottom-plate contact at one end; the capacitors are turned so that the
  contacts face away from the top-plate connection (kick) or from the other capacitor.
- The nfet and pfet generators with several fingers and no poly contacts drew overlapping fingers here; a unit
  of two fingers is drawn as two single fingers that share the middle contact.
- A poly contact on the track next to a pfet row left a 0.045 um notch under a wide gate (poly.2); the contact's
  poly is extended to the gate.
- The 2.6 um kick MIMs: with each bottom plate 1.34 um from the other capacitor's top plate (capm.11) the two
  centres sit 4.2 um apart, and the bitlines return to third metal 1.5 um above the upper capacitor. kb's
  fourth-metal lines keep 0.36 um from the bottom-plate contact bars (1.44 um from the axis at 2.6 um).
- Nets cross from nyq_wdrv into nyq_pre and up through its strips (pre on two lanes, ce, be; kick's lane in
  nyq_pre still reaches its lower edge, and nyq_wdrv keeps second metal away from it); with slots 1 um apart a
  second-metal lane can only pass where the slot beside it has its source (li) on that side, so each inverter's
  output side is chosen for the lanes of its strip.
- An l = 8 um gate does not fit across a 5.2 um column: the six series nfets are drawn as six vertical diffusion
  stripes joined alternately at the ends, under one poly plate (the kit's generator draws a single straight
  device). The poly plate's contact to vdd sits on a tab beyond the stripes with li only (a lone first-metal
  pad there is under the minimum area, met1.6).
