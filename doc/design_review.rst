=====================================
awahold design review
=====================================

1. Method
=========

The plan was reviewed before any circuit was designed, by reviewers who had only
the specification and the plan. They worked concrete cases through it by hand
(headroom, range, timing sequences, budgets and the CPU time of the longest run)
and reported only faults they could show. No circuit was simulated in the
review. A second reading of the plan against the specification added cases S1
and S2. Each finding below carries the fix now in the design and the test or run
in this project that covers it. Where that test has not been run at every
corner yet, the table says so.

2. Findings
===========

The findings, their severity and where each is covered are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back writes at ss: a wordline enable that followed CLK kept the
       previous row selected for 0.4 to 0.6 ns while new data reached the write
       drivers, so that row was overwritten.
     - Main function fails at every corner.
     - The wordline enable is released by a dummy register and dummy
       predecoder that match the address path (awahold_ctrl).
     - retention bench (every write cycle puts inverse data on the neighbouring
       word); access bench cycles 9 to 12 (word 7 then word 8 with inverse
       data, word 7 read back), scored in access_bits_ok. The review asked for
       that case at ff and 0 C; the access row runs it at ss and 85 C only.
   * - R2
     - Trim search at ff 85 C against ss 0 C: five magnitude bits forced the
       LSB to 1.13 to 1.2 mV while the search truncates, and the LSB moves 1.5
       to 2 times over corners, so the residual or the range failed.
     - offset_trimmed fails.
     - Six magnitude bits (TC 112 wide), LSB held between 0.56 and 0.9 mV at
       every corner, range at least 35 mV.
     - trim bench prints lsb_mv and range_mv at every corner; row
       offset_trimmed.
   * - R3
     - TC changed 0.2 to 0.45 ns after the rising edge, inside the StrongARM
       evaluation, and coupled tens of mV onto X or Y.
     - Majority votes corrupted.
     - TC changes on the falling edge; the first result after each change is
       discarded, so a search takes 7 x (N + 1) cycles.
     - trim bench prints tc_unstable, the count of time points in the search
       at which a TC line sits between 10 and 90 % of VDD within 1.1 ns of a
       rising clock edge, while the amplifiers decide.
   * - R4
     - Precharge current through a long or stacked MPV gave kilo-ohms and a
       VDDA droop of hundreds of mV at ss 1.08 V, shrinking the read split.
     - retention and access fail at ss and sf.
     - MPV is a minimum-length sg13_hv_pmos sized first for at most 1 kohm at
       ss 1.08 V 85 C, then checked for under 10 nA off-current at ff 85 C.
     - retention and access benches print vdda_min_mv; leakage bench prints
       i_mpv_na.
   * - R5
     - Q changes only on reads and the output latch starts unknown, so a
       stale Q gave no crossing and a failed measure kept an old value.
     - access_time mismeasured, false pass possible.
     - Each timed read follows a read of the opposite value on every bit; no
       access time is printed unless every output moved after every timed edge
       and every read was right.
     - access bench; unit tests access-stale and access-latest.
   * - R6
     - CI time: kit flip-flops and fine time steps put the whole run near 300
       CPU minutes against 240.
     - CI time-out.
     - Own compact flip-flops, gate loads on Q, two patterns as two runs, CLK
       stopped during the hold, coarse .tran steps, offsets found by
       bisection inside one run.
     - README table of bench run times; CI wall time of each landing.
   * - R7
     - The hold leakage split left out the 32 write-driver NMOS on the
       bitlines and the replica column.
     - Margin only.
     - Both carry budget lines.
     - leakage bench prints i_vret_na.
   * - R8
     - With the wordline held to CLK's falling edge every read swung the
       bitline fully, and four replica cells gave about 300 mV of split at fs.
     - Energy and droop.
     - SAE ends the wordline; the split at SAE is budgeted from 50 mV at the
       slowest corner to 350 mV at the fastest.
     - retention bench prints split_min_mv; active bench.
   * - R9
     - hold_pfail far below 1 ppm printed near 1e-6 and read as a misprinted
       unit; a fixed quadrature window printed exactly 0.
     - hold_pfail unreadable.
     - pfail_ppm is listed in the bench's as_printed; the inner integral goes
       through erfc.
     - calculator test on a straight boundary 10 sigma out.
   * - R10
     - The replica bitline follows VDDA down to 0.5 V in retention, so a
       detector on VDD conducts for the whole sleep.
     - Sleep current.
     - The detector is disabled by RET.
     - leakage bench prints i_vdd_ret_ua.
   * - R11
     - An unwritten array without mismatch starts every cell symmetric, and an
       implicit integrator can keep cells metastable.
     - hold_leakage meaningless.
     - The leakage bench writes the checkerboard before RET and prints the
       smallest cell split.
     - leakage bench, min_split_mv.
   * - S1
     - A slip that keeps MPR off leaves VDDA floating near VDD through the
       hold. About 10 nA on 1 pF loses only 10 mV in 1 us, so every bit reads
       back and VRET supplies almost nothing, which passes both the retention
       and the leakage rows.
     - Retention unproven at every corner.
     - bits_ok is 0 unless VDDA lies within 5 mV of VRET 1 ns before RET
       falls; the leakage bench prints no current unless VDDA lies within
       5 mV of VRET at the end of its hold. The same 5 mV bounds MPR's size.
     - retention_post.tcl and leakage_post.tcl; unit test settle-known;
       project row vdda_retention (VDDA at most 505 mV 1 ns before RET
       falls) in signoff/awahold.toml.
   * - S2
     - Write margin (sf, 1.08 V, 0 C) and read stability (fs, 1.32 V, 85 C)
       had no sigma target. A nominal cell writing with 40 mV to spare is
       only 1.8 sigma from failure.
     - Bits fail in most macros.
     - Each is budgeted at 1 ppm per bit and computed from open-loop sweeps
       of the cell with the kit's mismatch folded into input-offset sigmas.
     - ``make margins`` (holdfail/margins.py), recorded in
       runs/cell_margins.txt: read disturb 1.1e-6 ppm at fs, 1.32 V, 85 C;
       write below 4.1e-79 ppm at sf, 1.08 V, 0 C.

