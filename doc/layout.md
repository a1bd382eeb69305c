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

## Status (layout of 0bd68d9; make layout, signoff run signoff/column.toml -j 2, clean build, signoff 1.6c)

| check | result |
|---|---|
| drc, Magic full rules and KLayout deck | 0 errors (nyq_col) |
| lvs | match (236 devices and 29 ports) |
| pex | 407.9 fF of wiring capacitance (nyq_col.wiring_fF) |
| column bench, extracted | bits_correct 4 of 4 at tt, ss_hot and ff_hot (spec column_rw met) |
| fault cell_drain_stub | caught by lvs |

The verdict is SIGNOFF PASS. Two instances of nyq_col side by side at the 5.2 um pitch, read by Magic from
build/layout of the status run, show no error under Magic's full rules (the same two 0.3 um closer show 87).
The drawing of 5ee715e (schematic before 383827e) wrote 0 but not 1 at tt and ss_hot; see "Writes" below and
"Design failures", "Writes of 1 lost on the drawn column where the kicks were off".

## Column bench

benches/column.sp drives pre, kick, we, din, sae and the row lines through two kit inverters each (real edges from
a real driver), takes be and bw from the macro's supply detector nyq_kdet, loads dout with 10 fF (architecture,
section 6) and sets every cell by .ic (row r holds r mod 2).
Cycle k starts at 2 + 8k ns: pre falls, kick and we follow 0.2 ns later, the row line 0.5 ns later; a write's row
pulse lasts 2 ns, a read's ends 0.1 ns after sae, which rises 1.5 ns after the row line; pre rises 4.5 ns into
the cycle. Cycles: write row 0 = 1, write row 15 = 0, read both, write row 0 = 0, write row 15 = 1, read both;
each write flips its cell. bits_correct counts the reads whose dout is within 10 % of the right rail 1 ns after
sae falls. Rows 0 and 15 are the ends of the bitlines, nearest and farthest from the periphery. It also prints
bl_kicked_mv and dv_sae_min_mv (below).

## Areas

Drawn at the same rules, with the same generator calls; sizes from build/layout/nyq_col.gds of the status run.
Pitch areas (the cells abut on their rails); the figures in brackets are signoff's bounding boxes, which include the
rails' and wells' overhang (nyq_col.area_um2 of the status run for the column).

| drawn | pitch | area |
|---|---|---|
| 8T-SER cell nyq_cell8t | 5.2 x 6.0 um | 31.2 um2 (37.2) |
| 6T reference ref_6t (drawn for the comparison, not part of the macro) | 4.4 x 3.6 um | 15.8 um2 (20.4) |
| column nyq_col | 5.2 x 224.05 um | 1165 um2 (1255) |
| of which the 16 cells | 5.2 x 96.0 um | 499 um2 |
| of which the periphery | 5.2 x 128.05 um | 666 um2 |
| nyq_pre (eight strips 44.32 um, kick MIMs 12.35 um) | 5.2 x 56.67 um | 295 um2 |
| nyq_wdrv | 5.2 x 18.75 um | 97 um2 |
| nyq_sa | 5.2 x 42.28 um | 220 um2 |
| write-kick MIMs (nyq_wdrv_caps) | 5.2 x 10.35 um | 54 um2 |

The column is 2.0 um taller than the drawing of 5ee715e (222.05 um): the 3.0 um kick MIMs take 1.05 um more and
the 2.3 um write-kick MIMs 1.35 um more, and the clamp-enable strip is 0.4 um shorter without e6.

