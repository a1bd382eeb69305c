# Design failures

Each failure met while designing Nyaqore, with its cause and its fix. Runs named are scratch column decks of the
block (one column: 16 cells, nyq_pre, nyq_wdrv, 8 fF of bitline wire each side, ideal edges for pre, kick, the
row line, we and din) unless a bench is named.

## 1. The plan's write scheme wrote at no corner

Seen: with the first-cut cell (MN2/MN4 0.64/0.15, MP2/MP4 0.42/0.3), holding the falling bitline at the kicked
level (-0.2 V through the driver) and leaving the other side floating, q2 only dipped to about 1.33 V at tt and
the cell never flipped, at any of the five corners.
Cause: the rising side has no driver. qb can only rise through MP2 (whose gate q2 is still high) and must charge
the whole floating bitline through MN2 with it; meanwhile MP4 (gate qb, still low) holds q2 up against MN4,
whose gate q2b is only lifted to VDD - Vtn.
Fix: nyq_wdrv drives the side that must rise to VDD and leaves the falling side floating at its kicked level: qb
then rises through MN2 to VDD - Vtn and turns MP4 off, so MN4 discharges q2 with little contention.

## 2. Write stalled at fs_cold

Seen: with the driven rising side, the write still failed at fs (1.62 V, -40 C): q2 fell from 1.62 V to about
1.05 V in 2 ns and stopped; at tt, sf_cold, ss_hot and ff_hot it wrote.
Cause: at fs, -40 C the nfets are the slow ones: qb only reaches about 0.85 V, so MP4 (Vsg 0.77 V) is still
partly on, and MN4's gate q2b is only lifted to 0.65 V; the falling bitline, kicked to about -0.1 V only, was
also pulled up through the equaliser while the drive started.
Fix (all four together; the column decks then wrote and read at all five corners and at ss, 1.62 V, -40 C):
- MN2/MN4 1.2/0.15 (from 0.64) and MP2/MP4 0.42/0.5 (from 0.42/0.3) in the cell;
- kick capacitors 10 fF (from 3.9 fF): about -0.2 V at 1.62 V, -40 C;
- a write kick in nyq_wdrv: the NAND output that turns the drive pfet on couples the opposite (falling) bitline
  down through 6 fF;