3. Review of the first cut
==========================

The landed first cut was reviewed by reading its netlists, benches, notes and
sign-off logs, by a fresh CI run on a clean clone, by a DC leakage breakdown at
ff 85 C, and by single-cell leakage runs. A second review covered the change of
the plan that followed D4 (the array ground VSSA, the staged header, and write
paths and replica off in retention), working cases through it by hand. The
findings, their fixes and the runs that cover them are listed below. Design
notes 14 to 28 hold the failures met while they were fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A fresh-clone CI ended SIGNOFF FAIL after 6,608 s of sign-off: runs of
       10 to 29 minutes, some still running at the 30-minute time-out.
     - The met row failed; CI near its cap.
     - KLU, fewer clocked cycles in the retention bench, a 3 ns trim cycle with
       one vote per code, shorter bisections, own hold stimulus for the
       leakage bench (design notes 14, 17, 21); one initial condition a
       cell, a 50 ps step bound in the trim bench and a relative tolerance of
       2e-3 in the retention deck (design notes 40 and 41).
     - README table of run times from the fresh-clone run.
   * - D2
     - Untrimmed offset up to 52 mV against a 39 to 43 mV trim range, the
       latch NMOS dominating.
     - offset_trimmed fails.
     - Pair 48/0.2 um, latch NMOS 6/0.3 um, stronger tail and reset; offset
       shares by device group recorded (runs/sa_offset_shares.txt, 3.3 mV
       sigma at tt). The trim step still varies three times over the corners,
       so the LSB window and the range at ss are not met.
     - offset_untrimmed and offset_trimmed rows; tools/sa_shares.tcl.
   * - D3
     - The noise bench biased the pair at a sixth of its integration current
       with the reset devices on.
     - sa_noise unmeasured.
     - .noise on a second amplifier held by bench inductors at the levels of X,
       Y and the outputs during the integration, weighted by the
       integrate-and-dump response of the integration time from the
       transient.
     - sa_noise row; unit test tests/noise/noise_method.test (resistor into a
       noiseless transconductor, 4kTR/(2T)).
   * - D4
     - 256 cells at 0.645 nA exceed 150 nA at ff 85 C before any periphery.
     - hold_leakage fails.
     - Array ground VSSA with a footer and a diode-connected clamp, write
       paths and the replica off in retention.
     - hold_leakage (76.6 nA at ff 85 C with its breakdown); vssa_retention
       row.
   * - D5
     - Split at SAE of 600 to 870 mV against a 50 to 350 mV budget.
     - The amplifier went unexercised.
     - RWL driven from ENB so that it leads the data wordlines, eight replica
       cells (design note 15).
     - project rows sae_split_min and sae_split_max at every corner, both
       patterns.
   * - D6
     - Every ss trim run stopped with "time step too small"; one sf run hung
       at the start of the co-simulation.
     - offset_trimmed unmeasured; random CI hangs.
     - A 25 ps maximum step in the trim bench (a numerical remedy, its cause
       open); a deck that quits after a stopped transient instead of resuming
       into a second co-simulation, which Icarus refuses (design note 22).
     - all 30 trim runs in the fresh-clone CI; sf sample 6 run three times.
   * - D7
     - The ss retention run of pattern 1 stopped 3.3 ns after RET fell while a
       40 um MPV turned on at once.
     - retention unmeasured at ss.
     - MPV in two stages, 4 um then 36 um after a delay of kit devices
       (design note 16).
     - retention at ss, both patterns; wake_time and vdda_wake rows; the
       retention and wake benches print in-rush and supply minimum.
   * - D8
     - A plain operating point of clamp and array can find every cell
       symmetric and VSSA near 0.3 V; a short transient leaves it near 0.
     - hold_pfail in the wrong bias.
     - holdfail takes VSSA from the intersection of two DC sweeps and prints
       vssa_mv.
     - vssa_retention row; runs/vssa_check.txt (93.06 mV by the sweeps against
       93.52 mV from a settled transient at ff 85 C).
   * - D9
     - VSSA charges only by leakage, about 2 us at 85 C and up to 1 ms at 0 C,
       so a short hold tests an unlifted array and a wake never starts from
       the lifted state.
     - Both rows misread.
     - The leakage bench reads only once VSSA is within 2 mV of its settled
       level; the wake bench starts from the settled state by .ic.
     - hold_leakage; project row retention_wake at every corner.
   * - D10
     - One VSS pin for sources and bodies, and one data pin on colperi leaving
       one data device on in retention.
     - Leakage and hold figures of another circuit.
     - Cell ports BL BLB WL VDDA VSSA VSS; colperi takes RET and holds both
       series devices off.
     - leakage breakdown (write paths 6.5 nA, above their 3 nA budget line);
       holdfail reads the cell from cells/.
   * - D11
     - MPV's off-current checked against 10 nA while its budget is 1 nA.
     - The leakage row could hide 10 nA.
     - i_mpv_na summed over both stages, checked against 1 nA at ff 85 C.
     - project row mpv_off_current (0.362 nA).