The input-isolated latch made nyq_sa 1.3 um shorter than the pfet-input amplifier it replaced (43.6 um): eight
strips instead of nine. The sink switch of the clamp bias fits at the end of the sink's folded diffusion, so
nyq_pre keeps its height.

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
  4. the be inverter and e7 (ce = not e4, up to the clamp gate only);
  5. the clamp gate: cz1 and cz2 to vss, cg1 and cg2 in series to vb;
  6. the two clamps, each two 4 um fingers that share their vss contact, bitline contacts outside;
  7. the 4/4 decoupling nfet on vb and the pfet diode;
  8. the six series 0.42/8 nfets, one folded diffusion under one poly plate tied to vdd, and at its vss end the
     sink switch Xbsw, a 0.15 um poly line across the first stripe between its contact and the plate.
  Nets cross the strips on fixed second-metal lanes: pre under both bitlines (-2.22 and 2.22 um), kick at -0.75,
  eq at 0.75 from the equaliser's gate track down to the write driver (away from both bitlines, as it falls after
  the equaliser lets go), be at 1.78 (static) from its track in the kick strip up, and be again at -1.78 from
  the clamp gate's strip up through the clamps and the bias to the sink switch, e4 at -0.78 from the delay's last
  track through the e7 strip to cz1's track; kb rises to the capacitors on two fourth-metal lines at -2.09 and
  +2.09 um, one beside each bitline, joined between the capacitors and running on to the top of the upper one, so
  that each line passes both bottom plates (bl's above, blb's below). The 3.0 um kick MIMs sit 4.56 um apart, the
  bitlines on second metal beside them.
- nyq_wdrv: at the top the two write-kick NAND2s, mirror images about the column's axis (wk2 = nand(dblb, bw) on
  the left, wk1 = nand(dbl, bw) on the right, bw on the vss side of each series pair) with the full-width track
  bw, the column's port (nyq_pre's be stops at its own track); then the pre and kd inverters (kd from eq, which
  comes down nyq_pre's 0.75 um lane and crosses the top strip to the 1.78 um lane), the two NAND4 (series nfets
  joined by li), the drive inverters and the two followers, each next to its bitline. dbl and dblb rise from the
  drive inverters on third metal at -1.0 and +1.0 um (between the second-metal lanes) and cross to the opposite
  NAND on two first-metal tracks, so that each output leaves on the side of the bitline it kicks: wk2 on fourth
  metal at -1.65 beside bl, wk1 at +1.65 beside blb. Both lines run down through nyq_sa to the two 2.3 um
  write-kick MIMs at the bottom of the column (cell nyq_wdrv_caps): wk1's above, onto blb, wk2's below, onto bl,
  each line past both capacitors to the bottom of the cell, so that both have the same length beside their bitline
  and each passes both bottom plates.
- nyq_sa, eight strips from the write-kick MIMs up:
  1. and 2. the cross-coupled pfets pa (drain a, gate b) and pb (drain b, gate a), each as four 2-finger units
     (w = 2 um a finger, l = 0.3 um) in two rows, A B over B A (common centroid), the tail contact in the middle
     of each unit, dummy poly lines at both ends of each row. The tracks that carry a and b are kept apart by the
     tail track or the gate track in each row, so that a and b couple to each other through the crossing gates
     only;
  3. the s3 inverter and the 2.5 um tail pfet;
  4. the cross-coupled nfets na and nb, one 1/0.3 um finger each on either side of the axis, their sources
     shared on it, and the 4 um foot as one 2 um finger at each end, its drains joined to the shared source on
     first metal under the pair; s2 is tapped up to its third-metal lines at -1.2 and +1.2 um;
  5. the input switches il and ir at the bitlines (bitline contact outside, latch node inside) and the s1 and s2
     inverters, with the full-width track sae;
  6. the two NAND2 buffers, mirror images: sn = nand(b, s2) on the left, rn = nand(a, s2) on the right, s2 on
     the vss side of each series pair;
  7. and 8. the NAND SR latch, qr's half then dout's.
  a and b run on second metal under bl and blb (-2.22 and 2.22 um) from the pair to the switches, where they step
  to -1.78 and 1.78 um for the buffers; the tail on second metal at -1.0 and 1.0 um across the pair. s2 runs on two
  third-metal lines at -1.2 and +1.2 um from the s3 inverter to the buffers, tapped on both sides in the foot's
  strip, and each of its tracks lies between a track of a and one of b: s2 rises as the latch fires, and a lone
  line beside b coupled 1.5 fF into b against 0.5 fF into a, which flipped the reads at ss_hot.

## Extracted bitlines

