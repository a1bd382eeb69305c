# Crossing runs

The locked corners pair slow transistors with a hot die and high parasitics, and fast ones with high supply. The
specification's ranges allow other pairings, so each block's shortest bench was run once, outside CI, at these
crossings, with the configuration benches/crossings/crossings.toml (the project's cells and benches, these
corners, no rows):

| crossing | process | supply | temperature | resistors and MIM capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | typical |
| ff_low_hot | ff | 1.62 V | 125 C | low |
| ss_lowcap_hot | ss | 1.62 V | 125 C | low (opposite to the slow transistors) |
| ss_lowcap_cold | ss | 1.62 V | -40 C | low (opposite to the slow transistors) |
| ff_highcap_hot | ff | 1.98 V | 125 C | high (opposite to the fast transistors) |

Every run below is one nominal sample (no mismatch) on the drawn column's extracted netlist with the other
blocks' schematics, as CI judges them, on the circuits of commit 28da065 (layout of 0bd68d9), except the hold
margin, rerun after its bench learned to carve the drawn cell out of the extracted column.

## Column, cell margins, kick enables, read path and hold margin

Runs: `signoff sim benches/crossings/crossings.toml column margins bias hnm access offset -j 4` and, for the hold
margin, `signoff sim benches/crossings/crossings.toml hnm -j 3`.

| crossing | column bench bits | kicked bitline | read-disturb margin | write margin | be, bw | read access | dv at sae | hold margin |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 4 of 4 | -161 mV | 1492 mV | 1.81 ns | on, on | 4.46 ns | 39.5 mV | 809 mV |
| ff_low_hot | 4 of 4 | -7 mV | 1204 mV | 1.09 ns | off, on | 2.29 ns | 34.0 mV | 742 mV |
| ss_lowcap_hot | 4 of 4 | -6 mV | 1430 mV | 0.82 ns | off, on | 3.57 ns | 23.0 mV | 762 mV |
| ss_lowcap_cold | 4 of 4 | -154 mV | 1560 mV | 1.68 ns | on, on | 4.25 ns | 29.9 mV | 809 mV |
| ff_highcap_hot | 4 of 4 | -3 mV | 845 mV | 0.63 ns | off, off | 1.64 ns | 55.4 mV | 801 mV |

The access bench read all 16 bits at every crossing, and its largest voltage across a device stayed at or under
1.99 V. The bias bench settled before the supply ramp ended at every crossing. The column bench's kicked
bitline is taken at its own fixed stimulus.

The bitline difference at sae is under the project's 65 mV at every crossing (as at the locked corners:
signoff/pending, dv_sae_min_mv), and least, 23 mV, with slow transistors and low MIM capacitors at 125 C: the
replica's trip step is a MIM capacitor, and at the low MIM corner it is smaller while the bitlines' wire is not.
The SA's floating-bitline offset with no mismatch was +8.7 and +9.0 mV (the two data patterns) at that crossing,
+8.7 and +8.8 mV at ff_low_hot and +10.6 and +10.8 mV at ff_highcap_hot: the drawn SA has a systematic offset of
about +9 to +11 mV of the same sign for both data, a layout asymmetry. At the cold crossings the offset search
stopped: the SA did not decide within the bench's window at 1.62 V, -40 C ("Design failures", "The SA's
kickback set its offset on floating bitlines"), which the bench reports as a failed run.

## Whole macro at ss, 1.62 V, -40 C

Run: `signoff sim benches/crossings/crossings.toml pattern --corner ss_cold -j 1`, the whole macro with the
extracted column, circuits of commit 28da065: the checkerboard and its inverse read back 256 of 256 bits and the
write hammer 128 of 128; the largest voltage across any device of column 0 was 1.995 V and the lowest bitline
-0.296 V, both inside their limits (2.0 V, -0.3 V) with little to spare: the read kick and the write kick both
act at -40 C.