4. Review of the sense timing change
====================================

Note 30 of the design notes found the input pair's channel charge pulling the
floating bitlines to about one threshold at every read. Two changes were
planned and each was reviewed before it was kept, by a reviewer who had only
the specification and the changed plan. The reviewers worked with their own
small benches (a representative amplifier on lumped 60 fF bitlines, ideal SAE
edges), so their figures show trends, not the macro's values.

The first plan put PMOS isolation switches between the bitlines and the
amplifier, with ISO raised before SAE and dropped after it. It was not kept:
the trim bench with the switches in place gave residual offsets of 8 mV at ss
(two samples, schematic), and the review found the faults below. They are
listed for the record and no test covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - ID
     - Failing case
     - Severity
     - Disposition
   * - I1
     - The replica column's sense inputs are undefined once its colperi gains
       switches, so the detector either keeps the old kick or fires early.
     - High
     - Not built.
   * - I2
     - SAE waits for ISO and the isolated inputs fall further, adding about
       0.3 ns at ss 85 C to the access time.
     - High
     - Not built.
   * - I3
     - The trim bench would build ISO and SAE from kit gates, not from the
       control block's trim path, and isolation halves the referred latch
       offset, so every trim figure moves.
     - Medium
     - Not built.
   * - I4
     - The switch adds kT/C noise of about 0.42 mV differential that the .noise
       estimate omits.
     - Medium
     - Not built.
   * - I5 to I9
     - ISO falling before the far tails are off, the inputs not returning to
       VDD, ISO's rising kick, supply order in retention, and model and noise
       work not listed.
     - Low
     - Not built.