- the drive starts only after kick has passed four inverters (nyq_pre's equaliser lets go after three), so the
  rising side no longer drags the falling side up through the equaliser.

## 3. A first column trial read the start of the run as a write

Seen: the first write of a column trial failed at every cold corner.
Cause: the trial started the cycle 0.1 ns after t = 0 with uic, before the kick capacitor's driver node had
settled; the bitlines started at +0.15 V. Not a circuit fault: the macro benches start from rst.
Fix: trials start their first cycle 10 ns in, as the benches do.

## 4. The 2.0 V device limit is broken at 1.98 V (design review R14, S5)

Seen: the kick is capacitive, so its depth grows with the supply: at ff_hot (1.98 V) the bitlines go to about
-0.25 V, and a cell storing 1 then has 2.2 V or more from its raised node (1.98 V) to the bitline at its
read nfet's source.
Cause: no circuit limits the kick against the supply; a kick that shrinks as the supply rises needs a reference
that the macro does not have yet.
Status: answered by the supply detector and the clamp ("Kick inside the device limits (design review D4): three
attempts"); the pattern bench's rows device_stress and bitline_floor judge every device of a column.

## 5. Qcrit ratio under the limit with the first-cut pull-ups

Seen: the qcrit bench at tt gave a ratio of 1.327 and at ss_hot 1.355 (limit 1.5): the lowest 8T case is q
storing 1 struck down (and its mirror q2b storing 0), 32.8 fC at tt against the 6T's lowest of 24.5 fC.
Cause: q is restored by MP1 alone (0.84/0.3), a long, weak pfet chosen for standby.
Fix: MP1/MP3 1.68/0.3 (from 0.84/0.3): the q-storing-1 case rose to 54.0 fC at tt (`make qcrit NODE=Q BIT=1`
on a copy of the cells with the new width), above the other cases; the column decks still wrote and read at all
five corners and ss, 1.62 V, -40 C. The qcrit bench then gave 1.775 (ff_hot) to 2.185 (tt) over the five
corners (the README's run).

## 6. Supply current twice the limit: half-select crowbar

Seen: the supply bench at tt gave 317 uA (limit 150); per block (a scratch copy of the macro with one supply a
block): array (vdda) 124 uA, column periphery 140 uA, sequencer 41 uA, replica 34 uA, decoder 6 uA.
Cause: in a write the driven bitline (at vdd) lifts qb through MN2 in every half-selected cell storing 1, which
turns MN1 on against MP1: a crowbar of some 20 uA a cell for as long as the bitline is high (about 3 ns with a
2.1 ns write row pulse). The SAs also fired in writes (the replica fired there too), and the replica's
comparator drew its tail current until clk fall.
Fix: the write row pulse shortened to about 0.85 ns at tt (N_WR = 2; column decks wrote with 1.0 ns at fs and ss,
1.62 V, -40 C); the write driver lifts the rising side through an nfet follower to vdd - Vtn, so half-selected
cells' qb only reaches about vdd - 2 Vtn (column decks wrote at all five corners with it); the replica row is held
low in writes (nyq_rep takes wen), so sae fires in reads only; the comparator switches off once sae has fired.
Result: 188 uA at tt (supply bench). Still over the limit: in signoff/pending.

## 7. Replica slower than the bitlines it stands for

Seen: with three replica cells, sae came 3.8 ns after the row line at ss, 1.62 V, -40 C, when the real bitlines
already differed by 184 mV; read access 6.4 ns (limit 5).
Cause: a plain pfet gate standing for the SA's input load had its channel on (17 fF instead of about 5 fF), the
comparator's pair loaded rbl and was slow (1.2 ns from rbl crossing 0 V to its output), and rbl was kicked less
deep than the bitlines.
Fix: a copy of nyq_sa (sae held low) as the input load, eight replica cells, a smaller comparator pair with a
2 um tail, a latch so the comparator can switch off. Read access 4.8 ns at ss, -40 C with six cells (access
bench); 4.55 ns with eight cells (access bench), with about 100 mV between the slowest bitlines at sae.

## 8. Equaliser let go before the kick had settled

Seen: at ss, 1.62 V, -40 C an all-ones column started its read with bl and blb 67 mV apart (design review,
S1, still there).
Cause: the equaliser's gate was kick through three minimum inverters: at ss, -40 C it turned off while the kick
step was still settling.
Fix: five inverters (about 0.17 ns at tt, 0.3 ns at ss, -40 C, inside the sequencer's 0.5 to 0.8 ns from kick to
the row line) and a 1.5 um equaliser: 7 mV left at ss, -40 C. The write driver now waits six inverters.

## 9. Kick inside the device limits (design review D4): three attempts

The column scratch deck behind these runs is benches/column.sp with 28 fF more on each bitline (the drawn
column's wiring), run by hand at each corner; "stress" is the supply less the lowest bitline, which is what the
unselected cells' read nfets see.

Attempt 1, a clamp only. Two nfets from vss to the bitlines, their gate at vb = vdd - Vsg of a pfet diode while
the equaliser's window is open: the clamp takes more of the kick as the supply rises and the die warms. Seen:
1.86 V cold, 1.99 V at tt, but 2.07 to 2.09 V at ff_hot. Cause: the kick's edge (about 0.1 ns) is faster than
the clamp can follow, so the bitline dips before the clamp catches it, and the clamp's own gate releasing
couples the bitline down again.

Attempt 2, a supply detector as well. nyq_kdet (a pfet source, an nfet diode, a current-comparing inverter and
buffers) gives be = 0 where the supply is high and the die hot (its threshold is about 1.9 V at ss, 125 C, 1.7 V
at ff, 125 C, above 2.1 V at 27 C); be gates the kick driver and the write kick, and the clamp's gate. Seen:
2.009 V at ff_hot with no kick at all. Cause: the equaliser and the precharge release their channel charge into
the bitlines, about -29 mV at 1.98 V.

Attempt 3, release-charge dummies. A 1.2/0.15 nfet on each bitline, source and drain on the line, gate on e4
(which rises as eq falls), takes that charge back. Seen: 1.994 V at ff_hot, 1.967 V at tt, 1.83 to 1.87 V at
the cold corners; the lowest bitline -0.224 V (fs_cold). The pattern bench measures every device of column 0
(rows device_stress and bitline_floor); its figures are in the README.

## 10. Both-sides write kick failed the write at fs_cold

Seen: with the write kick moved into the clamp's window and onto both bitlines (so that the clamp would limit
it too), the margins bench's write of 1 over 0 did not complete at fs_cold: the falling bitline sat at -0.16 V
and the pair had not crossed when the self-timed row line fell.
Cause: the equaliser, still on in that window, shared the write kick between both bitlines, so the falling side
got half of it, and the write drive now starts two inverters later (after the clamp lets go).
Fix: the write kick is on the falling side again, from the other side's follower gate (wk1 = nand(dbl, be) to
blb), gated by be so that a hot, high supply gets none. Write margins 0.41 to 0.94 ns at the five corners
(margins bench, no mismatch).

## 11. Margins bench: a cell left to the operating point loaded the bitlines

Seen: the first write of the margins bench failed at three corners, with both bitlines at +0.07 V under an active
precharge.
Cause: only the cell under test was set by .ic; the other fifteen sat between their states and drove current
into the bitlines.
Fix: every cell is set by .ic (tools notes: a failed operating point leaves latches metastable).

## 12. The SA's kickback set its offset on floating bitlines (design review D2)

Seen: on the column's own floating bitlines (offset bench: nyq_col in hold with its precharge, kick and wire, the
difference set by a charge pulse before sae) the first-cut StrongARM, its input pair's gates on the bitlines, had
+48.1 mV of offset with one cell storing 0 and fifteen storing 1 (pattern a, the slowest read's data) and -46.7 mV
for the mirror (pattern b) at tt with no mismatch; +35.6 and -34.4 mV at ss, 1.62 V, -40 C. In pattern a, 0.6 ns
after sae, blb had risen 218 mV and bl 102 mV.
Cause: when the tail turns on, the pair's channel forms and its gate charge (about 12 fC by the decision) lands on
both bitlines. bl carries the qb nodes of the fifteen cells storing 1 and about twice blb's capacitance, so the
same charge moves blb twice as far: a common-mode kick on unequal loads is a difference, and the data set its sign.
Fix: input isolation. nyq_sa is now a pfet latch whose nodes a and b follow the bitlines through 0.42 um nfets
while sae = 0; the nfets open one inverter after sae and the tail turns on two inverters later, so the latch's
swing stays inside. The decision devices are the cross-coupled pfets (8/0.3, as the old pair). The buffers are
NANDs with s2: a and b also follow a bitline that a write drives high, and an inverter there reset dout in a
write (scratch deck of the SA alone, tt). Offset bench, no mismatch: tt -1.3 and +1.1 mV, ss_hot -0.6 and +0.6,
ff_hot -1.1 and +1.4. With 40 fixed-seed samples at tt (`signoff sim signoff/nyaqore.toml offset --corner tt`):
sigma 4.95 and 4.94 mV, means -1.5 and +0.9 mV, so |systematic| + 4 sigma is 21.3 mV against the 65 mV bitline
difference at sae. Access bench at ss_hot: sae to dout 0.71 ns at -40 C (was 0.79) and 0.54 ns at 125 C; read
access 4.45 and 2.95 ns (was 4.55 and 3.13). Pattern bench at tt: 256 and 128 bits.
Cost: the latch's nodes are bitline load while sae = 0, 13.2 fF a bitline against 4.9 fF (charge for a 65 mV
rise at tt, scratch deck), and the cross-coupled devices' overlaps couple bl to blb: the access bench's smallest
bitline difference at sae at ss, -40 C fell from 99 to 84.0 mV (126.5 mV at 125 C, was 141).
Tried first: isolating the StrongARM's pair gates kept the load at 6.3 fF, but the floating gates follow the tail
up and sae to dout took 1.48 ns at ss, -40 C (scratch column deck, 110 mV); 2 fF from each gate to saeb brought it
to 0.81 ns, but the switch's charge on the small gate node gave 9.7 mV sigma (20 samples, tt).
Open: at 1.62 V and -40 C (ss, sf, fs) Vtn + |Vtp| is about the supply, so the balanced latch carries almost no
current and an input within about 1 mV of its threshold stays undecided for more than 6 ns; the offset bench
then stops with "the SA did not decide" (no row runs it there). In those runs (no mismatch) the decided trials
bracket the systematic part within -3.2 to +0.7 mV in pattern a and +0.5 to +1.9 mV in pattern b (at ss, -40 C
-10.4 to +1.5 mV, where undecided trials steered the search). A read is not near that threshold: its difference
at sae is at least 65 mV.

## 13. Writes of 1 lost on the drawn column where the kicks were off

Seen: the first drawn column (the status run of "The drawn column", layout of 5ee715e) wrote 0 but not 1 at tt and
ss_hot, and a scratch rerun of its extracted netlist lost writes at ss and fs, 1.62 V, -40 C as well. The drive
started 0.4 to 0.6 ns after the row line (eq's and dblb's extracted wiring), and with no write kick the falling
bitline floated near 0 V, so the cell settled part-way and fell back when the row line dropped.
Cause: one enable, be, served both kicks, and the read kick must be off at tt and whenever the die is hot; the
write at 1.62 V still needs its kick there. Where be was on, the clamp was still holding the bitlines when the
write kick landed (ce fell two inverters after eq) and took most of it back.
Fix: a second detector stage gives the write kick its own enable bw (on up to about 1.9 V at ss, 125 C and
above 2.1 V at 27 C, off at 1.98 V, 125 C; rows write_kick_on and write_kick_off_high on the bias bench); the
clamp lets go with the equaliser (ce = not e4); write-kick capacitors 2.3 um (from 1.6) and kick capacitors
3.0 um (from 2.6). A hand-edited copy of the extracted netlist with these changes wrote and read at all five
corners, lowest bitline -0.244 V at fs_cold (scratch decks, column bench stimulus). The redrawn column (layout
of 0bd68d9, `signoff run signoff/column.toml -j 2`) reads 4 of 4 bits at tt, ss_hot and ff_hot, with qb at
0.25 V (tt) and 0.65 V (ss_hot) as the row line falls.

## 14. Replica comparator offset of 48 mV sigma (design review D1)

Seen: the comparator (pfet pair 1/0.3, nfet mirror 0.84/0.3) tripped with 48 mV of sigma at ss, 1.62 V, -40 C;
one sigma late cost 0.7 ns of read access, and three sigma late never fired sae. A scratch deck of the comparator
alone, rbl ramped through its trip at 100 mV/ns, gave 41 mV over 20 seeds.
Cause: a small pair and mirror; the mirror's mismatch, referred to the input, dominated.
Fix: pair 2/0.5 and mirror 1/1 (13 to 14 mV of sigma in the same scratch deck, 16 seeds), a 4 um tail, n2 held
by a 2 um nfet until the comparator is armed (with 0.42 um the larger tail current lifted it), and the tail off in
writes. The pair compares rbl with rref, so the tail's turn-on couples into both inputs alike. Rows
access_mismatch and access_data_mismatch (20 fixed-seed samples at ss, 1.62 V, -40 C) judge it.
Seen later: that fix did not hold in the macro. The 4 um tail drove the 2/0.5 pair into triode, the output rose
as soon as the tail turned on, and the same scratch deck gave 18 mV of sigma at its DC trip; the comparator was
replaced ("Read access under mismatch on the drawn column", attempt 1).

## 15. Read start behind the cycle flop (design review D5)

Seen: clk to wle 1.54 ns at ss, 1.62 V, -40 C (access bench) against the sequencer's 1.1 ns share of the read
(architecture section 6): the cycle flop's clock-to-q 0.58 ns, a dlymetal6s2s_1 from pre to kick and a
clkdlybuf4s15_1 from kick to wle.
Cause: a read's pre, kick and wle waited for the flop and two delay cells in series.
Fix: a read starts from clk itself, go_n = nand(clk, read request), the request from cs and we latched while clk
is low (dlrtn_1, cleared by rst); pre falls two gates after clk and kick one gate after pre; one dlymetal6s2s_1
keeps wle behind kick for the equaliser, and a write waits one clkdlybuf4s15_1 more for its drive. The flop still
holds the cycle. wen and the row pulse's end take the latched we, not the flop's: in a read after a write the
flop's output still holds the write until its clock-to-q. `make seq-check` passes at tt and at ss, 1.62 V, -40 C;
clk to wle in the access bench is 0.80 ns at ss, 1.62 V, -40 C.

## 16. Writes lost in the macro on the drawn column: the row pulse too short

Seen: with the column judged extracted, the pattern bench read 224 of 256 bits and 100 of 128 in the
hammer at tt, and 128 of 256 at ss_hot (`signoff sim signoff/nyaqore.toml pattern --corner C`); the lost bits were
all writes of one value. The margins bench on the extracted column left 0.11 ns (ff_hot) and 0.18 ns (tt) of write
margin, where the schematic had left 0.44 ns or more. The column bench, whose row pulse is 2 ns, wrote.
Cause: the drawn bitlines carry about twice the schematic's capacitance (wire, the SA's latch nodes behind their
switches, the cells' storage-node wire), so the write drive and the write kick move them more slowly, and the
sequencer's row pulse of two clkdlybuf4s50_1 (0.85 ns at tt) ended before the pair had crossed.
Fix: four clkdlybuf4s50_1 (about 1.7 ns at tt). Write margins on the extracted column 1.06 ns (tt), 1.02 ns
(ss_hot), 0.65 ns (ff_hot), no mismatch (`signoff sim signoff/nyaqore.toml margins --samples 0`).

## 17. Read access against the bitline difference at sae on the drawn column: three attempts

The rows: read access at most 5 ns at ss, 1.62 V, -40 and 125 C (locked) and the smallest bitline difference at sae
at least 65 mV at every corner (dv_sae_min_mv, dv_sae_min_mv_cold; architecture section 6). Runs: `signoff sim
signoff/nyaqore.toml access --samples 0` on the extracted column, nominal.

Attempt 1, the replica's bitlines given the drawn column's bitline wire (44 fF) and a trip step of 3.2 um, 1.2 um
more where the kick is off: 4.66 ns and 47 mV at ss, -40 C; 4.92 ns and 51 mV at ss, 125 C; 39 and 37 mV at fs and
sf cold. The replica ran ahead of the drawn bitlines.
Attempt 2, the replica also given the drawn column's SA latch-node wire (13 fF behind the input switch) and the
drawn cell's storage-node wire (2.1 to 2.5 fF against 0.3 fF estimated), so it tracks the drawn column: with a
3.5 um step, 5.84 ns and 73 mV at ss, -40 C; with 3.8 um, 6.99 ns and 94 mV. The difference at sae costs about
50 ps a millivolt there.
Attempt 3, the tracking replica with the step set for read access: 3.1 um, and 1.65 um more where the kick is off:
4.75 and 4.73 ns with 48 and 46 mV at ss, 1.62 V, -40 and 125 C (a CI run of the drawn column). Read access under
mismatch (20 samples, row access_mismatch) needs room above the nominal figure, so the step is now 2.9 um; its
figures are in the README's results table.
Cause: the drawn bitline carries about twice the schematic's load (44 fF of wire through the 128 um of
periphery, 13 fF of the SA's latch node, 15 storage nodes of 2.4 fF on the side that a read of 0 pulls), and at
ss, 1.62 V the cells part such a bitline at some 20 mV/ns.
Status: read access is kept inside its locked limit; dv_sae_min_mv and dv_sae_min_mv_cold stay missed, in
signoff/pending. The difference left is still above the SA's floating-bitline offset (|systematic| + 4 sigma,
rows sense_margin_*). The next step is the layout's: shorter SA latch-node and cell storage-node tracks, and
a shorter periphery, through which the bitlines run for 128 um of their 224 um.

