# How Nyaqore works

Nyaqore is a 16-word by 8-bit SRAM whose bit cell is built to survive particle strikes. This page walks through
the cell, a read, a write and the circuits around them, in the order a colleague new to the design would want
them. Figures quoted here name the run that produced them; the README's table holds the signed-off ones.

## The cell

Each bit is an 8T-SER cell (cells/nyq_cell8t.spice). It keeps the bit on four nodes, Q, Qb, Q2 and Q2b, in an
interlock: the nfets are cross-coupled within a pair and each pfet is gated from the other pair. A strike on one
node cannot flip the cell by itself, because the node's neighbours in the other pair keep restoring it. Storing
1 means Q = Q2 = 1 and Qb = Q2b = 0.

The cell has no access transistors. Instead the row line wl is the source of MN1 and MN3, and the bitlines bl and
blb are the sources of MN2 and MN4. In hold all three sit at ground. The cell is symmetric (Q with Q2b, Qb with
Q2, bl with blb), so the devices come in mirrored pairs of equal size.

We sized the cell for three things at once. MP1/MP3 (1.68/0.3) restore Q and Q2b after a strike; at 0.84 um the
cell's lowest Qcrit case fell under 1.5 times the 6T's ("Design failures", "Qcrit ratio under the limit with the first-cut pull-ups"). MP2/MP4 (0.42/0.5) must lose
to MN2/MN4 in a write, so they are long. MN2/MN4 (1.2/0.15) carry the read current and pull down in a write, both
with a gate lifted only to VDD - Vtn, so they are wide. Every pfet has L of 0.3 um or more because a 0.15 um pfet
leaks four orders of magnitude more at ff_hot ("Kit numbers").

## A read

The sequencer (rtl/nyq_seq.sv) releases the precharge at clk rise, fires the kick, and then raises the row
enable. For a cell storing 1, the row line lifts Q2b through MN3 to about VDD - Vtn, MN4 turns on, and current
flows from Q2 into blb. A cell storing 0 does the same into bl. dout is 1 when blb ends above bl.

The read path is two nfets deep, so at 1.62 V and -40 C a slow nfet barely conducts: about 1.7 uA with the
bitline at 0 V against 9.8 uA with it 0.2 V below ground ("Kit numbers"). The kick supplies that 0.2 V. Two
MIM capacitors in nyq_pre couple both bitlines down when the kick driver's output falls. An equaliser shorts bl to
blb through the kick and lets go before the row line rises, so both bitlines start the read at the same level
whatever the column stores.

A read is a weak write: the floating bitline charges from the cell and pulls Q2 down against MP4. The margins
bench measures how far that goes (below).

## Keeping the kick inside the device limits

The kit documents its 1.8 V devices for 1.95 V between terminals, and the project holds every pair of terminals
to 2.0 V and every bitline to -0.3 V or above. A capacitive kick grows with the supply, while an unselected cell
storing 1 already has the full supply from Q2 to its bitline. At 1.98 V the first kick put 2.37 V across those
devices.

We keep the kick where it is needed and remove it where it only does harm, with two circuits.

- A supply detector, nyq_kdet, one for the whole macro. Its output be is high where the die is cold and the
  supply low, and falls where a hot die or a high supply makes the kick unnecessary and dangerous. The threshold
  is a current comparison of an nfet diode against a pfet, so it tracks Vtn + |Vtp| and moves mostly with
  temperature: about 1.95 V at -40 C, 1.7 V at 27 C and 1.3 V at 125 C. be gates the read kick and the clamp.
  A second, weaker inverter on the same reference gives bw, the write kick's enable, with a higher threshold:
  about 1.9 V at ss and 1.7 V at ff, 125 C, and above 2.1 V at 27 C. A write at ss, 1.62 V, 125 C still needs
  its kick where the read no longer does; at 1.98 V the write kick is off too.
- A clamp in each column's nyq_pre. Two 8 um nfets tie the bitlines to ground through the kick window with their
  gate at vb, one pfet threshold under the supply. Where the nfets are fast or the supply high, vb is well above
  their threshold and they take back most of the kick; at 1.62 V and -40 C vb sits near their threshold and the
  kick stays at about -0.2 V.

Two details matter at 1.98 V, where only 20 mV is left under ground. The equaliser and the precharge release
their channel charge into the bitlines when they turn off, which alone pulled them 29 mV under ground. A small
dummy nfet on each bitline, gated by the opposite phase, takes that charge back. And the clamp and the
equaliser let go together, from the same node of the equaliser's delay chain (ce = not e4), before the write
drive starts: nyq_wdrv's drive is enabled by eq's fall itself (kd = not eq, D8 in "Design review"), so the
order holds whatever the two blocks' loads. A clamp still on when the write kick lands takes that kick back.

We chose this over a clamp alone because a clamp cannot follow the kick's edge at 1.98 V, and over a detector
alone because a detector's threshold moves by 0.6 V over temperature: with the detector cutting the kick only
where it must, the clamp grades the kick everywhere in between.

## A write

nyq_wdrv drives the side that must rise through an nfet follower to VDD - Vtn and leaves the other side floating
at its kicked level. Writing 0 over 1, bl rises, Qb follows it through MN2 and turns MP4 off, and MN4 (its gate
Q2b lifted by the row line) discharges Q2 into blb. When the row line falls, MN1 pulls Q down and the cell
completes the flip. The follower stops half-selected cells from being disturbed: their Qb rises only to about
VDD - 2 Vtn, so MN1 stays off.

