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

RESULTS_TABLE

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