## 18. Supply current: three attempts

The row: at most 150 uA at tt, reads and writes alternating at 50 MHz, every write flipping 8 bits (locked).
Figures by block are in "Supply current by block".
Attempt 1, the half-select crowbar ("Supply current twice the limit: half-select crowbar"): the follower write
drive and the replica held in writes; 199.4 uA on the schematic.
Attempt 2, the kick off at tt: the supply detector retargeted so that be is low at 1.8 V, 27 C, where the clamp
took most of the kick back anyway; 181.1 uA on the schematic (from 209.0 uA with the kick on).
Attempt 3, the clamp's bias switched off with be (nyq_pre, Xbsw): about 10 uA less on the schematic.
Seen on the drawn column: 301.4 uA (`python3 scripts/supply_split.py`, tt), 164.7 uA of it in the columns'
periphery against 87 uA on the schematic.
Cause: each drawn bitline carries about twice the schematic's capacitance, and the write drive lifts one bitline
a column to vdd - Vtn on every write, which the precharge then returns to ground; the SAs' latch nodes (13 fF
each) swing on every read; the longer write row pulse adds half-select current.
Status: missed, in signoff/pending. The next steps are the layout's (shorter bitlines and latch-node tracks, as
for the read) and a write drive that swings a bitline only as far as the write needs.

## 19. Device stress at ff_hot with both kicks off

Seen: the pattern bench at ff_hot (1.98 V, 125 C) reads every bit, and its lowest bitline is -0.02 V, but the
largest voltage across two terminals of a device of column 0 is 2.18 V on the extracted column (CI run of commit
8f20566) and 2.18 V on the schematic. A rerun of the schematic deck that prints every terminal pair: the SA's input
switches, gate s1 at the supply against latch nodes a and b pulled 0.2 V under ground (2.18 and 2.17 V); the write
followers' gates dbl and dblb against vdd (2.15 V: the gates pulled under ground as their bitline is precharged);
the equaliser's gate against the bitlines (2.14 V); cells' storage nodes against the row line and the bitlines
(2.08 to 2.09 V).

Screening runs (not committed): an excerpt of the pattern bench, ten cycles (rows 0 and 5 written and read with
both values, row 5 written twice more, row 15 read), made with scripts/gen_benches.py's header, cell start and
stress pairs, each pair printed with its time, on the CI run's ff_hot and sf_cold models and the extracted column;
and the extracted column alone, driven by the excerpt's saved pre, kick, be, bw, we, sae and row lines (10 ps
steps). On the extracted column of commit 0a6f011 the excerpt gives at ff_hot 2.145 V on the SA's switches,
2.137 V from dblb to vdd, 2.064 to 2.075 V on the cells' storage nodes and 2.024 V from eq to the bitlines; at
sf_cold 2.03 V, on a cell.