The second plan, built, makes SAE a pulse from a delay chain and holds the
precharge off while a read's SAE is high (awahold_ctrl, no pin change). Its
review found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The cause stays: each input gate (about 130 fF) still pulls its 60 fF
       bitline to about 0.4 V while SAE is high, and VDDA still falls about
       100 mV at the precharge after a read, against the 30 mV budget line of
       MPV.
     - High
     - Open. A smaller input pair needs a new offset, trim range and noise
       sizing and a new layout.
     - Own pending item vdda_read_droop, with the figures of the sf and ff
       wake decks rerun with VDDA saved (five-stage pulse, schematic).
   * - P2
     - The pulse is shortest cold at ff and the amplifier is slowest cold, so
       a weak read at ss 0 C could be cut off.
     - High
     - Seven stages of L 0.7 um instead of five of L 0.26 um.
     - access with the extracted amplifier at ss 85 C, 96 of 96 bits
       (design note 31); retention and retention_wake at ss and sf (0 C).
   * - P3
     - The interlock turned the trim mode's precharge off at every pulse, and
       the pulse cut the trim decision window to about 1 ns.
     - High
     - In trim the chain is held off (NAND with TRIMB) and the interlock
       ignored (NAND of SAE and TRIMB).
     - trimmode bench at every corner (benches/trimmode.sp): rows
       trim_mode_decisions (every column follows a full trim code at every
       clock edge), trim_mode_wordlines and trim_mode_reads.
   * - P4
     - The wordline is still on during part of the pulse, so the kick acts on
       the cell like a weak write.
     - Medium
     - Kept; the reviewer's cell did not flip at fs 1.32 V 85 C.
     - retention at fs, every read checked.
   * - P5
     - A SAE in a write would kick the high bitline.
     - Medium
     - None needed: the detector is disabled in writes (DIS from WEQB), so no
       SAE fires.
     - retention, writes read back.
   * - P6
     - A glitch on DET makes a runt or a second SAE.
     - Medium
     - Open.
     - Not covered.
   * - P7
     - Access time not remeasured.
     - Medium
     - Remeasured: 2.684 ns at ss 85 C, from 2.457 ns.
     - access_time.
   * - P8 to P10
     - Output latch state at power-up, solver robustness, residual split before
       the next precharge, pulse end moving with supply noise, active current.
     - Low
     - Solver: the ten retention runs are rerun at every corner.
     - retention, active_current.

5. Review of the corners, drawn-amplifier and model landing
===========================================================