From the extracted netlist of the status run above (build/signoff/column/netlists/nyq_col.spice, signoff 1.6c; the
column bench's extracted runs use the same): total wiring capacitance 44.3 fF on bl and 44.5 fF on blb (42.4 and
43.2 fF on the drawing of 5ee715e, with 2.6 and 1.6 um MIMs); 17.5 and 17.1 fF of it is to vss and 3.8 fF between
the two. wk2 to bl 2.78 fF and to blb 0.24 fF, wk1 to blb 2.78 fF and to bl 0.24 fF; kb 3.31 fF to bl and 3.25 fF
to blb; dbl to bl 0.92 fF, dblb to blb 0.89 fF; the sense amplifier's latch nodes a to bl 1.07 fF and b to blb
1.08 fF, s2 1.10 fF to each. Couplings that still differ between the two sides are nyq_pre's: to be 0.98 and
0.54 fF and to vb 0.21 and 1.02 fF (both static), to eq 0.04 and 0.23 fF, to e4 0.23 and 0.07 fF. eq falls and e4
rises as the equaliser lets go; eq runs on the lane nearest the column's axis for that reason.

The kb and write-kick lines pass both capacitors of their pair: with the lines stopping at the capacitor they feed
(the first drawing of 383827e), kb coupled 2.83 and 3.23 fF into bl and blb, wk2 2.61 fF into bl against wk1's
2.77 fF into blb (`signoff run signoff/column.toml -j 2`, layout of fe8688c).

The latch nodes: a 13.36 fF and b 13.24 fF of wiring capacitance, 2.10 fF between them; s2 couples 1.42 and
1.56 fF into them, the tail 2.33 and 2.19 fF, s1 0.20 and 0.09 fF (the s1 inverter stands on a's side).

The column bench (the status run above for the extracted rows, `signoff sim signoff/column.toml column --corner
tt,ss_hot,ff_hot --schematic -j 2` for the schematic, both signoff 1.6c) prints the bitline level as the row line
rises and the smallest bitline difference (the right way) at sae, 1.5 ns after the row line. The schematic column
carries no wire capacitance. be from nyq_kdet is low at all three corners, so no read is kicked; bw is high at tt
and ss_hot and low at ff_hot (below):

| corner | bits correct, extracted | schematic | bl kicked, extracted | schematic | difference at sae, extracted | schematic |
|---|---|---|---|---|---|---|
| tt | 4 | 4 | -7.9 mV | 3.7 mV | 66.2 mV | 119.3 mV |
| ss_hot | 4 | 4 | -5.6 mV | -0.6 mV | 25.8 mV | 54.4 mV |
| ff_hot | 4 | 4 | -3.7 mV | -2.1 mV | 177.3 mV | 279.1 mV |

The drawn column's difference at sae is about half the schematic's: the cell's read current charges 44 fF more
on each bitline. At ss_hot 25.8 mV is close to the sense amplifier's 21.3 mV of |systematic| + 4 sigma (offset
bench at tt, "Design failures", "The SA's kickback set its offset on floating bitlines (design review D2)"); the offset bench has not been run on this drawing.

## Writes

The numbers below are ngspice reruns of the status run's decks (build/signoff/column/spec/column/C/run.sp and its
cells.spice) with more measures, against the schematic decks of the `signoff sim` run above. Half-supply
crossings of the first write (row 0 = 1: blb driven up, bl kicked down by wk2), extracted and schematic:

| corner | bw | row line wl0 rises | eq falls | dblb rises | lowest bl | qb of row 0 at 4.6 ns (row line falls at 4.5 ns) |
|---|---|---|---|---|---|---|
| tt | 1.80 V | 2.58 and 2.58 ns | 2.81 and 2.53 ns | 3.20 and 2.73 ns | -21 and -88 mV | 0.25 and -0.15 V |
| ss_hot | 1.62 V | 2.61 and 2.60 ns | 3.07 and 2.68 ns | 3.71 and 2.99 ns | -41 and -100 mV | 0.65 and -0.11 V |
| ff_hot | 0 V | 2.57 and 2.57 ns | 2.64 and 2.46 ns | 2.91 and 2.59 ns | -17 and -15 mV | 0.43 and 0.02 V |

The second write of 1 (row 15) leaves qb at 0.25, 0.65 and 0.46 V 0.1 ns after its row line falls (extracted).
The drive still starts 0.6 ns (tt) and 1.1 ns (ss_hot) after the row line in the drawn column; the write kick,
on at both corners now, pulls the floating bl down as dblb rises, and the cell completes as the row line falls.
On the drawing of 5ee715e, with the write kick off at these corners, qb stood at 0.88 V (tt) and 1.19 V (ss_hot)
and both writes of 1 failed ("Design failures", "Writes of 1 lost on the drawn column where the kicks were off"). The lowest bl of the drawn column is a quarter (tt) and two
fifths (ss_hot) of the schematic's, and comes 0.7 ns (tt) and 0.9 ns (ss_hot) later; these reruns do not say how
much of that is the bitlines' wiring and how much the late drive.

