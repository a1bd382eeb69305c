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

Every run below is on the schematic (the column's wire estimate left out), one nominal sample.

## Column, cell margins and hold margin

Run: `signoff sim benches/crossings/crossings.toml column margins bias hnm --samples 0 -j 3`, on the circuits
of commit c8815d6.

| crossing | column bench bits | dv at sae (column bench) | kicked bitline | read-disturb margin | write margin | hold margin |
|---|---|---|---|---|---|---|
| ss_cold | 4 of 4 | 84.7 mV | -223 mV | 1279 mV | 1.19 ns | 809 mV |
| ff_low_hot | 4 of 4 | 142.0 mV | 0.6 mV | 1117 mV | 0.58 ns | 742 mV |
| ss_lowcap_hot | 4 of 4 | 62.1 mV | -0.9 mV | 1178 mV | 0.56 ns | 762 mV |
| ss_lowcap_cold | 4 of 4 | 78.0 mV | -194 mV | 1404 mV | 1.05 ns | 809 mV |
| ff_highcap_hot | 4 of 4 | 280.2 mV | 0.8 mV | 629 mV | 0.44 ns | 801 mV |

Every block worked at every crossing. The column bench's difference at sae is taken at a fixed sae time (its
own stimulus), not the replica's, so it shows the bitlines' speed rather than a sensing margin; the sensing
margin is the access bench's dv_sae_min_mv below.

BIAS_AND_LATER