The side that falls gets a write kick when the other side's follower turns on (wk1 = nand(dbl, bw) couples blb
down). At fs_cold, where the nfets are slow, the write needs it: with the write kick shared between both
bitlines inside the equaliser's window the write did not complete ("Design failures", "Both-sides write kick failed the write at fs_cold").

## The replica and sae

nyq_rep times the read. Its replica row drives eight strapped cells that cannot flip onto a replica bitline rbl.
rbl and a reference line rref form a pair on a copy of the column's own nyq_pre, so they are precharged, kicked,
clamped and equalised exactly as the real bitlines. rref carries the same loads as rbl but no cells. When the
clamp lets go, a small capacitor steps rref up, and a comparator fires sae when rbl has risen that step above
rref. The trip is therefore relative to wherever the kick left the pair, which is what lets the replica work
with no kick at all at ff_hot.

The comparator is a pfet pair (8/0.5 um) on an nfet mirror (4/1 um) with a 1 um tail, rref on the mirror's
diode side and rbl on the output side, so its output falls as rbl passes rref; a NAND latch holds the firing.
Its trip point has 4.7 mV of sigma at ss, 1.62 V, -40 C (a scratch deck of the comparator alone, 20 seeds). A
1/0.3 pair on a 0.84/0.3 mirror had 48 mV, and a 2/0.5 pair on a 4 um tail 18 mV: that tail drove the pair
into triode, so the output rose as soon as the tail turned on and sae came whenever the latch's threshold met it
("Design failures", "Read access under mismatch on the drawn column"). Its tail is on from the comparator's
arming until sae fires, and off in writes. While it is disarmed, the pfet that holds its output high feeds the
mirror's diode through the pair, whose gates sit on the low precharged rbl and rref: about 43 uA at tt, which the
supply row carries ("Supply current by block"); a foot switch that cut it fired sae early.

rbl and rref carry what the drawn column's bitlines carry: 44 fF of wire and the 13 fF of the SA's latch node
behind its input switch (57 fF each), and the replica cells and dummies have the drawn cell's storage-node wire
(2.1 to 2.5 fF), so the replica slows down with the real bitlines (D3). The step is 2.3 um of MIM, and 1.33 um
more where the kick is off (be = 0), because without the kick the bitlines part more slowly against rbl. The
step sets the trade between read access and the bitline difference at sae; on the drawn column the locked read
access is kept and the difference stays under the project's 65 mV ("Design failures", "Read access against the
bitline difference at sae on the drawn column: three attempts").

## The sense amplifier

nyq_sa is a pfet latch whose nodes a and b follow the bitlines through two minimum nfet switches while sae is
low. sae opens the switches two stages before the latch's tail turns on, so the latch's own swing never reaches
the floating bitlines: the kickback of a pfet input pair gave about +-50 mV of systematic offset that depended
on the data (D2). The cross-coupled pfets (8/0.3 um) take the decision; the cross-coupled nfets (1/0.3 um, one
finger each) join it as a and b pass their threshold, early at ff, 125 C. The kit's mismatch of a narrow,
minimum-length nfet is far above its area's share: drawn as 0.5/0.15 fingers the nfets set most of the offset at
ff, 125 C. They are no wider either, as a and b are bitline load while sae is low, and a wider nfet lost writes
at fs, 1.62 V, -40 C ("Design failures", "SA offset at ff_hot: the nfet pair's narrow fingers"). A static SR
latch after it holds dout, so only the next sae changes it.

## Margins under mismatch

The margins bench (scripts/gen_benches.py, benches/margins.sp) runs one column with the real sequencer, row
decoder and supply detector, and holds sae low so that every read row pulse lasts until clk falls: the longest a
read can ever last, as when the replica fails. It writes 1, reads, writes 0, reads, writes 1.

- The read-disturb margin is the smallest separation, during the reads, of the pair that a read pulls toward a
  flip (Q2 - Qb storing 1). The cell keeps its state as long as that pair has not crossed, so the separation in
  volts is how far the read is from losing the bit.
- The write margin is the time left between the pair crossing and the row line falling, in nanoseconds. The
  flip must happen inside the row pulse, which the sequencer times for itself, so the time left is the margin
  that mismatch, a slower corner or extra wiring can use up.

## Hold margin and critical charge

The hold noise margin of a pair is the largest DC voltage that, applied in series at every gate the pair's two
nodes drive, in the polarity that pushes toward a flip, leaves the cell in its state. benches/hnm.tcl copies the
cell with those gates moved onto nets of their own, sets the state by .nodeset and checks it on all four nodes
at 0 V, then sweeps the noise voltage in 2 mV steps; the figure is the last voltage before any node crosses
VDD/2, the lower of the two pairs, one mismatch sample a run.

The qcrit bench strikes one storage node at a time with a double-exponential current (200 ps fall, 50 ps rise)
while the column is held by its own precharge and the row by the decoder's own driver, because a strike's
restoring current bumps those shared lines. A flip is any of the four nodes on the wrong side of VDD/2 2.5 ns after
the strike or 1.5 ns after a following read. Each of the eight 8T cases (four nodes, two stored values) and the four 6T
cases is bisected with a fixed count of steps to 1 % of its own Qcrit, and the ratio takes the 8T's highest
surviving charge over the 6T's lowest flipping charge. Once the column is drawn, the bench runs both the
extracted column and the schematic with its estimated wire loads, and reports the lower ratio.

## Power and the supply row

The supply row is judged at tt with reads and writes alternating at 50 MHz and every write flipping all 8 bits.
"Supply current by block" tabulates the charge a cycle by block.
