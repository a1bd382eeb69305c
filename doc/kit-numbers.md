# Kit numbers

Numbers of the kit that set the kick, the off-path lengths and the compute budget (design
review R1 and R9). Every table names the run that made it.

## Read current into the bitline and the lifted 0 node (R1)

Run: `scripts/kit_numbers.sh` (decks `benches/kit/iread.sp`), at commit 8b65f1a, on the first-cut cell of that
commit (MN2/MN4 0.64/0.15, MP2/MP4 0.42/0.3, MP1/MP3 0.84/0.3, MN1/MN3 0.42/0.15). One cell storing 1, both
bitlines held at the level named, the row line raised to VDD; read 0.25 ns after the row line is up: the current
into blb and the lifted level of q2b. Held bitlines make this the start of a write as well, so it is read early.

| corner | VDD | bitline 0 V | -0.1 V | -0.2 V | -0.3 V | q2b at 0 / -0.1 / -0.2 / -0.3 V |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.80 | 13.9 uA | 20.9 uA | 28.9 uA | 37.8 uA | 0.82 / 0.75 / 0.67 / 0.59 V |
| tt, 27 C | 1.62 | 6.07 uA | 11.4 uA | 18.0 uA | 25.7 uA | |
| ss, 125 C (ss_hot) | 1.62 | 5.11 uA | 9.71 uA | 15.2 uA | 21.5 uA | |
| ss, -40 C | 1.62 | 0.64 uA | 3.44 uA | 8.46 uA | 15.0 uA | |
| ff, 125 C | 1.62 | 16.0 uA | 22.7 uA | 30.2 uA | 38.3 uA | |
| sf, -40 C (sf_cold) | 1.62 | 11.5 uA | 16.7 uA | 22.1 uA | 28.3 uA | |
| fs, -40 C (fs_cold) | 1.62 | 0.10 uA | 1.30 uA | 6.02 uA | 13.4 uA | |

What they set:
- Without a kick the read current at ss and fs, 1.62 V, -40 C is under 1 uA: the kick is needed, as R1 found.
  At -0.2 V the weakest corner (fs_cold) gives 6 uA, at -0.3 V 13 uA.
- The 0 node q2 dips while the bitline is held low (0.99 V at sf_cold, -0.2 V): a read is a weak write.
- The kick that the access budget needs at ss, 1.62 V, -40 C (about 9 uA into some 70 fF for 65 mV in under
  1 ns) is -0.2 V, which at 1.62 V keeps VDD plus the kick within the 2.0 V stress rule (1.82 V). At 1.98 V the
  same capacitive kick grows with the supply and breaks the rule: see "Design failures" and signoff/pending.
- The cell was resized afterwards for the write at fs_cold and for Qcrit ("Design failures"); its numbers follow.

The same run on the resized cell (MN2/MN4 1.2/0.15, MP2/MP4 0.42/0.5, MP1/MP3 1.68/0.3, MN1/MN3 0.42/0.15):
`scripts/kit_numbers.sh` on the cell of commit 98f6245 (its devices unchanged up to commit 6452957, which added these numbers). Current into blb, and q2b / q2 (the lifted 0 node and the node
that feeds the read current) with the bitlines at -0.2 V:

| corner | VDD | bitline 0 V | -0.1 V | -0.2 V | -0.3 V | q2b / q2 at -0.2 V |
|---|---|---|---|---|---|---|
| tt, 27 C | 1.80 | 14.3 uA | 20.9 uA | 27.9 uA | 34.9 uA | 0.60 / 1.02 V |
| tt, 27 C | 1.62 | 7.16 uA | 11.9 uA | 17.9 uA | 24.5 uA | 0.55 / 1.10 V |
| ss, 125 C (ss_hot) | 1.62 | 6.63 uA | 11.0 uA | 16.1 uA | 21.9 uA | 0.54 / 1.12 V |
| ss, -40 C | 1.62 | 1.65 uA | 5.16 uA | 9.79 uA | 16.0 uA | 0.57 / 1.36 V |
| ff, 125 C | 1.62 | 14.5 uA | 20.1 uA | 26.2 uA | 32.2 uA | 0.54 / 0.84 V |
| sf, -40 C (sf_cold) | 1.62 | 10.6 uA | 13.4 uA | 16.9 uA | 21.9 uA | 0.54 / 0.63 V |
| fs, -40 C (fs_cold) | 1.62 | 0.30 uA | 2.70 uA | 7.97 uA | 15.1 uA | 0.57 / 1.47 V |

With a held bitline, q2 at sf_cold falls to 0.63 V at -0.2 V (at that corner MN4 is strong against MP4, as the
read currents show): a held bitline is the start of a write, which is why a read lets the bitlines float.

## Off current at ff_hot (R9)

Run: `scripts/kit_numbers.sh` (deck `benches/kit/ioff.sp`), at commit 8b65f1a. ff, 1.98 V, 125 C, W = 1 um,
full drain voltage, gate tied to source. nA per um of width.

| L (um) | 0.15 | 0.18 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.5 |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.22 | 0.038 | 0.028 | 0.031 | 0.038 | 0.044 | 0.047 | 0.044 |
| pfet_01v8 | 224 | 8.2 | 1.16 | 0.043 | 0.018 | 0.016 | 0.015 | 0.015 |

What they set: every pfet of the cell has L of at least 0.3 um (a 0.15 um pfet leaks four orders of magnitude
more); the nfets stay at 0.15 um, where their off current is already small. A held cell has two nfets and two
pfets off; at these lengths the array's off current is far under the 2 uA limit (the standby bench gives the
figure).

## Wall time of one full-macro pattern run

Run: `signoff sim signoff/nyaqore.toml pattern --corner tt` on the design of commit 4672b9c (only comments changed
there after the run started), one ngspice thread,
started 06:00:19 and its log last written 06:12:14 (run folder timestamps): 11 min 55 s, while the machine's
other core ran other benches for part of it. 104 cycles of 20 ns (2.09 us) on the whole macro (about 2,500
transistors and the sequencer's kit cells). About 100 s of it is ngspice expanding the kit's model subcircuits.

What it sets: the deck limits ngspice's largest step to 1 ns (`tran 20p ... 0 1n`). Without that limit ngspice
kept its step under the 20 ps print step, and four cycles took 138 s of analysis against 18 s with it (same
results, bits_correct 16 of 16, scratch runs of the same deck cut to four cycles); the whole bench would have
taken close to an hour a corner. A full `signoff run` runs pattern at five corners beside the other benches; the
README names the run and its time. The machine here has 2 cores, not the 8 of the plan's compute budget.