The landing in which every row of the specification was first met at every
corner was reviewed by a fresh CI run on a clean clone, by reading the
netlists, benches, records and design notes, by a trim sweep of one
amplifier over temperature and supply, and by an operating point of the
periphery in the retention bias. The faults of the read path and of the run
time, and the rows and records that now cover them, are listed below. The
fixes of D12 and D13 are not in the design yet: the amplifier at the
bitline's scale and the SAE ended by the decision were built and simulated
(design note 48) and are not kept, so each row stands in signoff/pending
with its figure. D14 (the periphery's current in retention), D15 (the
model's agreement row) and D16 to D18 belong to the deep-sleep and model
work that follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D12
     - The input pair's 130 fF gates pull both bitlines of every column
       toward 0.4 V at each read, so VDDA falls about 300 mV at 1.08 V, the
       active current doubles and a read right after a write at ss 0 C with
       best-case passives is lost on the schematic amplifier.
     - High
     - Open. The bitline's own capacitance is about 12 fF, not 60 fF (design
       note 47), so a gate of a quarter of it cannot hold the offset; a
       2 um2 pair with SAE ended by the decision still left a kick of 404 to
       582 mV and a read droop of 154 to 163 mV (note 48). The retention and
       wake runs now read word 0 right after a write of its inverse, and all
       fifteen read its 16 bits (note 50).
     - kick_mv and vdda_droop_mv at every corner in the retention runs, with
       the droop after a write printed beside them, in signoff/pending;
       read_after_write and read_after_write_wake, met.
   * - D13
     - The trim range on the extraction is 9.8 to 14.8 mV at ss, short of
       6 sigma plus the mean, and a code fused at 25 C and 1.2 V moves with
       the amplifier's gain over temperature and supply.
     - High
     - Open. The range row's bar is 41.54 mV, 6 sigma plus the mean of the
       bitline-scale amplifier's offset shares; its bank met the 1 mV step
       at every corner and the range only at ff and fs, and six magnitude
       bits cannot give both (notes 45 and 48).
     - trim_range, trim_step and trim_monotonic on the extracted amplifier
       at every corner (trimrange bench); range and step in
       signoff/pending.
   * - D19
     - With a smaller input pair a 1.5 mV row on the fused code cannot be
       met at the ends of temperature and supply.
     - Medium
     - The fused code's residual is a record, not a row: `make fused-drift`
       writes runs/fused_drift.txt with its drift law (worst 2.922 mV, ff).
       Twice that plus 5 sigma of noise is 6.91 mV, under sae_split_min's
       50 mV, which stays (note 46).
     - runs/fused_drift.txt; sae_split_min.
   * - D20
     - `make test` at 36 to 40 minutes and retention runs above the 8-minute
       line leave no room for the modes that follow.
     - Medium
     - Open. The solver's options were measured again and none cuts the
       run by more than 4 % without moving the splits (note 49).
     - The run-time table of the README; retention_run_time in
       signoff/pending.
   * - D21
     - At ss 1.08 V, the read right after six writes returned the old word
       on the extraction as written; fingers merged by ng hid it.
     - High
     - MPV 94 um; fingers merged by m (note 61).
     - access_time_fingers; read_after_burst; tests/pex.

6. Review of the input isolation and the eight-bit trim code
=============================================================

