# Supply current by block

The supply row is judged at tt (1.8 V, 27 C) with reads and writes alternating at 50 MHz, every write flipping
all 8 bits of a word (the supply bench). The split below runs the same bench on a copy of the macro whose blocks
each have their own supply source, and averages each source's current over the same four cycles. One
microampere is 20 fC a cycle.

On the schematic (columns without wire), the split runs were scratch copies of benches/supply.sp run by hand
with ngspice at tt, the same models and stimulus, not the signoff run, so their totals differ from the supply
row's figure by a few microamperes:

| block | first landing (cells of commit b0558e1) | supply detector and clamp, kick on at tt | kick off at tt |
|---|---|---|---|
| sequencer (nyq_seq) | 34.3 uA | 34.1 uA | 32.6 uA |
| row decoder (nyq_dec) | 6.2 uA | 6.3 uA | 6.7 uA |
| replica (nyq_rep) | 16.0 uA | 15.9 uA | 17.4 uA |
| kick enable (nyq_kdet) | | 1.6 uA | 1.8 uA |
| precharge, kick, clamp (8 x nyq_pre) | 98.3 uA (whole column periphery) | 55.9 uA | 25.5 uA |
| write drivers (8 x nyq_wdrv) | | 32.8 uA | 32.9 uA |
| sense amplifiers (8 x nyq_sa) | | 27.8 uA | 28.6 uA |
| array (vdda, 128 cells) | 44.6 uA | 34.5 uA | 35.7 uA |
| total | 199.4 uA | 209.0 uA | 181.1 uA |

On the drawn column (extracted, the macro's other blocks on the schematic), by `python3 scripts/supply_split.py`
at tt, which writes build/supply_split and runs it through signoff (one run, circuits of commit 28da065; both
writes seen). It splits the column's periphery from its array only:

| block | drawn column |
|---|---|
| sequencer (nyq_seq) | 56.4 uA |
| row decoder (nyq_dec) | 8.3 uA |
| replica (nyq_rep) | 20.6 uA |
| kick enable (nyq_kdet) | 2.0 uA |
| precharge, kick, clamp, write drivers and SAs (8 columns) | 164.7 uA |
| array (vdda, 128 cells) | 49.5 uA |
| total | 301.4 uA |

The drawn column doubles the periphery's share: its bitlines carry about twice the schematic's capacitance
(44 fF of wire, the SAs' latch nodes behind their input switches, the cells' storage-node wire), and the write
drive lifts one of them to vdd - Vtn on every write, after which the precharge returns it to ground. The
sequencer's longer write row pulse (four clkdlybuf4s50_1) adds half-select current in the array and the
sequencer's own. The supply row stays missed (signoff/pending).

What moved it:

- The kick is the largest single item a column can save. Its driver swings two 14 fF capacitors through the full
  supply on every access, about 3 uA a column, and the clamp's gate takes another 1 uA. At tt the clamp took most
  of that kick back anyway, so we retargeted the supply detector to cut the kick at 1.8 V and 27 C (nyq_kdet,
  about 1.7 V at 27 C): 30 uA less.
- The clamp's bias (a pfet diode and six long nfets, 1.1 uA a column) is switched off by be when the kick is off.
- The write drive lifts a whole bitline to vdd - Vtn on every write, and the SAs fire on every read; both are
  the price of the read and write schemes.

The same split on commit e200560 (one run of `python3 scripts/supply_split.py --corner tt`), after the replica's
comparator was redrawn for gain and matching ("Design failures", "Read access under mismatch on the drawn
column"): sequencer 57.3 uA, decoder 8.3 uA, replica 63.6 uA, kick enable 2.0 uA, column periphery 180.8 uA,
array 54.3 uA; 366.3 uA in all, as the CI run of that commit gave. The replica's 43 uA more is static: while the
comparator is disarmed, the pfet that holds its output high feeds the mirror's diode through the input pair,
whose gates sit on the low precharged rbl and rref. A foot switch under the mirror cut it to 22.7 uA but fired
sae early (not kept). The periphery took 16 uA more (180.8 against 164.7 uA), not split further.

A fifth clkdlybuf4s50_1 in the write row pulse (rtl/nyq_seq.sv, N_WR = 5), which the write margins at ff_hot and
fs_cold need ("Design failures", "Cell margins under mismatch on the drawn column", attempt 4): the supply bench at
tt gave 382.6 uA against 366.3 uA with four (`signoff sim signoff/nyaqore.toml supply --corner tt`, working tree of
443a341 with N_WR = 5, and commit 443a341), 16.3 uA more: each write holds its driven bitline up one delay cell
longer under the half-selected cells. Not split by block.

The split on the final design (one run of `python3 scripts/supply_split.py --corner tt`, circuits of commit 81468b4,
the SA's nfet pair at 1/0.3 and five delay cells in the write row pulse): sequencer 58.7 uA, decoder 8.2 uA,
replica 62.7 uA, kick enable 2.0 uA, column periphery 178.4 uA, array 73.4 uA; 383.4 uA in all, as the CI run of
that commit gave (382.6 uA with the pair's old fingers). Against the split of e200560 the array took 19 uA more,
the fifth delay cell's longer bitline lift under the half-selected cells.
