# Design review findings and what covers them

The findings of the design review of the plan (R1 to R14) and of its second round (cases 1 to 5, reviewed on the
plan and the specification without simulation), each with the test or run that covers it in this project, or
the later issue it belongs to. "Covered" below means the named bench or run exercises the case; whether its
figure meets the limit is in the README's table and in signoff/pending.

| # | finding, in short | covered by | state |
|---|---|---|---|
| R1 | Read path through pfets gave no read current at ss, 1.62 V, -40 C | Rewired cell (nfet read path) and kick; read current at every corner in doc/kit-numbers.md (`scripts/kit_numbers.sh`); `access` at ss_hot -40 and 125 C; `pattern` at sf_cold and fs_cold | benches run in `signoff run`; figures in the README table |
| R2 | Precharge rising as the row line falls reverted writes | Sequencer: pre rises T_PRE after wle falls in a write, wen after pre (rtl/nyq_seq.sv; benches/seq_check.sp measures T_PRE); `pattern` write hammer at every corner | run in `signoff run` |
| R3 | Write contention through the whole row pulse broke the supply limit | Self-timed write row pulse (T_WR, clk fall as timeout); write scheme with the rising side driven, so contention is short; `supply` with every write flipping all 8 bits | run in `signoff run` at tt |
| R4 | Replica cells disturbed, replica bitline under any logic threshold | nyq_rep: strapped replica cells, comparator against 0 V on the replica bitline; clk fall ends wle if sae never comes (benches/seq_check.sp, read with no sae); `access` prints replica swing and sae time | the planted fault that kills the replica is not built yet: signoff/pending row `fault_dead_replica` |
| R5 | End of a read: pre would ground the bitlines while the SA decides | nyq_sa output latch holds dout; pre rises at clk fall; sae ignored in writes by the sequencer | `access` and `pattern` reads |
| R6 | No reset; reads ended only by sae | rst input (asynchronous, holds pre = 1, wle = wen = 0); `pattern` starts from rst and reads from its first cycles; benches/seq_check.sp | the sequencer's RTL bench is the third issue's |
| R7 | Flip judged on one pair; contradicting size rules | qcrit bench: all eight node and value cases, flip on any of the four nodes 5 ns after the strike or after a following read; Tcl test with a known threshold (tests/qcrit.test) | run in `signoff run`; `make test-tcl` |
| R8 | Hold margin by DC sweep from a fallback operating point | hnm bench: .nodeset state checked at Vn = 0 on all four nodes, series gate sources, flip judged on four nodes | run in `signoff run`, 30 samples a corner |
| R9 | Minimum-length pfets leak 4.5 uA at ff_hot | Off current per um against L in doc/kit-numbers.md; cell pfets L >= 0.3 um; `standby` at ff_hot | run in `signoff run` |
| R10 | A large SA input pair loads the bitline | nyq_sa pair 8/0.3 (5.4 mV from the pair alone; each bitline sees about 4.9 fF while sae = 0); the replica bitline carries a copy of the SA; `offset` (40 samples: 7.85 mV sigma, limit 8) and `access` (bitline difference at sae, dv_sae_min_mv) | run in `signoff run`; the offset margin is thin (second issue) |
| R11 | Sequencer budget too small for a kit flop and buffer | Budget re-split to 1.1 ns; `access` prints clk to wle, wle to row line, row line to sae, sae to dout | clk to wle is about 1.5 ns at ss, 1.62 V, -40 C in benches/seq_check.sp: over its 1.1 ns share (signoff/pending) |
| R12 | vdda called a retention supply | vdda only feeds the cells, so benches measure their current (`standby` measures I(vdda)) | done |
| R13 | Strike current bumps the shared row line or bitline | qcrit deck holds rows with nyq_dec's real row driver (wle = 0) and bitlines with the column's own precharge | run in `signoff run` |
| R14 | The kick at 1.98 V puts more than 2.0 V across a device | `pattern` (at ff_hot, 1.98 V) and `access` print vdev_max_v | open: no supply-tracking kick yet (doc/failures.md, signoff/pending row `device_stress`) |

## Second round of the review (cases 1 to 5)

The issue that brought these cases asked for them in a reStructuredText page; the project keeps its review
findings in this one file, so they are here.

| case | finding, in own words | what was done | state |
|---|---|---|---|
| 1 | The kick depends on the column's data (cells storing 1 tie qb to bl, cells storing 0 tie q2 to blb), so a column of all ones starts a read with blb well below bl and misreads | nyq_pre shorts bl to blb through an equaliser from idle through the kick step, releasing it three inverter delays after kick, before the row line rises; the replica bitline carries dummies that all tie their 0 node to it (the heaviest bitline); `pattern`'s hammer reads columns of all ones and all zeros with one odd bit | fixed (the hammer's figure shows it at each corner run) |
| 2 | The write driver cannot hold a bitline at the kicked level, and without the kick nothing flows at ss, 1.62 V, -40 C | nyq_wdrv now takes kick (and pre): it drives the rising side high and kicks the floating falling side further down through a capacitor on its own drive node; column decks wrote at all five corners and at ss, 1.62 V, -40 C | fixed in the column decks; a pattern row at ss, 1.62 V, -40 C is not a locked corner: project row pending (`pattern_ss_cold`) |
| 3 | A bisection to 1 % of a 12x bound, reporting the lowest charge that flipped, can round 1.41 up to 1.5 | The qcrit bench bisects each case to 1 % of its own Qcrit with a fixed step count, and forms the ratio from the 8T's highest surviving charge over the 6T's lowest flipping charge; tests/qcrit.test has the 1.41 case | fixed |
| 4 | Read stability and write margin are never run with device mismatch | Not built yet: a fixed-seed mismatch bench of read disturb and write margin with the real line drivers | still open, listed (signoff/pending row `cell_margins_mismatch`) |
| 5 | The kick at 1.98 V breaks the 2.0 V device limit | `pattern` and `access` print vdev_max_v; no supply-tracking kick yet | still open, listed (signoff/pending row `device_stress`) |