Two changes of the plan for D12 and D13 were reviewed before they were built,
by a reviewer who had only the specification, the plan and the changed plan
(input isolation of the amplifiers, with ISO from the control ahead of SAE,
and a trim code of a side bit and seven magnitude bits on 128 pins). The
reviewer worked by reading and by hand estimates, and ran nothing. One
finding (J15) was added once the first one-column runs were in. Both
changes were then built and simulated on trees of their own (design notes
52 to 54), and neither is in this design, so each finding is listed with what
those runs showed and no test of this design covers it. The isolation was
built again on the tree of design note 59, whose runs are added where they
bear on a finding.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - ID
     - Failing case
     - Severity
     - Disposition
   * - J1
     - If ISO falls with the detector's reset before the amplifier has reset,
       the pair's channel charge flows through the bitlines at the start of
       precharge and the droop returns.
     - High
     - Not built. The tree of note 53 held ISO until the detector reset after
       the replica bitline's precharge, 3.9 ns after SAE fell at tt; the order
       was not run at the other corners or at the shortest low phase.
       On the tree of note 59 ISO falls with the same reset, slowly (its
       inverter NMOS 0.15 um), and the read droop was 14.8 to 23.8 mV in its
       retention runs with MPV2 at 90 um.
   * - J2
     - A PMOS pass device turns off only near VDDA less its threshold, so ISO
       must lead SAE by about half of both edges at ff.
     - High
     - Not built. SAE was started by ISO; ISO passed 0.8 V about 160 ps
       before SAE passed 0.35 V at tt (note 53), and ff was not measured.
       On the tree of note 59 SAE passed 50 % 181 ps (ff) to 395 ps (ss)
       after ISO did, in the timing deck.
   * - J3
     - Isolated gates follow the pair's source down and starve the pair; the
       lift that restores them is not optional and loads SAE.
     - High
     - Not built. Found in the one-column runs (the amplifier did not decide
       at ss or sf), and a 3.4 fF MIM lift pair restored the decision
       (note 53); SAE's driver and the active current were not revisited.
       On the tree of note 59, with 0.8 um pass devices and the light
       amplifier's drawing, the amplifier decided every read of the
       one-column deck without a lift, at most 88 ps slower than with its
       gates tied to the bitlines, so that tree has no lift.
   * - J4
     - Trimming with ISO following SAE senses in another order than a read,
       so up to about 2 mV is never trimmed.
     - Medium
     - Not built. The control on the tree of note 53 senses in read order in
       trim too; the trim benches were not rebuilt with the isolation.
   * - J5
     - The pass width has a window: above about 0.48 um its turn-off lifts
       the bitlines past 50 mV, below about 0.31 um the gates do not
       equalise in the low phase.
     - Medium
     - Not built. 1 um was kept there so the gates load the bitline until ISO;
       its turn-off lifted the bitlines 50 to 99 mV (note 53).
   * - J6
     - The split behind the pass devices differs from the bitline's, and the
       replica tracks a bare bitline.
     - High
     - Not built. The gates held about 215 mV of the bitlines' 570 mV at tt,
       and the bitline split broke sae_split_max at every corner (note 53).
       With the wordline ending three gates after the detector (note 59) the
       gates held 86 to 90 % of the tied gates' split in the one-column deck
       (83 % of the bitline split at ss with 20 fF on each gate node), and
       the splits at SAE stayed in their band (107.2 to 278.8 mV).
   * - J7
     - ISO has no retention level and the pass devices' well is not named.
     - Medium
     - Not built. VDD stays up in retention in this design, and ISO was low
       there on the tree of note 53.
   * - J8
     - After the wake ISO's logic may power up high and leave the gates at the
       retention level.
     - Medium
     - Not built. ISO was combinational and low while the macro was idle; no
       wake run was made with it.
   * - J9
     - Opening ISO samples kT/C on each gate node, about 0.5 mV differential,
       which .noise does not see.
     - Medium
     - Not built. The noise bench prints the amplifier's .noise alone.
   * - J10
     - With seven magnitude bits at the six-bit unit the range at ss has 10 %
       of margin and the ff step sits at 0.97 mV, over the plan's 0.9 mV line;
       one unit meets both rows only if the largest LSB over the corners is at
       most 3.06 times the smallest.
     - Medium
     - Not built. The bank of note 52 met both rows on the extraction at every
       corner (43.547 mV at ss, 0.969 mV at ff, ratio 2.83) but not the 0.9 mV
       budget line; the crossings of supply and temperature were not swept.
   * - J11
     - The carry from 63 to 64 compares 64 units with 63, so its mismatch
       grows and a negative step can appear on mismatch samples.
     - Medium
     - Not built. Without mismatch the carry was 0.66 to 0.78 mV at ff; no
       mismatch sweep was run.
   * - J12
     - The retention runs are at their time line before the change adds
       devices and edges.
     - High
     - The step bound of note 51 cut about 3 %. The isolated tree's runs took
       457 to 543 s three side by side (note 53), one reason it is not kept;
       retention_run_time stays in signoff/pending.
       The isolated tree of note 59 took 459.8 to 556.5 s a run; the bank of
       note 58 takes 32 devices out of each amplifier.
   * - J13
     - The trimrange bench's sweep doubles to 256 codes.
     - Low
     - Not built. One 256-code run took 314.6 s at ss (note 52).
   * - J14
     - The quarter-of-the-bitline rule of the block table no longer holds, and
       the model has no ISO term.
     - Low
     - Not built; the rule stands in the plan and D12 stays open.
   * - J15
     - The lift takes the isolated gates to about 1.5 V at ff during SAE, above
       the supply's 1.32 V top on thin-oxide devices.
     - Medium
     - Not built. Measured in the one-column runs (1.31 V at sf to 1.54 V at
       ff, note 53).
       Without a lift and with 0.8 um pass devices and 20 fF on each gate node
       (note 59) the highest gate node was 1.366 V at ff, above 1.32 V and
       under VDD plus 0.1 V.

