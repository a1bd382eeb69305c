# Supply current by block

The supply row is judged at tt (1.8 V, 27 C) with reads and writes alternating at 50 MHz, every write flipping
all 8 bits of a word (the supply bench). To see where the charge goes we ran the same bench on a copy of the
macro whose blocks each have their own supply source, and averaged each source's current over the same four
cycles. One microampere is 20 fC a cycle.

The split runs are scratch copies of benches/supply.sp (ngspice by hand at tt, the same models and stimulus),
not the signoff run, so their totals differ from the supply row's figure by a few microamperes.

| block | first landing (cells of commit b0558e1) | supply detector and clamp, kick on at tt | kick off at tt | CI run |
|---|---|---|---|---|
| sequencer (nyq_seq) | 34.3 uA | 34.1 uA | 32.6 uA | SEQ_CI |
| row decoder (nyq_dec) | 6.2 uA | 6.3 uA | 6.7 uA | DEC_CI |
| replica (nyq_rep) | 16.0 uA | 15.9 uA | 17.4 uA | REP_CI |
| kick enable (nyq_kdet) | | 1.6 uA | 1.8 uA | KDET_CI |
| precharge, kick, clamp (8 x nyq_pre) | 98.3 uA (whole column periphery) | 55.9 uA | 25.5 uA | PRE_CI |
| write drivers (8 x nyq_wdrv) | | 32.8 uA | 32.9 uA | WD_CI |
| sense amplifiers (8 x nyq_sa) | | 27.8 uA | 28.6 uA | SA_CI |
| array (vdda, 128 cells) | 44.6 uA | 34.5 uA | 35.7 uA | ARRAY_CI |
| total | 199.4 uA | 209.0 uA | 181.1 uA | TOTAL_CI |

What moved it:

- The kick is the largest single item a column can save. Its driver swings two 14 fF capacitors through the full
  supply on every access, about 3 uA a column, and the clamp's gate takes another 1 uA. At tt the clamp took most
  of that kick back anyway, so we retargeted the supply detector to cut the kick at 1.8 V and 27 C (nyq_kdet,
  about 1.7 V at 27 C): 30 uA less.
- The clamp's bias (a pfet diode and six long nfets, 1.1 uA a column) is switched off by be when the kick is off.
- The write drive lifts a whole bitline to vdd - Vtn on every write, and the SAs fire on every read; both are
  the price of the read and write schemes.
