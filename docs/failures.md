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

## 4. The 2.0 V device limit is broken at 1.98 V (design review R14, second round case 5)

Seen: the kick is capacitive, so its depth grows with the supply: at ff_hot (1.98 V) the bitlines go to about
-0.25 V, and a cell storing 1 then has 2.2 V or more from its raised node (1.98 V) to the bitline at its
read nfet's source.
Cause: no circuit limits the kick against the supply; a kick that shrinks as the supply rises needs a reference
that the macro does not have yet.
Status: open. The pattern and access benches print the largest such voltage (vdev_max_v); the item stays in
signoff/pending until a supply-tracking kick or clamp is designed (second issue).

## 5. Qcrit ratio under the limit with the first-cut pull-ups

Seen: the qcrit bench at tt gave a ratio of 1.327 and at ss_hot 1.355 (limit 1.5): the lowest 8T case is q
storing 1 struck down (and its mirror q2b storing 0), 32.8 fC at tt against the 6T's lowest of 24.5 fC.
Cause: q is restored by MP1 alone (0.84/0.3), a long, weak pfet chosen for standby.
Fix: MP1/MP3 1.68/0.3 (from 0.84/0.3): the q-storing-1 case rose to 54.0 fC at tt (`make qcrit NODE=Q BIT=1`
on a copy of the cells with the new width), above the other cases; the column decks still wrote and read at all
five corners and ss, 1.62 V, -40 C. The whole bench at every corner is in signoff/pending until run.