7. Review of an offset-binary trim bank on one drain node
=========================================================

A change of the plan was reviewed before it was built, by a reviewer who had
only the specification and the changed plan: the whole bank on drain node X
(255 units in eight devices, one inverter a bit), a matching load of 128 on
and 127 off units on Y, an offset-binary code on the same 128 pins with 128
the untrimmed code, and a plain successive approximation from bit 7. The aim
was an amplifier of about 37 transistors instead of 73, since the macro's runs
cost in proportion to the transistor count (design note 57). The reviewer
worked by reading and by hand estimates (unit about 0.6 fF on and 0.1 fF off,
about 52 fF of fixed capacitance a node, the trip point as I/gm times the
nodes' capacitance difference over their sum) and ran nothing. The change was
not built: K1 and K3 show by estimate that it misses the range row and most of
the active current's margin, so the bank of note 52 stays the candidate, and
no test of this design covers these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - ID
     - Failing case
     - Severity
     - Disposition
   * - K1
     - The 128 units on and 127 off that every code parks on both nodes nearly
       double each node's capacitance at the untrimmed code (about 77 to 150
       fF), so the up-range (code 128 to 255) is about 0.6 of the old full
       range, about 27 mV against 41.54 mV, and a larger unit pushes the
       largest step past 1 mV first.
     - High
     - Not built; the estimate drops the plan. The reviewer's fix (two banks
       decoded from the code) brings back the gating transistors.
   * - K2
     - Minimum bit inverters leave bit 7's 128 fingers behind about 6 kOhm
       at ss, so its weight falls 20 to 40 % during evaluation, the carry at
       the untrimmed code reverses and drifts with temperature and supply.
     - High
     - Not built. Drivers scaled by 2^k and replica drivers on Y would be
       needed.
   * - K3
     - Both drain nodes discharge at every decision, so about 150 fF a node
       adds about 2.8 pC a read over 16 columns, 140 to 280 uA at 100 MHz.
     - High
     - Not built; the estimate drops the plan with K1.
   * - K4
     - The major carry (127 to 128) sits at the peak of the offset
       distribution, so a carry error of a few units lands many columns on a
       fold where the search leaves more than 1.5 mV.
     - Medium
     - Not built.
   * - K5
     - A TC of all zeros (unprogrammed fuses, a cleared fuse register) is full
       negative trim, about 42 mV on every column, and reads fail.
     - Medium
     - Not built. Inverting TC7 at the pin would make zero the untrimmed
       code.
   * - K6
     - The integration phase grows with the node capacitance (about 0.3 ns
       of access time at ss 85 C), and unequal nodes away from code 128 leave
       a reset residual that depends on the clock.
     - Medium
     - Not built.
   * - K7
     - The 41.54 mV bar comes from the earlier amplifier's offset; an
       asymmetric bank and range make the sign of the mean matter.
     - Medium
     - Not built. The bar would be recomputed per side, never below 41.54 mV.
   * - K8
     - The stated drift law (residual against the distance from code 128)
       ignores the sign and the falling step over the code.
     - Medium
     - Not built.
   * - K9
     - The plan does not state which input drains into X or which decision
       means more load on X, so a flipped sense sends every code to an end.
     - Medium
     - Not built.
   * - K10
     - Fingers on different channel nets cannot share diffusion, so the bank
       grows two to three times in area and wiring, and unmerged fingers in
       the extraction would add about 8,000 devices to the macro.
     - Medium
     - Not built.
   * - K11
     - A column whose offset exceeds the range ends at code 0 or 255 without
       a flag and is fused.
     - Low
     - Not built. The same holds for the side-and-magnitude code at its
       ends.
   * - K12
     - The core device count and whether the first result after trim entry
       is discarded are not stated.
     - Low
     - Not built.

8. Open items
=============

Items of this table not yet covered at every corner are listed in
signoff/pending with their reason.
