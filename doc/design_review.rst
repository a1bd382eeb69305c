Design review
=============

The plan was reviewed before any circuit existed (R1 to R14), looked at again after the cell was rewired
(R13, R14), reviewed a second time on the plan and the specification (S1 to S5), and the first whole-macro
landing was reviewed on its netlists and waveforms (D1 to D8); L1 was found in sign-off. Each row gives the failing case, its severity,
what was done, and the bench or run that covers it. Whether a figure meets its limit is in the README's table
and in ``signoff/pending``. Severity: *high* breaks a locked row or the function, *medium* erodes a margin or a
figure's meaning, *low* is a documentation or coverage gap.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Row line on the pfet sources: no read current at ss, 1.62 V, -40 C.
     - high
     - Cell rewired: row line on the nfet sources of Q and Q2b, bitlines on the other two, read path nfets
       only, negative-bitline kick as read assist.
     - ``access`` at ss_hot, -40 and 125 C; ``pattern`` at sf_cold and fs_cold; "Kit numbers".
   * - R2
     - Precharge rising as the row line falls reverts a write.
     - high
     - The sequencer raises pre a measured delay after wl falls, wen after pre.
     - ``pattern`` write hammer at every corner; ``margins`` write margin; the ``logic`` bench fails any pre
       that rises while a write's row line is high, and the planted fault ``pre_before_row_fall`` (pre taken
       from the head of its delay chain) is caught by it.
   * - R3
     - Write contention through the whole row pulse breaks the supply row.
     - high
     - Self-timed write row pulse; rising side driven through an nfet follower.
     - ``supply`` at tt with every write flipping 8 bits.
   * - R4
     - Replica cells disturbed; replica bitline under any logic threshold, so sae never fires.
     - high
     - Strapped replica cells; a comparator detects the swing; clk fall ends a read whose sae never comes.
     - ``access`` prints the replica swing; benches/seq_check.sp reads with no sae on the transistors; the
       ``logic`` bench's read/write test kills the replica for one read (the model's sae held low) and checks
       that the row pulse ends at clk fall, dout keeps its word and the next reads are right, at the slow,
       typical and fast Liberty (row ``logic_rtl``).
   * - R5
     - pre following wle grounds the bitlines while the SA decides.
     - high
     - The SA's latch holds dout; pre rises at clk fall; the sequencer ignores sae in writes.
     - ``access`` and ``pattern`` reads at every corner.
   * - R6
     - No reset; flops start metastable.
     - high
     - rst input; wle and wen are 0 while clk is low.
     - ``pattern`` starts from rst; benches/seq_check.sp; ``logic``: the reset test on the gate-level netlist
       with SDF at the slow, typical and fast Liberty (benches/logic/reset.sv, no unknown output from reset on).
   * - R7
     - Flip judged on one pair could miss an upset; contradicting size rules.
     - medium
     - A flip is any of the four nodes wrong 2.5 ns after the strike or 1.5 ns after a read; eight cases.
     - ``qcrit``; tests/qcrit.test (known threshold).
   * - R8
     - Hold margin by DC sweep from a fallback operating point.
     - medium
     - .nodeset state checked at Vn = 0 on all four nodes; series gate sources; flip judged on four nodes.
     - ``hnm``, 30 samples at every corner.
   * - R9
     - Minimum-length pfets leak 4.5 uA in the array at ff_hot.
     - high
     - Off current measured per length; every cell pfet at L of 0.3 um or more.
     - ``standby`` at ff_hot; "Kit numbers".
   * - R10
     - A large SA input pair loads the floating bitline.
     - medium
     - Input-isolated SA latch; the replica carries a copy of the SA and the drawn latch node's wire as load.
     - ``offset``; ``access`` (dv_sae_min_mv).
   * - R11
     - A kit flop and buffer take 1.15 ns against the sequencer's 0.8 ns share.
     - medium
     - Budget re-split to 1.1 ns; reads start from clk itself (D5).
     - ``access`` prints clk to wle: 0.92 ns at ss, 1.62 V, -40 C on the extracted column (README).
   * - R12
     - vdda called a retention supply.
     - low
     - Claim dropped; vdda only separates the cells' current.
     - ``standby`` measures I(vdda).
   * - R13
     - A strike's restoring current bumps the shared row line or bitline.
     - medium
     - Qcrit decks hold the lines with the real row driver and precharge.
     - ``qcrit``.
   * - R14
     - The kick at 1.98 V puts more than 2.0 V across a device.
     - high
     - See D4.
     - ``pattern`` (device_stress, bitline_floor) at every corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The kick depends on the column's data, so a column of all ones starts a read unbalanced.
     - high
     - nyq_pre's equaliser shorts bl to blb through the kick and lets go before the row line.
     - ``pattern`` hammer reads columns of all ones and all zeros with one odd bit, every corner.
   * - S2
     - The write driver cannot hold a bitline at the kicked level; without the kick nothing flows cold.
     - high
     - nyq_wdrv drives the rising side and kicks the floating falling side down.
     - ``pattern`` at every corner; ``margins`` write margin with mismatch; the whole macro at ss, 1.62 V,
       -40 C is a crossing run ("Crossing runs").
   * - S3
     - A bisection to 1 % of a 12x bound can round 1.41 up to 1.5.
     - high
     - Each case bisected to 1 % of its own Qcrit; the ratio uses the 8T's highest surviving charge over the
       6T's lowest flipping charge.
     - tests/qcrit.test holds the 1.41 case.
   * - S4
     - Read-disturb and write margins never run with mismatch.
     - high
     - ``margins`` bench: the selected cell with the real sequencer, row driver, precharge, kick, clamp and
       write driver; the read row pulse held to clk fall (the longest a read can have); a 20 ps step cap,
       where 0.2 ns misread the read margin at sf_cold and the write pulse (Design failures, "Bench figures
       that moved with the simulator's step cap", "Cell margins under mismatch on the drawn column").
     - Rows read_disturb_margin and write_margin (mean - 3 sigma above zero) and their _4sigma rows (sigma
       over mean at most 0.25, so mean - 4 sigma above zero), 10 fixed-seed samples, every corner, extracted
       column.
   * - S5
     - The kick at 1.98 V breaks the 2.0 V device limit.
     - high
     - See D4.
     - Rows device_stress and bitline_floor.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - The replica comparator's trip has 48 mV sigma at ss, -40 C; one sigma late gives 5.25 ns.
     - high
     - Comparator pair 2/0.5 um on a 1/1 um mirror, rbl against rref (Design failures, "Replica comparator
       offset of 48 mV sigma"); that pair sat in triode under a 4 um tail, 18 mV of trip sigma, so it became an
       8/0.5 pair on a 4/1 mirror and a 1 um tail, rbl on the output side: 4.7 mV, and row line to sae 1.66 to
       1.91 ns over 20 samples (Design failures, "Read access under mismatch on the drawn column"). The SAs'
       offset against the weakest cells is left, and the new comparator draws about 43 uA at tt while
       disarmed (its output's hold feeds the mirror through the pair; row supply).
     - Rows access_mismatch and access_data_mismatch: ``access`` at ss_hot, -40 C, 20 fixed-seed samples.
   * - D2
     - With floating bitlines, the SA's kickback gives about 50 mV of systematic offset against the slowest
       read.
     - high
     - Input-isolated pfet latch (Design failures, "The SA's kickback set its offset on floating bitlines").
     - ``offset`` on the column's own bitlines, both data patterns; a row on the offset's magnitude.
   * - D3
     - Nothing judges the bitline difference at sae; the replica keeps its own estimated load.
     - high
     - The replica's pair is the column's own nyq_pre; rbl and rref carry the drawn column's bitline and SA-node
       wire (57 fF) and the drawn cell's storage-node wire; the trip step is larger where the kick is off.
     - Rows dv_sae_min_mv (``access`` at all five corners) and dv_sae_min_mv_cold (ss, 1.62 V, -40 C), on
       the extracted column.
   * - D4
     - The kick grows with the supply: -0.39 V on the bitlines and 2.37 V across a device at ff_hot.
     - high
     - A supply detector (nyq_kdet) cuts the read kick (be) and, at a higher threshold, the write kick (bw)
       where a hot, high supply would stress the devices, and a clamp biased one pfet threshold under the
       supply grades the read kick in between; release-charge dummies take back the switches' channel charge.
       At -40 C a write of the value a cell already holds adds the whole write kick to the read kick's level
       (Design failures, "Lowest bitline at sf_cold on the drawn column").
       Open: with the kicks off, fast edges at 1.98 V still couple the SA's latch nodes and the cells' storage
       nodes past the rails (2.20 V at ff_hot in the CI run of commit e200560; Design failures, "Device
       stress at ff_hot with both kicks off", three attempts).
     - Rows device_stress (every device of column 0 in the pattern bench) and bitline_floor, every corner,
       extracted column; bias bench rows bias_startup, kick_on_cold, kick_off_high, write_kick_on and
       write_kick_off_high; the whole macro at ss, 1.62 V, -40 C ("Crossing runs").
   * - D5
     - Read access 4.55 ns of 5 on the schematic; extraction adds wire.
     - medium
     - Reads start from clk itself, not from the cycle flop (Design failures, "Read start behind the cycle
       flop"); the read is judged on the extracted column.
     - ``access`` parts at ss_hot, -40 and 125 C; row read_access.
   * - D6
     - CI takes 108 CPU-minutes on 8 cores and may run on 2.
     - medium
     - KLU solver; the parallel runs are capped by free memory; the cells set through switches on two nodes
       each in place of ``.ic``; a step cap of 25 ps in the qcrit and offset searches, the qcrit case judged
       2.5 ns after the strike, the offset deck straight to gmin stepping, the hold margin in 2 mV steps
       (Design failures, "CI compute with the extracted column", three attempts); the CPU-minutes are printed
       by ``.ci/run`` against the budget of 150. Still missed (266.6 CPU-minutes in the CI run of commit 81468b4,
       with the offset bench at five corners; 332.7 and 385.6 in those of commits 85c018f and a70027d, with the
       model bench and the logic benches; 318.6 and 344.9 in those of e200560 and 765dc0a),
       listed in ``signoff/pending`` (ci_compute).
     - ``.ci/run``.
   * - D7
     - A short clk high phase ends a read before sae and keeps the previous word silently.
     - medium
     - The minimum clk high time is given in the README's timing table.
     - ``access`` with its clk high time swept (``--at t_clk_high=...``) at ss, 1.62 V, -40 C on the
       extracted column (README, Timing); the ``logic`` bench reads every word with clk high at 2.8 ns
       between ordinary writes (row ``logic_rtl``); the datasheet states the minimum.
   * - D8
     - The equaliser's release and the write drive's start are one inverter apart, in two blocks.
     - medium
     - Ordered by one signal: the write drive's enable is eq's own fall (kd = not eq in nyq_wdrv), and the
       clamp lets go from the node that drives eq (ce = not e4 in nyq_pre).
     - ``pattern`` write hammer and ``margins`` at every corner.

Found in sign-off
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - SA offset sigma 9.25 mV at ff_hot (limit 8): narrow nfet-pair fingers; run at tt only.
     - high
     - nfet pair one 1/0.3 finger a side ("Design failures", "SA offset at ff_hot").
     - ``offset`` at five corners, extracted (sa_offset).