## Met while drawing

- A MIM capacitor must keep 1.34 um from any third metal that is not its own bottom plate (capm.11). The
  bitlines run on third metal 4.06 um apart, too close for a MIM between them: beside the capacitors the
  bitlines change to second metal, and each bottom plate reaches its bitline through a via2 on the plate between
  the top plate and the generator's contact bar, and a second-metal jog.
- The generator's bottom plate reaches 2.81 um past a 2.3 um MIM's centre on its contact side, with the
  fourth-metal contact bar to 2.79 um: the upper write-kick MIM sits 3.5 um below nyq_sa, else its plate and bar
  meet nyq_sa's strap landing (blb shorted to vss). The two face away from each other, 3.9 um apart (capm.11).
- The 2.3 um MIM's contact bar reaches 1.29 um either side of the axis: in nyq_wdrv_caps the write-kick lines
  step out from 1.5 to 1.8 um to 1.59 to 1.89 um, 0.3 um from the upper capacitor's bar (met4.2).
- The two NAND2 outputs in nyq_wdrv's top strip are 0.66 um apart: their via2s carry 0.33 um third-metal pads
  (0.085 um past the cut along the column, via2.5) rather than the usual 0.38 um, to keep 0.3 um between them.
- The kit's MIM generator always draws its bottom-plate contact at one end; the capacitors are turned so that the
  contacts face away from the top-plate connection (kick) or from the other capacitor.
- The nfet and pfet generators with several fingers and no poly contacts drew overlapping fingers here; a unit
  of two fingers is drawn as two single fingers that share the middle contact.
- A poly contact on the track next to a pfet row left a 0.045 um notch under a wide gate (poly.2); the contact's
  poly is extended to the gate.
- The 3.0 um kick MIMs: with each bottom plate 1.34 um from the other capacitor's top plate (capm.11) the two
  centres sit 4.56 um apart. Their bottom plates are 3.4 um wide, which makes them wide third metal: the bitlines
  keep 0.4 um from them (met3.3d in Magic, m3.3cd in the KLayout deck), leaving third metal 0.4 um below the lower
  plate and returning 0.4 um above the upper one. kb's fourth-metal lines stand at 1.94 to 2.24 um, 0.3 um from
  the bottom-plate contact bars (1.64 um from the axis at 3.0 um).
- Nets cross from nyq_wdrv into nyq_pre and up through its strips (pre on two lanes, eq; kick's lane in
  nyq_pre still reaches its lower edge, and nyq_wdrv keeps second metal away from it); with slots 1 um apart a
  second-metal lane can only pass where the slot beside it has its source (li) on that side, so each inverter's
  output side is chosen for the lanes of its strip.
- An l = 8 um gate does not fit across a 5.2 um column: the six series nfets are drawn as six vertical diffusion
  stripes joined alternately at the ends, under one poly plate (the kit's generator draws a single straight
  device). The poly plate's contact to vdd sits on a tab beyond the stripes with li only (a lone first-metal
  pad there is under the minimum area, met1.6).
- The sink switch Xbsw is drawn by hand at the vss end of the sink's first stripe: its gate line keeps 0.055 um
  from the stripe's contact (licon to poly) and 0.22 um from the l = 8 um plate (poly.2), and its poly contact
  stands left of the stripe, the contact's poly stretched up to the gate line, whose corner keeps 0.22 um from
  the plate.
- In nyq_sa's switch strip the bitline contact (-2.22 um) and the latch node's lane (-1.78 um) sit 0.44 um apart:
  both first-metal pads are drawn narrow (0.26 um across the column) to keep 0.14 um between them (met1.2).
- s2 on one third-metal line beside b gave a 1.5 against 0.5 fF coupling into the latch nodes: at ss_hot, with
  33 mV on the bitlines, row 0 holding 0 read as 1 once dout was 1. Two mirrored lines, taps on both sides and the s2 tracks between
  those of a and b brought it to 1.42 and 1.56 fF, and the reads follow the cells at every corner.
