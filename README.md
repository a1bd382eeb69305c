# Nyaqore

Nyaqore is a 128-bit (16 words x 8 bits) soft-error-robust SRAM macro on SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 125 C), for register files and small caches at ground level. Each bit is an 8T-SER cell that spreads its
value over four storage nodes (Q, Qb, Q2, Q2b), sized so that no node and no stored value flips below 1.5 times
the critical charge of a plain 6T cell in the same kit. The macro is hand-written SPICE on nfet_01v8 and
pfet_01v8, with a SystemVerilog sequencer mapped onto sky130_fd_sc_hd.

## Block diagram

```
 clk cs we rst --> nyq_seq (rtl/nyq_seq.sv on sky130_fd_sc_hd) --- pre, kick, wen, wle ----------+
                     ^ sae                                                                       |
 a[3:0] ---------> nyq_dec (2+2 predecode, NAND3, row drivers) --- wl[15:0] ---+                 |
                                                                               v                 v
 din[7:0] -------> 8 x nyq_col: 16 x nyq_cell8t (on vdda), nyq_pre (precharge to 0 V, kick to about -0.2 V,
 dout[7:0] <------           equaliser), nyq_wdrv (drives the rising side, kicks the falling side),
                             nyq_sa (PMOS-input StrongARM and output latch)
                   nyq_rep: replica row, strapped replica cells on a replica bitline, comparator --> sae
```

Blocks, one file each under `cells/`: nyq_cell8t, nyq_pre, nyq_wdrv, nyq_sa, nyq_col, nyq_dec, nyq_rep,
nyq_macro, and ref_6t (the fixed 6T reference). The sequencer is `rtl/nyq_seq.sv`.

Two blocks have ports beyond the plan's (architecture, section 2): `nyq_wdrv bl blb we din pre kick vdd vss`
(it drives only while pre is low and starts after the kick, so it never fights the precharge or the
equaliser) and `nyq_rep wle pre kick wen sae vdd vss` (its replica row stays low in a write, so sae fires in reads
only and dout holds the last read).

## Results

Run: `.ci/run` on a clean clone of commit b0558e1 (2026-12-25; `signoff run signoff/nyaqore.toml`, signoff
1.6c, its spec check 1199 s on 8 cores), verdict SIGNOFF OPEN; this is its `spec/table.md`. Later commits changed
only the Tcl benches' ngspice runner and documents; `.ci/run` on a clean clone of commit 6452957 gave the same
table (spec check 1213 s, SIGNOFF OPEN, 34 passed, 0 failed). Every figure is on the schematic: the column is not
drawn yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written to all 128 bits and read back correct | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Lowest Qcrit over Q, Qb, Q2, Q2b and both stored values, schematic and extracted, over the 6T reference's lowest | at least 1.5 | 1.775 | x | ff_hot | 1.775 | 2.185 | met on the schematic |
| Read access, clock edge to sense output, slow corner at 1.62 V | at most 5 | 4.5504 | ns | ss_hot temp=-40 | 3.1294 | 4.5504 | met on the schematic |
| Sense amplifier input offset sigma, untrimmed, fixed-seed mismatch | at most 8 | 7.851 | mV | tt, sigma of 40 samples | 7.851 | 7.851 | met on the schematic |
| Hold noise margin of both latch pairs, mean minus 3 sigma, at 1.62 V | at least 200 | 663.49 | mV | sf_cold vdd=1.62, 3sigma of 30 samples | 663.49 | 869.47 | met on the schematic |
| Array standby current | at most 2 | 0.051565 | uA | ff_hot | 0.051565 | 0.051565 | met on the schematic |
| Supply current, alternating reads and writes at 50 MHz | at most 150 | 191.01 | uA | tt | 191.01 | 191.01 | missed on the schematic |
| Behavioural model's read access time against the transistors | at most 15 |  | % |  |  |  | not measured |
| Strikes on Q2 and Q2b flip nothing up to ten times the 6T Qcrit | at least 10 | 1.775 | x | ff_hot | 1.775 | 2.185 | missed on the schematic (stretch) |
| Checkerboard and its inverse over all 128 bits, read back correct at the typical corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Write hammer (architecture section 8): one word written eight times against its columns' data, then all 128 bits read back; the columns hold all ones or all zeros but one bit (design review, second round, case 1) | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| Largest voltage across any two terminals of a device, kick included, as the pattern bench measures it (design review R14, second round case 5) | at most 2 | 2.3682 | V | ff_hot | 1.9993 | 2.3682 | missed on the schematic |

Other figures of the same run:
- read access at ss, 1.62 V, -40 C (access bench): clk to wle 1.54 ns, wle to row line 0.36 ns, row line to sae
  1.86 ns, sae to dout 0.79 ns; bitline difference at sae 99 mV in the slowest read (a 0 into a bitline that 15
  cells storing 1 load); bitlines kicked to -209 mV, the replica bitline to -180 mV and moved 237 mV by sae.
  At 125 C: 3.13 ns, 141 mV.
- Qcrit ratio by corner (qcrit bench): tt 2.185, ss_hot 1.85, ff_hot 1.775, sf_cold 2.096, fs_cold 1.863; the
  6T's lowest Qcrit 24.5, 18.1, 35.1, 15.8 and 22.3 fC there. The cell's symmetry makes q2_ratio equal ratio.
- The pattern and hammer rows hold at all five corners (256 and 128 bits at each).

## Commands

Set-up on a fresh machine is done by these two commands (they need the machine's EDA tools, `PDK_ROOT` with
sky130A, and `signoff`):

    make pattern        # the main job: the whole macro, checkerboard, inverse and write hammer (VIEW=schematic, CORNER=tt; CORNER=all for every corner)
    make test           # the tests: the Tcl tests, then `signoff run signoff/nyaqore.toml`

Others: `make qcrit NODE=Q2b BIT=1 CORNER=ss TEMP=-40` (one Qcrit case beside the 6T), `make test-tcl`,
`make seq-check` (sequencer and decoder deck), `make kit-numbers`. `make pattern VIEW=extracted`, `make column`,
`make upset-map` and `make model` say that their part is not built yet and exit non-zero.

## Sign-off

The project needs `signoff`, a tool that judges what the project has built against the specification's locked
limits (`signoff/nyaqore.limits.toml`, included by `signoff/nyaqore.toml`). Its last line is the verdict: only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of what is not met yet,
`signoff/pending`, which CI prints. `.ci/run` runs `make test` with an empty HOME and ends with a count of passed
and failed Tcl tests and configurations.

## Documents

- `docs/kit-numbers.md`: the kit's read and off currents that set the kick and the lengths, and the compute time.
- `docs/review.md`: the design review's findings, each with the test or run that covers it.
- `docs/failures.md`: each design failure met, with its cause and fix.