Attempt 1, the SA's s1 pfet 0.42/0.5 (from 1/0.15). Seen in the excerpt: the dip comes as sae falls, not as the
latch fires. s1 rises in 0.1 ns and turns the switches fully on while the foot switch, turning off, puts its
channel charge on foot (-0.23 V) and the falling node b pulls a down through the cross-coupled pair: a at -0.16 V
under s1 at 1.99 V. With s1 rising slowly over the dip the excerpt gave 2.064 V on the SA's pairs. The pattern
bench on the drawn change with attempt 2 (commit d3b0201; `signoff sim signoff/nyaqore.toml pattern --corner
ff_hot` and `--corner sf_cold`): 2.078 V at ff_hot and 2.050 V at sf_cold, every bit read back at both. But
`signoff sim signoff/nyaqore.toml access --corner ss_hot --at temp=-40 --samples 0` on it gave read access
4.36 ns (4.24 ns in the CI run), a bitline difference at sae of 29.6 mV (34.6 mV) and a read kick on the bitlines
of -146 mV (-185 mV); that deck with the column's s1 pfet put back gave -185 mV and 33.8 mV. Not kept (commit
c258e12): it costs the read path, whose rows dv_sae_min_mv_cold and access_mismatch are already missed. The
cause, from that deck rerun with the SA's nodes saved: at ss, 1.62 V, -40 C s1 takes about 1.5 ns to rise after
the first read, so the latch stays on and its high node reaches blb only as the second read's precharge lets go
and its kick lands.
Attempt 2, the followers' gate drivers' nfets (Xdi1n, Xdi2n) 0.42/0.5 (from 0.5/0.15), drawn 0.2 um further in.
Seen in the excerpt: at a write's end pre rises, gblb rises in 0.2 ns and dblb falls with it; at the bench's own
time step there (120 ps) dblb rings to -0.157 V (0.49, -0.16 and 0.06 V on three steps), where the column alone
at 10 ps steps dips to -0.03 V. In the excerpt with attempt 1, from dbl to vdd: 1/0.15, 2.132 V; 0.5/0.3,
2.058 V; 0.42/0.5, 2.017 V. The pattern bench on it alone (commit c258e12): 2.182 V at ff_hot (the SA's switches,
as before) and 2.047 V at sf_cold (2.043 V in the CI run; lowest bitline -0.307 V against -0.310 V), every bit
read back; read access as in the CI run (4.24 ns, 34.6 mV, same command). Not kept (commit c64e7f4): the row's
figure moved only at sf_cold, and up.
Attempt 3, other SA changes, on the column alone at ff_hot only (not drawn): a keeper nfet from foot to vss on s1,
2.09 V; a 0.42 um nfet in the s1-to-s2 inverter (a slower s2 fall), 2.147 V; half the foot, no change; the s1
pfet 0.42/0.3, 2.10 V (its kick on the read path not run). None kept.
Cause: with the kicks off, fast edges at 1.98 V and the fast corner couple internal nodes past the rails through
the devices' own gate-drain and gate-source capacitance. Beside the SA's switches, the cells: at ff_hot a selected
row line's rise lifts q of a cell storing 0 through MN1, and q's rise couples qb 0.08 V over the supply through
MN2's gate (2.064 V); a write lifts a half-selected cell's q2 with its bitline, which couples qb over the supply
through MP2's gate (2.075 V). At sf_cold a half-selected cell storing 1 holds q2 0.145 V over the supply (coupled
by qb's lift to 0.8 V through MP4's gate) while the write kick holds blb at -0.27 V. The sequencer's pre (2.015 V
against ground) and eq (2.024 V, coupled over the supply as e4 rises) are over 2.0 V too.
Status: missed at ff_hot and sf_cold, in signoff/pending; the design is that of commit 0a6f011. At 1.98 V the
limit leaves 20 mV past the rails, which the cells alone use up: a slower row-line rise at the fast corner
(nyq_dec), firmer read-feed nodes in the cell (nyq_cell8t) and a shallower write kick at the cold corners come
before the SA, whose next step is a foot keeper (which leaves s1's rise alone) drawn and run through the access
bench.

## 20. Lowest bitline at sf_cold on the drawn column

Seen: in the CI run of the drawn column the pattern bench at sf_cold (1.62 V, -40 C) read every bit, with the
lowest bitline at -0.310 V and 2.05 V across a device; -0.291 V and 1.98 V at fs_cold, and no lower than -0.12 V
at the other corners (ss, 1.62 V, -40 C: -0.296 V, "Crossing runs").
Where: a rerun of the CI run's sf_cold pattern deck (commit 8f20566) with every bitline saved gives the same
-0.310 V, in the write hammer only (cycles 73 to 79, about -0.31 V in each; every other cycle -0.22 V or higher).
The hammer writes its row seven more times with the value it already holds. A write that flips a cell takes the
falling bitline to about -0.22 V, as the cell's high node discharges into it; a write of the value already held
meets no such charge, and the write kick takes the falling side from the read kick's -0.20 V to -0.31 V.
Screening deck: the CI run's margins deck at nominal (no mismatch), row 5 written with 1 five times on a column
of zeros; lowest bitline -0.3035 V at sf_cold and -0.290 V at fs_cold with the bench's 0.2 ns step cap, -0.305 V
at sf_cold with 0.02 ns (the figure is not an integration artefact). The deck reads about 7 mV above the macro.
Cause: at -40 C both enables are on, and in a write of the value a cell already holds the whole write kick adds to
the read kick's level; the write-kick capacitors (2.3 um) were sized on a hand-edited extracted netlist of the
earlier drawing, where fs_cold was the deepest corner at -0.244 V.
Attempt 1, write-kick capacitors 2.1 um (from 2.3, nyq_wdrv and its MIMs redrawn): screening deck -0.287 V at
sf_cold, -0.276 V at fs_cold. The CI run's margins decks with the two MIMs changed in the extracted netlist (the
same fixed seeds): at fs_cold 3 of 10 samples lost their writes of 1 (against 1 of 10), and at ss_hot sample 2 lost
its first write, so its read-disturb figure was -1705 mV (read_disturb_margin at ss_hot would miss). Not kept.
Attempt 2, read-kick capacitors 2.4 um (from 3.0, nyq_pre and its MIMs redrawn), which raises the level the write
kick starts from: screening deck -0.280 V at sf_cold, -0.257 V at fs_cold; but read access at ss, 1.62 V, -40 C
5.45 ns, nominal (`signoff sim signoff/nyaqore.toml access --corner ss_hot --at temp=-40 --samples 0`, working
tree of 0a6f011 with this change; limit 5.0, 4.24 ns before). Not kept.
Attempt 3, read-kick capacitors 2.7 um: screening deck -0.287 V at sf_cold, -0.273 V at fs_cold; read access at ss,
1.62 V, -40 C 4.79 ns nominal, with 45.3 mV at sae (34.6 before), the same command on the working tree of 0a6f011
with this change. The pattern bench at sf_cold on that tree (`signoff sim signoff/nyaqore.toml pattern --corner
sf_cold`): every bit and hammer bit read, lowest bitline -0.293 V, 2.025 V across a device (2.04 V before); fs_cold
was not run. But in the CI run's margins decks with these MIMs 2 of 10 samples lost their writes of 1 at fs_cold
(against 1), and the read-disturb figure at sf_cold stayed missed ("Cell margins under mismatch on the drawn
column", attempt 2). Not kept: a lost write is worse than 10 mV under the models' range.
Status: missed at sf_cold, in signoff/pending, after three attempts. Both kicks help the write at fs_cold as
much as they deepen the hammer, so neither capacitor alone can pay for the floor. The read kick of attempt 3 meets
the floor at sf_cold once the write at fs_cold has time to spare (a longer write row pulse where the kick is on,
"Cell margins under mismatch on the drawn column"); a clamp on the write kick that acts only below the level a
flipping write reaches (-0.22 V) is the other way, with new devices in nyq_wdrv and the layout.

## 21. CI compute with the extracted column

Seen: with nyq_col judged on its extracted netlist, a clean-clone `.ci/run` on an 8-core machine (seven parallel
simulations, capped by memory: each ngspice with the kit's models holds about 2.2 GB) ran for more than 100
minutes without ending; the CI run of the commit after it ended in 93 minutes and printed 626 CPU-minutes against
the budget of 150. Wall times per run, read from the logs of the 8-core run (seven runs side by side, so each
is slowed by the others): a whole-macro pattern run 25 to 41 minutes, an offset sample 5.5 on average, an access
run 3 to 6.5, a qcrit corner 20 to 25 for both views.
Cause, from ngspice's own statistics (`rusage all`) of single runs with signoff's start-up (compatibility mode hs
with all models, as its .spiceinit sets it for sky130):
- Every whole-macro deck set all four nodes of all 128 cells with `.ic`. ngspice clears each .ic node's row against
  every node of the circuit in each operating-point iteration; on the macro (15 404 equations) that took 75 to
  100 s of each run, three quarters of an access run.
- The offset deck's operating point failed its direct solve in every trial and went through dynamic and true gmin
  stepping (about 1 500 iterations a trial, two thirds of the sample's time), and failed every method in 6 of 40
  samples ("Offset bench: the SA's output latch left to the operating point").
- The qcrit and offset decks capped the internal step at 10 ps for the whole transient (about 1 000 points a
  trial where the step control needs a third of that).
- The pattern deck itself: 104 cycles of 20 ns on some 2 450 transistors, about 90 accepted points and 7 Newton
  iterations a cycle's point, 19 ms an iteration: about 18 CPU-minutes a corner alone. Input edges of 0.2 or 0.3 ns
  in place of 0.1 ns left the count of points as it was (888 and 915 against 913 over the first 200 ns), and so did
  a larger step cap, gear integration or looser tolerances within 20 %; none of those was kept.
Attempt 1 (kept): `.ic` on q and q2 of each cell (qb and q2b are then driven only by devices whose gates those two
are, so the cell's operating point has one solution); q alone had left all 512 nodes at their levels at tt but,
in access sample 3 at ss, 1.62 V, -40 C, one cell's q2 - q2b pair between its states, and that sample's read
failed. The SA's output latch set in the
offset deck (direct or dynamic-gmin operating point in the samples that had failed); the step cap 25 ps in the
qcrit and offset decks (qcrit: the same flip or survive outcome in every case of one step at tt; offset: 0.1 mV
on one sample against 10 ps, 0.5 mV at 50 ps).
Seen after attempt 1: the CI run of commit bb9e37f (clean clone, 8 cores, seven simulations side by side) ended in
48 minutes with 311.5 CPU-minutes, against 626 before; by bench, from the run folders' times: pattern 122 (five
corners), access 57 (27 runs), qcrit 52, offset 37 (40 samples, none failed), margins 20, hold margin 15, the rest
6. Every check of that run passed or was listed.
Attempt 2 (kept): the pattern deck no longer rewrites, before the hammer, the eight rows of the inverse
checkerboard that already hold the columns' background (96 cycles in place of 104, the same 384 bits read). Seen:
the CI run of commit 8f20566 read every bit and hammer bit at every corner again; its pattern runs took 3 to 5 %
less than before (117.7 CPU-minutes over five corners against 122.3), but the whole run took 317.0 CPU-minutes,
within the spread from run to run of the access and qcrit benches (62.9 and 57.0 against 57.3 and 52.5).
Attempt 3 (kept): in the whole-macro decks the cells' q and q2 are tied to their rails through switches
(1 ohm on, 1e16 ohm off) that open 1 ps into the run, in place of `.ic`. The operating point of an access run
took 82 iterations either way, but each cost about 0.6 s with 256 nodes set by `.ic` or `.nodeset` (both clear
their rows in every iteration), against about 12 ms with the switches. Seen, one run each beside other
simulations: the access run at ss, 1.62 V, -40 C took 30 s against 94 s in the CI run of commit 8f20566 and
gave the same figures within 3 ps (4.235 against 4.238 ns, dv at sae 34.573 against 34.572 mV); the pattern run
at tt took 1 026 s against 1 300 s and gave the same figures (256 and 128 bits, 1.99013 V, -0.118318 V). The
offset deck now starts with gmin stepping (`noopiter`): its direct operating point failed on the floating
bitlines in every trial, 100 iterations each before the stepping that found the point; samples 1 to 3 at tt
gave the same offsets to 0.1 uV in four fifths of the time. The hold-margin sweeps take 2 mV steps in place of
1 mV: half the time, the same margins within 1 mV (samples 1 to 3 at tt: 768, 746, 784 against 768, 746,
785 mV). The qcrit deck judges the struck cell 2.5 ns after the strike (5 ns before) and 1.5 ns after the
read (2.5 ns before), so a case runs 6.4 ns in place of 10.4: the same Qcrit, surviving charge and ratio in
every case at all five corners (`signoff sim signoff/nyaqore.toml qcrit --corner C` against the CI run of
commit 8f20566), in three quarters of the time. Tried and not kept: a grid of breakpoints every 25 ps over the strike with a 100 ps step cap elsewhere
in the qcrit deck (more points than the 25 ps cap: each breakpoint restarts the step), and the 100 ps cap alone
(a third of the points, but the struck node's dip moved by 7 mV, so the 1 % search would no longer be resolved
by the step).
Seen after attempt 3: the CI run of commit e200560 (clean clone, 8 cores, seven simulations side by side) ended
in 47 minutes with 318.6 CPU-minutes; by bench, from the run folders' times: pattern 113 (five corners), margins 82,
qcrit 44, offset 38, access 28 (27 runs, 63 before), hold margin 8 (14), the rest 3. The savings of this attempt
(about 60 CPU-minutes: access, qcrit, hold margin, the pattern's operating point) went to the margins deck's
20 ps step cap, which its figures need ("Bench figures that moved with the simulator's step cap"); the offset
bench took the same time as before beside the other runs. The CI run of commit 765dc0a (records only changed)
gave the same figures in 51 minutes and 344.9 CPU-minutes: the count moves by about a tenth from run to run.
Status: ci_compute in signoff/pending after three attempts. The pattern deck at five corners and the margins deck
at its 20 ps cap take more than the budget between them; on 2 cores the run would not end inside 120 minutes.

## 22. Cell margins under mismatch on the drawn column

Seen (margins bench, 10 fixed-seed samples a corner, CI runs of commits b8138c4 and 8f20566, extracted column):
read-disturb margin at sf_cold mean 486 mV, sigma 275 mV (sample 2 84 mV), so mean - 3 sigma is -338 mV; at the
other corners mean - 3 sigma is 499 mV or more. Write margin: at fs_cold sample 2 lost both its writes of 1 (the
bench reports the second and the sample gives no figure), the other nine 0.80 to 1.13 ns; at ss_hot mean 0.98 ns,
sigma 0.25 ns (sigma over mean 0.26 against 0.25 for mean - 4 sigma); tt, ff_hot and sf_cold hold both rows.
The runs below are the CI run's own margins decks (commit 8f20566, the same fixed seeds and extracted column),
rerun one at a time with only the named change; the unchanged decks give the CI figures again.

Read disturb at sf_cold, cause: in this kit's sf corner the nfets are the strong ones (nfet 1.2/0.15 at 1.62 V,
-40 C: 548 uA against 504 at tt; pfet 0.42/0.5: 10.5 uA against 13.6), as the read currents of "Kit numbers"
show. As the row line rises, MN3 lifts q2b to about 0.6 V and MN4 pulls q2 towards blb, kicked to -0.2 V, against
MP4: MN4 is then near its threshold, so how far q2 falls depends steeply on the pair's mismatch. The bench's
figure is also its integration: q2 falls within the row line's 0.3 ns rise, and the deck's 0.2 ns step cap
(trapezoidal integration) lets it overshoot. Sample 2 gives 84 mV with the 0.2 ns cap, 876 mV with 0.05 ns and
951 mV with 0.01 ns (gear integration with the 0.2 ns cap: 356 mV). All ten samples with a 0.02 ns cap:
mean 1112 mV, sigma 106 mV (mean - 3 sigma 795 mV, sigma over mean 0.095); write margins 1.58 ns, sigma 0.06 ns.
Attempt 1, read-kick capacitors 2.4 um (from 3.0): mean 572 mV, sigma 245 mV (mean - 3 sigma -163 mV) with the
bench's 0.2 ns cap; read access 5.45 ns at ss, 1.62 V, -40 C ("Lowest bitline at sf_cold on the drawn column",
attempt 2). Not kept.
Attempt 2, read-kick capacitors 2.7 um: mean 547 mV, sigma 233 mV (sample 2 78 mV); read access 4.79 ns; at fs_cold
2 of 10 samples lost their writes of 1 (against 1). Not kept.

Write margin, cause: sample 2 at fs_cold is a real failure, not an integration one (it fails with a 0.02 ns cap
as well): its write of 1 crosses 0.07 ns before the row line falls and the cell falls back. At ss_hot the spread
comes from the samples whose crossing comes late in the pulse (sample 2: 0.50 ns). The drawn bitlines' slower
write drive ("Writes lost in the macro on the drawn column: the row pulse too short") leaves the pulse short.
Attempt 1, write-kick capacitors 2.1 um ("Lowest bitline at sf_cold on the drawn column", attempt 1): 3 of 10 lost
writes at fs_cold, and a lost first write at ss_hot. Not kept.
Attempt 2, a fifth clkdlybuf4s50_1 in the write row pulse (N_WR = 5, the decks' sequencer netlist changed): fs_cold
every sample wrote, mean 1.38 ns, sigma 0.083 ns; ss_hot mean 1.52 ns, sigma 0.13 ns (sigma over mean 0.087).
But the supply bench at tt, the CI run's deck with that sequencer netlist, gave 326.7 uA against 289.7 uA unchanged
(the longer pulse holds the driven bitline up longer, under the half-selected cells' crowbar, "Supply current twice
the limit: half-select crowbar"). Not kept.
Attempt 3, write-kick capacitors 2.5 um: sample 2 at fs_cold still lost its writes of 1 (one sample run). Not kept.
Seen with the margins deck's 20 ps step cap ("Bench figures that moved with the simulator's step cap"), CI run of
commit e200560: the read-disturb margin holds at every corner where the writes complete (mean - 3 sigma 795 mV at
sf_cold, 1130 to 1299 mV elsewhere; sigma over mean 0.10 at most), but the accurate step shortens the self-timed
write pulse: at ff_hot samples 2 and 6 and at fs_cold samples 2 and 6 did not complete their second write of 1, and
fs_cold sample 8 lost its first write, so its read of that bit gave -1872 mV; the other ff_hot samples left 0.23 to
0.46 ns (mean 0.34 ns), ss_hot mean 0.82 ns with sigma 0.24 ns (sigma over mean 0.30); tt and sf_cold hold both
write rows. Without mismatch (`signoff sim signoff/nyaqore.toml margins --corner C --samples 0`, commit e200560)
the write leaves 0.31 ns at ff_hot and 0.76 ns at fs_cold.
Attempt 4, a fifth clkdlybuf4s50_1 in the write row pulse (N_WR = 5) judged with the 20 ps cap. The margins bench
on commit 443a341 (circuits of e200560; `signoff sim signoff/nyaqore.toml margins --corner C -j 2`) gave the CI
figures again, and its crossing times and waveforms show that samples 2 and 6 at ff_hot and fs_cold lost both
writes of 1 (the bench reports the second). Those decks rerun with the row pulse's end (wtmo) delayed by an ideal
line: at ff_hot sample 2 lost its writes with 0.15 ns more (the pair crossed 0.12 ns before the row line fell) and
wrote with 0.3 ns more (0.28 ns left), sample 6 wrote with 0.3 ns more (0.45 ns left); one clkdlybuf4s50_1 is 0.29
ns there. At fs_cold sample 6 wrote with 0.5 ns more (0.99 ns left), but sample 2 lost its write of 1 with 0.3, 0.5
and 1.0 ns more: q2 follows blb through MN4 only to about vdd - Vtn (0.75 V at 1.62 V, -40 C, slow nfets), q stays
at 0.42 V, and after the row line falls MN3, its gate at q2, cannot pull q2b down against MP3, whose gate is q; pre
then returns blb to ground and MN4 pulls q2 back. A scratch copy of that deck (four cells) with the follower's gate
driven 0.3 V above vdd lifted blb to 1.0 V, but q2 still stopped at 0.79 V under MN4's gate (q2b at vdd) and the
write was lost: the limit is in the cell, not in the drive's level. The whole bench with N_WR = 5 (working tree of
443a341 with N_WR = 5, same command, every corner): every sample wrote. Write margin, mean - 3 sigma and sigma over
mean: ff_hot 0.428 ns and 0.089 (mean 0.58 ns), fs_cold 0.830 ns and 0.099 (1.18 ns), ss_hot 1.055 ns and 0.079
(1.38 ns), tt 1.044 ns and 0.030 (1.15 ns), sf_cold 2.005 ns and 0.028 (2.19 ns); read-disturb margin, mean - 3
sigma 869 mV (sf_cold) to 1595 mV, sigma over mean 0.079 at most. The fixed seeds do not draw the same cells as
with four cells: the sequencer comes first in the deck, and its eight more devices move the column's mismatch
draws. fs_cold sample 2's deck of N_WR = 4 with an unconnected clkdlybuf4s50_1 added to the sequencer and 0.48 ns
of ideal delay crosses at the same instant as sample 2 of N_WR = 5 (92.767 ns) and leaves 1.02 ns; without the
added cell it loses the write. So the cell drawn as fs_cold's sample 2 before still loses its write of 1 with any
pulse tried, one draw in the twenty seen at fs_cold. The supply bench at tt, same tree (`signoff sim
signoff/nyaqore.toml supply --corner tt`): 382.6 uA against 366.3 uA with four cells (the same command on commit
443a341), 16.3 uA more. Pattern read-back (`signoff sim signoff/nyaqore.toml pattern --corner C`, same tree): 256
of 256 bits and 128 of 128 in the hammer at all five corners; device stress 2.198 V at ff_hot and 2.043 V at
sf_cold, lowest bitline -0.311 V at sf_cold and -0.286 V at fs_cold (2.197 V, 2.04 V, -0.310 V and -0.287 V in the
CI run of commit e200560). Read access at ss, 1.62 V, -40 C, nominal (`signoff sim signoff/nyaqore.toml access
--corner ss_hot --at temp=-40 --samples 0`, same tree): 4.645 ns, 16 of 16 bits, as in the CI run of commit
e200560. Kept (the sequencer of commit 59f68f5).
Status: read_disturb_margin, write_margin and their 4-sigma rows are met at all five corners on the bench's fixed
seeds (attempt 4). What is left is the write of 1 at fs_cold in a cell whose MN3 is weak against MP3: q2 reaches
only vdd - Vtn through MN4, which at 1.62 V and -40 C with slow nfets is about MN3's threshold, so neither a longer
row pulse nor a higher bitline writes it. The next step is the cell's: the ratio of MN3 and MN1 (0.42/0.15) against
MP3 and MP1 (1.68/0.3, sized for the Qcrit ratio), weighed against that ratio.

## 23. Read access under mismatch on the drawn column

Seen: the access bench's 20 mismatch samples at ss, 1.62 V, -40 C on the extracted column (`signoff sim
signoff/nyaqore.toml access --corner ss_hot --at temp=-40`, CI runs of commits bb9e37f and 8f20566): 18 samples read
16 of 16 bits in 3.87 to 5.35 ns (sample 2 over the 5 ns of access_mismatch); sample 7 read 15 of 16 bits and its
slowest output settled at 7.94 ns; in sample 17 dout6 never switched in the second read, so the bench's measure
found no edge and the run gave no figure. Row line to sae spread from 0.99 to 2.77 ns (nominal 1.44), the bitline
difference at sae from 12.5 to 49 mV (nominal 34.6 mV). Nominal read access 4.24 ns.

Cause, from the CI run's sample folders run again with the replica's and the SAs' inner nodes saved (ngspice on the
same netlists and seeds): the replica comparator had no gain. Its 4 um tail, fully on, left the 2/0.5 pair in triode
(tail 1.55 V, mirror diode 1.14 V), so n2 rose to 0.9 to 1.1 V as soon as the tail turned on, 18 mV before rbl
reached rref, and sae came when the fired NOR's threshold was crossed by that plateau: 0.36 ns after rbl crossed
rref in the nominal run, 0.21 ns in sample 7, much later in sample 2. A scratch deck of the comparator alone (rbl
through rref, 20 seeds, ss, 1.62 V, -40 C) put its DC trip at -39 mV with 18 mV of sigma; on a 120 mV/ns ramp it
tripped from -6 to +99 mV, and on a 20 mV/ns ramp two seeds fired 60 mV before rbl reached rref. Sample 7's early
sae left column 5 with 20.3 mV, and its SA resolved the wrong way. Sample 17's replica was not early (1.72 ns): its
column 4 cell parts the bitlines at about half the nominal rate (17.5 mV), and column 6's SA did not switch with
20.1 mV, an offset that the replica does not set.

Attempt 1, kept: the comparator redrawn for gain and matching, with the same device count: pair 8/0.5 on a 4/1
mirror and a 1 um tail, rref on the mirror's diode and rbl on the output side, so n2 falls as rbl passes rref and
the mirror's slow start holds n2 high rather than firing; n2 held high while disarmed; a NAND fired latch. Trip
sigma 4.7 mV in the scratch deck (20 seeds, at 20 and 50 mV/ns; delay sigma 0.09 ns at 50 mV/ns), no seed firing
ahead of the ramp. The new comparator trips later, so the step was cut in two screening runs (the CI run's sample
folders with nyq_rep swapped, working tree of commit 0a6f011 with the new comparator): at 2.9 um the nominal read
access was 5.17 ns; at 2.6 um (1.5 um more without the kick) 4.76 ns with 50.6 mV; at 2.3 um (1.33 um more) 4.59 ns.
`signoff sim signoff/nyaqore.toml access --corner ss_hot --at temp=-40 -j 2` on commit 37f02fa (step 2.3 um):
nominal 4.59 ns with 43.1 mV at sae; row line to sae 1.66 to 1.91 ns in the 20 samples; 18 samples read 16 of 16
bits in 4.38 to 4.95 ns; sample 8 read 16 of 16 in 5.20 ns, its column 2 SA resolving 0.86 ns after the others with
23.6 mV (0.86 ns also in the CI run, with 20.6 mV); sample 17 again left dout6 unswitched (column 6 at 19.7 mV,
column 4 at 17.3 mV), so the run gave no figure. The difference at sae spread from 17.3 to 34.7 mV. The same
commit's nominal runs at the other corners (ngspice on the CI run's nominal folders with nyq_rep swapped): ss, 1.62
V, 125 C 4.34 ns and 39.4 mV (4.31 ns and 37.6 mV before); tt 2.63 ns and 48.6 mV (2.55, 43.1); fs_cold 3.84 ns and
42.0 mV (3.11, 25.8); sf_cold 3.33 ns and 44.9 mV (3.26, 38.1); ff_hot 1.67 ns and 58.7 mV (1.57, 49.5); 16 of 16
bits at each, the highest node voltage within 1 mV of before. `signoff sim signoff/nyaqore.toml pattern --corner tt
--samples 0` on commit 37f02fa: 256 of 256 bits, the hammer 128 of 128, highest node 1.989 V, bitline floor -0.117
V.

Attempt 2, not kept: the same comparator with the 2.6 um step (1.5 um more without the kick), screened on the CI
run's sample folders with nyq_rep swapped (ngspice, working tree of commit 0a6f011 with that nyq_rep), not run over
all 20 samples: nominal 4.76 ns with 50.6 mV; sample 7 4.95 ns; sample 8 4.98 ns (column 2 at 29.2 mV, its SA 1.57
ns); sample 17 read 16 of 16 bits (column 6 at 24.2 mV) in 6.05 ns, its SAs taking 2.55 ns. A later sae trades
sample 17's bit for 1 ns over the limit, and the nominal figure moves off 4.5 ns; the 2.3 um step stays.

Seen in the CI run of commit e200560 (attempt 1 with the access deck's 50 ps step cap, "Bench figures that moved
with the simulator's step cap"): nominal 4.645 ns with 43.3 mV at sae at ss, 1.62 V, -40 C; 17 of 20 samples read
16 of 16 bits within 5 ns (4.52 to 4.99 ns), samples 8 and 10 read 16 of 16 in 5.015 and 5.039 ns, and sample 17
again gave no figure; the difference at sae spread from 22.2 to 35.6 mV. The same run's supply bench gave 366.3 uA
at tt against 289.7 uA, and `python3 scripts/supply_split.py --corner tt` on that commit put 63.6 uA on the
replica (20.6 uA before). Cause, from that split deck rerun with the replica's nodes saved: while disarmed, Xcr
holds n2 high, and with rbl and rref precharged low both pair pfets are on, so Xcr feeds the mirror's diode
through the pair: n2 sits at 1.43 V and about 70 uA flows for the whole cycle outside the armed window.
Attempt 3, not kept: a foot nfet (4/0.15, gate ceb) under the mirror, off while disarmed. The split gave 22.7 uA
on the replica (327.7 uA in all), but `signoff sim signoff/nyaqore.toml access --corner ss_hot --at temp=-40
--samples 0` (working tree of e200560 with it) fired sae 0.84 ns after the row line with 19.3 mV at sae (1.89 ns
and 43.3 mV before): the mirror starting from off at arming pulls n2 down before rbl reaches rref.
Status: access_mismatch and access_data_mismatch missed, in signoff/pending, after three attempts; the replica's
static current (about 43 uA at tt) is listed with the supply row. The replica's spread is gone; what is
left is the SAs' offset at ss, 1.62 V, -40 C against the weakest cells' difference: sample 17's column 6 needs about
24 mV, and sample 8's column 2 resolves slowly with 23.6 mV. A later sae buys that difference only at about 1.5 ns
of read access in the weak samples; the fix belongs to the SA's offset at that corner or to the rate at which the
bitlines part (precharge and kick).
Seen again in the CI run of commit 85c018f, after the fifth delay cell of the write row pulse ("Cell margins under
mismatch on the drawn column", attempt 4): every sample read 16 of 16 bits, so access_data_mismatch is met, but six
of 20 samples took longer than 5 ns (5.08 to 5.17 ns in samples 7, 8, 16, 17 and 18, 6.25 ns in sample 9; nominal
4.645 ns, unchanged). The sequencer comes first in the decks, so its eight new devices redraw every sample's
mismatch, and these are other draws of the same spread rather than a slower circuit. Sample 9 has 23.8 mV at sae
and its slowest SA takes 3.11 ns from sae to dout (1.41 ns nominal); sample 18's sae comes 0.2 ns late. This is the
same cause as above, and no fourth attempt was made on it.
Met in the CI run of commit 81468b4, after the SA's nfet pair became 1/0.3 ("SA offset at ff_hot: the nfet pair's
narrow fingers"): 4.65 to 4.97 ns over the 20 samples, every sample 16 of 16 bits. The new pair redrew every
sample's mismatch as well as speeding the SA (sae to dout 1.388 against 1.408 ns nominal), so part of the gain may
be the draw: the slowest sample (19, 4.97 ns) reads with 23.0 mV at sae.

## 24. Offset bench: the SA's output latch left to the operating point

Seen: in the CI run of commit b8138c4, 6 of the offset bench's 40 samples at tt (samples 9, 10, 14, 23, 25 and 28)
stopped with "Dynamic gmin stepping failed" followed by failed true gmin and source stepping: ngspice found no
operating point and the bench refused the sample, so sa_offset and the four sense_margin rows had 34 samples
against their 40 and failed.
Cause, as far as read: the deck set the cells with `.ic` but left the SA's output latch (a NAND pair, dout and qr)
to the operating point, where the pair has two stable solutions and one between them; with it set, the same
samples' operating points converge (below).
Fix: `.ic` on the output latch (dout low, qr high); every trial's sae sets the latch again before dout is read, so
the figures do not depend on it. With it (and the 25 ps step cap of "CI compute with the extracted column"),
`signoff sim signoff/nyaqore.toml offset --corner tt --samples 10` completed all ten samples, 9 and 10 among them,
sample 1's offsets within 0.11 mV of the CI run's; the first two trials of sample 14 found their operating point
by dynamic gmin stepping. The other failed samples run in the next CI run.


## 25. Bench figures that moved with the simulator's step cap

Seen: the margins bench at sf_cold read sample 2's read-disturb margin as 84 mV; the same deck (CI run of commit
8f20566) gives 876 mV with a 0.05 ns step cap, 933 mV with 0.02 ns and 951 mV with 0.01 ns, against the deck's
0.2 ns (gear integration at 0.2 ns: 356 mV). The same deck's write row pulse ended 0.33 ns later at 0.2 ns than at
0.02 or 0.01 ns (row line's fall at 54.50 against 54.17 ns), so its write margins read long as well (1.60 against
1.48 ns in sample 2). On the access deck at ss, 1.62 V, -40 C (commit b7e845f, nominal) the difference at sae was
34.57 mV with the deck's 0.2 ns cap, 31.06 mV at 0.05 ns and 30.46 mV at 0.02 ns; read access 4.235, 4.247 and
4.236 ns, its parts within 0.16 ns of each other.
Cause: ngspice's step control (trapezoidal, default tolerances) lets fast internal edges through with steps the
cap allows: q2's fall within the row line's 0.3 ns rise, the sequencer's delay cells, a follower gate's ringing
("Device stress at ff_hot with both kicks off", attempt 2: -0.157 V at 120 ps steps, -0.03 V at 10 ps). A tighter
truncation tolerance (trtol = 1) at 0.2 ns gave 820 mV, not the converged figure.
Fix: the margins deck caps the step at 20 ps (sample 2 at sf_cold 933 mV; all ten samples at sf_cold met both
read-disturb rows and both write rows, `signoff sim signoff/nyaqore.toml margins --corner sf_cold` on commit
5ac1f56), about two and a half times the time; a grid of breakpoints every 20 ps over the first 4 ns of each
cycle gave the same figures (955 mV, 1.478 ns) in nearly the same time. The access deck caps it at 50 ps (within
0.6 mV of 20 ps at sae), about 1.8 times the time.
Status: the pattern and supply decks keep a 1 ns cap and were not checked against a finer one; the pattern's
stress and bitline-floor figures (rows device_stress and bitline_floor, both missed) include ringing of this kind,
and a finer cap would take about four times the pattern's time. The qcrit and offset decks cap the step at 25 ps
(their figures at 10 ps in "CI compute with the extracted column").

## 26. The sequencer through the stock OpenROAD flow

Runs: `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk ... finish` and `flow/run.sh` on the working tree of commit
443a341 with the flow files, then `signoff sim signoff/nyaqore.toml flow` on commit 5cd1851 (doc/sequencer.md).

Attempt 1, outputs required 2 ns before either clk edge. Seen: slack -0.50 ns with the slow Liberty on the routed
block, from u_csl opening at clk's fall through rdl, u_go and the write row pulse's chain to wle; and -0.03 ns
from act through the same chain to wle against clk's fall.
Cause: what the input latches pass while clk is low cannot cross u_go, whose clk input holds go_n high, so the
first path is false; and a write's row pulse that runs past clk's fall is ended by that fall (the timeout), so
nothing is required of the outputs there. Fix: the SDC's exception 4 (no path from the latches through u_go's
output, rdl settled at u_go within 9 ns of clk's fall instead) and outputs required 2 ns before the next clk
rise only. Slack 1.670 ns setup, 0.238 ns hold (slow), 4.262 and 0.247 ns (fast). Kept.

Attempt 2, the kept cells dont_touch in the SDC. Seen: the tree builder stopped (ODB-0370, "Attempt to
disconnect term GATE_N of dont_touch instance u_wel", then D of u_wle), and with the delay chains' nets
dont_touch too, so did the inverter cloning before it (ODB-0373).
Cause: the tree builder moves every clk pin, the gates' that take clk as data included, onto its buffers.
Fix: cells only, no nets; the five with a clk pin once the tree is built; the tree on clk and sae alone
(CTS_ARGS -clk_nets). flow/kept.py checks that every kept cell and every link between two of them survive.

Attempt 3, a layout fault the flow's own checks passed. Seen: the judge's supply-pin check found VPWR, VGND,
VPB and VNB of the eleven cells made dont_touch at synthesis unconnected in the routed block, with no DRC or
antenna violation and the same slacks.
Cause: the power grid's global connections skip a dont_touch cell (ODB-0383, a warning).
Fix: flow/keep.tcl joins the kit's supply pins to VDD and VSS before it sets dont_touch, at the floorplan's
start (PRE_FLOORPLAN_TCL). Every supply pin connected; figures unchanged. Kept.

## 27. Model bench: the SA deck's first read unresolved at ss_hot

Seen: the model bench at ss_hot stopped at its SA deck: dout never fell in the measured read (`signoff sim
signoff/nyaqore.toml model --corner ss_hot`, the bench of commit 1868922); at tt it had read right.
Cause: the deck first reads a 1 so that dout falls in the measured read, with sae high for 0.8 ns; at ss, 1.62 V,
125 C the SA's latch and output SR latch had not resolved when sae fell (b at 1.16 V, the set input sn at 0.65 V
0.3 ns after), so dout stayed 0 and the measured read had nothing to change.
Fix: sae high for 2 ns in the first read, as in the macro, where sae stays high until precharge. T_SA at ss_hot
1.12 ns against the access deck's 1.14 ns.

## 28. Behavioural model: every write lost at fs_cold

Seen: the model bench at fs_cold (`signoff sim signoff/nyaqore.toml model --out build/h/model_all`, commit
8d610c8) stopped in Icarus: every word read back x, while the transistors' writes in the same run held.
Cause: the model undid a write whose pre rose before T_SETTLE after the row line's fall, and T_SETTLE is measured
as the last of the cell's nodes passing 50 % (1.29 ns at fs_cold, the write of 1); the sequencer raises pre 0.89
ns after the row line falls there, and the transistors' write held all the same: once the first pair has
crossed with the row line up, the second follows through the row line with no need of the bitline.
Fix: the model lands the write T_SETTLE after the row line falls whatever pre does.

## 29. Writes lost with clk high at the read's minimum

Seen: the sequencer's read/write bench (benches/logic/macro_tb.sv, first cut, working tree of commit 9d9e61d) wrote
and read every word with clk high for 2.8 ns, the datasheet's minimum for a read. At the slow Liberty
(ss_n40C_1v60) every one of those writes was lost (32 failures); at the typical Liberty none was.
Cause: a write's row pulse starts later than a read's. The read starts from clk itself (go_n), a write only after
the cycle flop and the write's longer kick to row line: in the bench's SDF pre fell 1.55 ns after clk and wle had
not risen when clk fell at 2.8 ns, against 0.94 ns from clk to wle in a read. In the model's
parameters a write needs clk high for T_WSEQ + T_FLIP, 3.1 ns at ss_hot (model bench of commit be10f0a).
Fix: none in the circuit; the datasheet gives a write's minimum clk high (3.1 ns, an estimate from the model, not
measured on the whole macro) beside the read's 2.8 ns, and the bench reads at 2.8 ns between ordinary writes.

## 30. SA offset at ff_hot: the nfet pair's narrow fingers

Seen: the locked sa_offset row holds at every corner, and the offset bench had run with mismatch at tt alone. At
all five (`signoff sim signoff/nyaqore.toml offset offset_b`, commit f711f44, extracted column, 40 fixed-seed
samples a corner) the sigma was 5.27 mV at tt, 5.28 at ss_hot, 9.25 at ff_hot (limit 8), 4.44 at sf_cold and
4.33 at fs_cold. At 1.62 V, -40 C the bench had stopped with "the SA did not decide": near its threshold the
balanced latch resolves slowly there (a - b grew about e-fold in 2 ns at sf_cold), both sn and rn dip before one
wins, and dout could still be moving when read. The bench now runs a trial again with 46 ns of sae where 6 ns
did not decide, and reads the decision in the next to last ns of sae.
Cause: the drawn cross-coupled nfet pair, two 0.5/0.15 fingers a side. In the kit's model a narrow, short nfet's
threshold mismatch is its Pelgrom share times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999): 44 mV for
one such finger and 31 mV for the pair of them, where the schematic's single 1/0.15 device has 20 mV; the pfets'
mismatch has no such factors. At ff, 125 C the nfets' threshold is low, so they join the decision while a - b is
still small. Reruns of that run's ff_hot decks with mismatch left on one group of devices (the others given
mult = 1e6, which in the kit's subcircuit scales only the mismatch): 9.37 mV sigma from the nfet pair alone, 3.82
from the pfet pair, 0.38 from the input switches, 0.44 from the rest of the SA.
Screening, on that run's extracted decks with the pair's devices replaced in the netlist (pattern a, 40 seeds,
ff_hot): one finger a side of 2/0.3 gave 5.24 mV (1.76 from the nfet pair alone, 4.70 from the pfet pair), 2/0.5
5.28, 1.5/0.3 5.44, 1/0.5 5.50, 1/0.3 5.76; read access at ss, 1.62 V, -40 C (nominal) 4.650 ns for 2/0.3, 4.643
for 1/0.3, 4.685 for 2/0.5 and 4.80 for 4/0.5, against 4.645.
Attempt 1, not kept: 2/0.3, drawn, commit 7dd744d. Sigma 4.61 mV at tt, 4.65 ss_hot, 4.41 ff_hot, 4.88 sf_cold,
4.74 fs_cold; but its CI run lost writes in three of the margins bench's ten samples at fs_cold. The margins deck
holds sae low, so a and b stay on the bitlines through a write; a wider nfet, turned on by the lifted bitline,
hangs its channel on the kicked one. That run's fs_cold margins deck over seeds 1 to 20 with only the pair's two
lines changed (the same draws elsewhere): 1/0.15 (the old pair's area) and 1/0.2, 1/0.25 and 1/0.3 lost a write in
one sample (seed 2), 1.5/0.3 in two, 2/0.3 in four. The write of 1 at fs_cold is the cell's known weak point
(design review F4), so the pair must not load it more than the old one did.
Attempt 2, kept: 1/0.3 (10.7 mV a device), drawn (layout/column.tcl), sources shared on the axis. `signoff run
signoff/column.toml`: DRC 0, LVS match, cell_drain_stub caught, SIGNOFF PASS. CI run of commit 81468b4, on the
drawn column: sigma 6.31 mV at tt, 6.36 ss_hot, 6.50 ff_hot, 6.41 sf_cold, 6.20 fs_cold (means 9.6 to 12.1 mV, bl
above blb, against 7.3 to 9.0 before); the margins bench wrote every sample at every corner; read access 4.626 ns
at ss, 1.62 V, -40 C and 4.42 at 125 C, sae to dout 1.388 ns at -40 C (1.408 before); the access bench's 20 mismatch samples 4.65 to 4.97 ns.
In one sf_cold sample 9 fC put only 8.9 mV between the bitlines, held near their kicked level, and the offset
lay outside the bench's range; the range is now 36 fC, with two more bisection steps.
Cost: the offset bench runs 200 samples of pattern a and 40 of pattern b where it ran 40 of both, 74.7
CPU-minutes against 18 (`signoff sim signoff/nyaqore.toml offset offset_b -j 8` on commit 81468b4); at sf_cold and
fs_cold a third to a half of the trials take the long window.
