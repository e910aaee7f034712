=====================================
awahold design notes
=====================================

Each failure met while the macro was designed is kept here with its cause and
its fix, in the order it was met.

1. Macro supply lost on the bench's instance line
=================================================

The first whole-macro retention run at tt showed every node inside the macro
near 0 V and no current in the VDD source. ngspice's expanded netlist named the
macro's supply net ``{vdd}`` instead of ``vdd``. On an instance line as long as
the macro's (156 nodes), ngspice replaces a node whose name equals a parameter
(here the corner parameters vdd and vret) by that parameter, which leaves a new
unconnected net. A 150-node subcircuit with one resistor across its supply
reproduces it, while a short instance line does not.

The benches name the macro's supply nets ``vdd_pin`` and ``vret_pin``, and no
net in a deck is named after a parameter.

2. A garbled waveform table was read as numbers
===============================================

The unit test that feeds the bench measurements a table holding ``nan`` passed
the table through, because Tcl's ``string is double`` accepts NaN. The table
reader now takes only decimal numbers, and the test fails on such a table as
intended.

3. Bitcell hold leakage above its budget
========================================

The first sizing of the cell leaks 0.645 nA at ff, 85 C and 0.5 V against a
budget of 0.35 nA per cell, so 256 cells alone draw about 165 nA against the
150 nA limit of the hold leakage row. Two off sg13_lv NMOS (the pull-down on
the high node and the access device from the bitline at VDDA) set a floor of
about 0.52 nA (DC leakage sweeps of the cell and of single kit devices in
ngspice, schematic). The kit's lv NMOS leaks more at longer L (1.07 nA at 0.30/0.20 um
against 0.30 nA at 0.30/0.13 um at ff 85 C), and the least leaking device is
about 0.2/0.13 um at 0.26 nA, so neither longer nor narrower devices help.

The cell now uses a 0.20/0.13 um access device, a 0.30/0.13 um pull-down and a
long 0.15/0.70 um pull-up. The row stays open. A thick-oxide access device
leaks 5 pA at ff 85 C but gives 3.8 uA of read current against 32 uA at ss
85 C 1.08 V, and the specification asks for an sg13_lv array, so it was not
adopted.

4. Hold calculator disagreed with the Monte Carlo
=================================================

The first calculator took the shift of each inverter's trip point as its input
offset. The trip point moves by only gain/(1 + gain) of the offset (0.73 at
103 mV), so the calculator gave 0.95 % against 8.65 % from the Monte Carlo, a
ratio of 0.11. The offset is now taken as the move along the input axis at a
fixed output level.

With the offset taken at the nominal trip point the ratio was still 0.55. Near
4 kT/q the mismatch is no pure shift of the curve, and the cell fails where the
curves touch, at a low output level where the access device leaks noticeably.
The equivalent sigma is now taken at the touch point of the most probable
failure, with a second-order mean from the plus and minus moves, which brought
the ratio to 0.689.

The failure integral stepped over the boundary where it runs almost parallel
to the dV2 axis. The dV1 grid is now halved wherever the boundary jumps by
more than a quarter sigma.

The write-margin sweep rejected valid data, because it required each transfer
curve to swing half the rail and a cell's written half swings only 7 % of it.
Write bias now requires 2 %.

5. Write driver active in reads
===============================

The first control block drove WDRV from a NOR of ACTB and WEQ instead of WEQB.
Reads then pulled BL to ground through the write driver and flipped the cell,
and writes never wrote. The control bench showed it as a wrong read at tt.
WDRV is now NOR2(ACTB, WEQB), and reads and writes are right at tt, ss 85 C and
ff 85 C.

6. Dummy address path modelled the fast edge
============================================

The first dummy register gave a rising Q, which copies the faster edges of the
address path. It now passes a 1, so its Q falls on the rising clock edge, and
the dummy predecoder copies the slowest path (address falls, inverter rises,
NAND falls, line rises). WLEN became a NAND3 and an inverter in place of a NOR3
with three PMOS in series, which took CLK to WLEN at tt from 0.63 to 0.54 ns.

7. Bitline split at SAE above its budget
========================================

One cell drives a bitline of about 25 fF at about 2.8 V/ns at tt, and the
replica bitline falls at about 5.7 V/ns. The replica, the detector and the two
SAE stages that drive 16 sense amplifiers take 0.27 ns from WL at 50 % to SAE at
tt, so the split at SAE is 767 mV at tt, 646 mV at ss 85 C and 828 mV at ff
85 C (control block bench at each corner, schematic) against the 50 to 350 mV budget. A higher detector trip point did not help,
because the delay after the trip dominates. Reads are right, with more bitline
swing than planned. Meeting the budget needs about 0.1 ns from WL to SAE at tt,
or a cell with a quarter of the read current. That is open.

8. Array metastable in the operating point
==========================================

The macro benches stopped with "time step too small" on the supply pin at
10.9 ns at tt. The operating point had found every one of the 256 cells at its
metastable point, both nodes near 0.46 V, drawing crowbar current through MPV
(VDDA at 1.05 V), and all of them resolved in the same instant. Nodesets did
not move the operating point. The benches now include
benches/array_powerup.inc, typed out by tools/gen_netlists.tcl, whose initial
conditions hold each cell at a checkerboard state while the operating point is
found and release it at time 0. Each bench powers the array up holding the
inverse of the data it writes first, so no bit reads back right without being
written.

9. Trim bench stopped by the amplifiers' regeneration
=====================================================

The trim bench stopped with "time step too small" about 0.5 ns after some
rising clock edges, while the 16 amplifiers regenerated together. Over the
flat start of the evaluation the step grew to about 50 ps, and one such step
then spanned the regeneration and the flip of the output latches (amplifier
outputs from 0.55 to 0.2 V). Newton failed at the next point and never
recovered, at any step. The same happened without the XSPICE parts. Raising
or lowering ngspice's truncation tolerance for XSPICE devices, the
trapezoidal method, KLU, a larger iteration limit, a shunt on every node, a
finer maximum step and 10 or 100 pF of decoupling on the supplies only moved
the failure. A tighter relative tolerance (1e-4) let one sample through at
7.7 CPU minutes. The clock source now carries extra points on its high level,
every 20 ps from 0.1 to 1.1 ns after each rising edge, with its edges
unchanged, which holds the step while the amplifiers decide. Samples 1 to 3
at tt then ran to the end at 8.5 CPU minutes each, against a budget of 1.5.
This is a numerical remedy, and why Newton cannot recover is not known. It
is not enough at ss, where all six samples still stopped. Sample 6 at sf hung
at the start of its transient in both full runs, waiting inside ngspice's
Icarus co-simulation with no CPU time spent, until the run timed out.

10. Noise estimate far from the integration current
===================================================

The noise bench holds the amplifier in a DC state for the .noise. Holding SAE
at VDD and feeding both outputs from VDD leaves X and Y near 0.13 V with the
input pair in triode, and the amplifier has no DC state with X near VDD and
the tail fully on. The bench therefore rests SAE between the rails so that the
reset devices hold X and Y 0.2 V below VDD; the pair then carries 34 to 51 uA
against 298 to 330 uA in the real integration, and the estimate of 1.6 to
1.9 mV at tt is pessimistic by roughly the square root of that ratio (run:
``signoff sim signoff/awahold.toml noise --corner tt``, schematic). The
sa_noise row stays open until the estimate follows the integration more
closely.

11. Leakage measurement not exported
====================================

The leakage bench's measurement stopped at its first run because the cell
split reader was not exported from the measurement package; its unit tests
had called it by its full name. The package now exports it and the trim
figures.

12. Macro runs stopped at the slow corner's wake-up
===================================================

The retention bench at ss stopped with "time step too small" on the supply pin
3 ns after RET fell, while MPV recharged VDDA and the 256 cells came back to
the full rail. A shunt of 1 Tohm on every node (``rshunt``, under 3 nA in all,
against 150 nA of hold current) let the same run through with every bit read
back (256 of 256 at ss, pattern 0; retention bench at ss, schematic). The macro benches now carry it, but it is no cure: with the present sense
amplifier the ss run of pattern 1 stopped again at the same instant, while
pattern 0 went through, so the ss retention figure stays open. A 10 pF kit MIM
capacitor on the supply pin instead stopped the same run at 6.7 ns, and a
looser truncation tolerance (trtol 20) stopped the tt run at 66 ns.

13. Trimmed offset of 11 mV
===========================

The first trim bank returned its capacitors' charge through the TC lines and
their inverters, while its dummy returned to VSS, so at magnitude 0 the bank
was lighter than the dummy. Code 0 tripped at -8.5 mV and side 1 with
magnitude 1 at +9.9 mV, so the side bit alone moved a column 18 mV past zero
before any magnitude was added. The 32-unit bit behind one TC inverter was
also slower than the lower bits together, so code 32 tripped below code 31.
The search then left 11 mV (tt, sample 2). Each magnitude bit now has its own
local driver, sized binary like the bank, so the charge returns locally. The
dummy is the bank with every bit off, tied to VDD, and the steering switches
are transmission gates, so BANK and DUMMY follow X and Y over the whole swing.
A unit capacitor of 0.15/0.20 um gives a step of 0.54 to 1.0 mV and a range
of 39 to 43 mV on one column at tt. Samples 1 and 3 at tt now trim to 0.84
and 0.91 mV. Sample 2 has one column 47 mV off before trim, past the range,
and is left at 3.16 mV. The untrimmed spread, about 15 mV sigma against the
planned 7 mV, is open (trim bench at tt, samples 1 to 3, schematic).

14. Macro benches past their run-time budget
============================================

A retention run at tt took 618 s of analysis alone, and 10 to 29 minutes with
eight side by side, against a budget of 8. In the first 200 ns of that bench
(`rusage all`, tt) the transient costs about 24 ms an iteration for about
3,500 PSP devices through OSDI and 12,146 equations, at 108 time points a
10 ns cycle and 4.3 iterations a point, and the operating point costs 32 to
40 s. Device evaluation is 85 % of it. KLU in place of the default solver cut
the factor time from 34 to 8 s in those 200 ns, 1.25 times in all. The
trapezoidal method, and gear with trtol=14, each halved the time points, but
stopped the tt and ss runs with "time step too small" at the supply pin while
the bitlines were precharged after a read (and the ff run at 35 ns with the
trapezoidal method); both solvers stopped at the same instant, so the default
truncation tolerance stays. The retention clock now runs only for the writes
and for the reads after wake, 35 cycles instead of 39. A retention run then
takes 517 to 559 s of analysis with five to seven runs side by side (tt, ss
and ff, schematic), still above the 8-minute line.

15. Bitline split at SAE of 600 to 870 mV
=========================================

The replica wordline rose with the data wordlines, so the split at SAE was the
cell's slope times the whole replica, detector and SAE driver chain: 312 ps
from WL to SAE at tt 85 C, 670 mV (access bench, first 52 ns, schematic). The
replica bitline also fell to 0.47 V before the detector tripped. RWL is now
driven by its own inverter from ENB, one stage instead of three after it, so
it leads the data wordlines by about 120 ps, and eight replica cells pull RBL
instead of four. WL to SAE is then 62 to 148 ps and the split of one read is
222 mV at tt 85 C, 232 mV at ff, 260 mV at fs and 200 mV at ss (same bench).
Over every read and column the retention bench gives 192 to 232 mV at tt, ss
and ff (split_min_mv and split_max_mv, project rows sae_split_min and
sae_split_max). Access time at ss 85 C fell from 2.47 to 2.15 ns.

16. Second MPV stage never turned on
====================================

With MPV split into a 4 um first stage and a 36 um second stage, VDDA fell to
0.58 to 0.91 V during writes at ss, the ss retention run of pattern 1 stopped
at 1338 ns and the wake bench at ff at 72 ns, both with "time step too small".
The second stage's delay had three inversions, so its gate was the inverse of
the intended one and only the first stage drove VDDA. Two inversions fixed it,
and both runs then passed.

17. Leakage bench restarted the clock inside its hold
=====================================================

With VSSA lifted, the leakage bench must hold about 2 us at 85 C before it
reads, and the first version took 8.9 CPU minutes, because the shared
checkerboard stimulus restarts the clock at 1.27 us, inside that hold. The
bench now has its own stimulus (tools/gen_hold_stimulus.tcl) with the clock
stopped after the last write, a 20 ns maximum step and the array powering up
holding the data it writes, and takes 229 s at ff.

18. Settle tests tripped on solver noise
========================================

The leakage measurement required VDDA and VSSA to move less and less over its
last points, and rejected runs in which VDDA moved a few microvolts up and down
from one time point to the next. The settle tests now have floors of 0.1 mV for
VDDA and 10 uV for VSSA.

19. Monte Carlo comparison found no 1 % point at 90 mV
======================================================

With the array ground lifted, the cell has no crossing of its transfer curves
at the old search start of 90 mV, and the search for the supply where the
failure probability is 1 % failed. It now starts at 0.18 and 0.15 V; the 1 %
point is at VRET 155.1 mV with VSSA at 48.6 mV, and the ratio of calculator to
Monte Carlo is 0.901 (runs/mc_compare.txt).

20. Wake time counted the read droop
====================================

The first wake-time measure ran to the end of the waveform and counted the
VDDA droop of the reads that follow the wake. The wake is now judged only up to
the first access after RET falls.

21. Trim bench at 8.5 CPU minutes a run
=======================================

The trim bench voted five times a code at a 10 ns cycle. Devices are silent in
a transient, so repeats decide alike, and the transistor bench now runs the
logic built with one vote per code (build/rtl/awahold_trim_1vote.vvp); the
logic keeps its default of five. The cycle is 3 ns with the clock high for
1.7 ns, and each bisection takes 8 steps (before trim over 50 mV each side,
after over 16 mV, 0.125 mV bins). A run then takes 2.6 to 3.4 CPU minutes with
about six other runs beside it (trim bench at ss, tt, ff and sf, schematic),
against a budget of 1.5.

22. Trim bench stopped or hung at ss and sf
===========================================

Removing the XSPICE parts, the steering and bank devices, or the fingering of
the MOS capacitors only moved the "time step too small" stop, and changing
the saved vectors alone made it vanish, which points to a numerical fault. The
stop follows a step that grew past about 100 ps over the flat start of an
evaluation and then spanned the regeneration of the 16 amplifiers; every
smaller step then failed too. With a 50 ps bound the run finished but every
column ended at code 32. The bench now bounds the step at 25 ps, half the
latch's regeneration time constant at ss 0 C, in place of the 20 ps clock
breakpoints. This is a numerical remedy and the cause is open.

After a stopped transient the deck's resume started a new transient, and the
Icarus co-simulation answered "This VVP simulation has already run and can not
be reused", which is the likely hang of sf sample 6. The deck now checks after
every resume and quits with an error. sf sample 6 ran to its end three times.

23. Trim decisions one code late
================================

Between its two thresholds the input bridge gave an unknown, and the logic
took 0 to x and x to 1 as two rising clock edges, so with one vote per code
every decision used the previous code's result. The five-vote bench had hidden
this. The bridge now has one threshold. The Icarus shim also reported time
reversal, voiding the run, when the logic's outputs moved 10 ps after a clock
edge that the analog solver then stepped back across; the bridge and
co-simulation delays are now 1 ps. A let before the first analysis crashed
ngspice (signal 11) with the co-simulation in the circuit; the first read time
is written as a number.

24. Untrimmed offset of 24 mV sigma
===================================

Varying one device group at a time with the kit's mm_ok instance parameter
gave 23.8 mV sigma for the first-cut amplifier at tt, 24.7 mV from the latch
NMOS alone. Their mismatch is referred to the input by gm(latch)/gm(pair),
where W cancels and L does not: widening the latch NMOS alone made the offset
worse (16.7 against 9.9 mV), and an L of 0.6 um made the regeneration three to
four times slower. The pair is now 48/0.2 um, the latch NMOS 6/0.3 um and the
latch PMOS 6/0.15 um, and the untrimmed sigma is 3.33 mV (runs/sa_offset_shares.txt,
32 amplifiers a group at tt, schematic). The first share runs were invalid,
because long-latch candidates did not decide within a 1 ns window and their
trip points came out quantised; the share script uses a 4 ns cycle.

25. Trim step reversed and spread over corners
==============================================

With 1/0.5 um steering gates a larger bank delivered its charge to X or Y only
in the latch phase, which reversed the sign of the trim step at ss and
flattened it at ff. The steering gates are now 4/2 um and the bank unit
0.30/0.40 um. The step is then 0.28 to 0.33 mV at ss, 0.58 to 0.69 mV at tt and
0.87 to 1.03 mV at ff (one amplifier a code, no mismatch, tools/sa_shares.tcl,
schematic), and grows with the code, so the DNL reaches about 0.7 mV at ff. A
capacitive trim moves the trip point by the current it steals over the pair's
gm, which changes three times over the corners. The range at ss, 11.5 to
21 mV, leaves two columns of sample 5 at -7.6 and -8.4 mV at code 63 and a
residual of 6.56 mV; this row is open.

26. Short reset in the 3 ns trim cycle
======================================

In the shorter cycle X stood at 1.055 V after 0.85 ns of reset at ss 0 C with
the first-cut reset devices. Reset devices of 2/0.13 um on X and Y bring it
back within 1 ns. The noise bench stopped at time zero at ss while its held
copy had SAE high; SAE is now raised only after the transient.

27. Layout: shorted stripes and silent script errors
====================================================

The first LVS of the drawn amplifier found OUTP, OUTN and VDD shorted. A PCell
draws one source or drain stripe as several Metal1 boxes, so counting them
alternately as source and drain went wrong; the script merges the Metal1
shapes before counting. In `klayout -zz -r`, raising SystemExit with a message
exits with status 0, so every error now goes through sys.exit(1). Narrowing the
gap between pieces left single-via Metal2 tracks below the minimum area
(M2.d); they are lengthened to 0.5 um and padded on the 5 nm grid. The X and Y
trunks first differed by 3.3 fF (interleaved pair tracks on different levels,
trunks beside VSS and VDD); a cross-coupled quad, shared track levels for each
pair and two pitches around the probed trunks bring the difference to 0.6 fF.

28. Rule script blind where both lines are wide
===============================================

The known-answer layouts for M3.f and TM2.bR came back with no violation,
because KLayout's separation check shields a pair by the wide region's own
edges. The check now runs unshielded and drops the duplicate report from the
other side.

29. Macro reads stopped with the sized amplifier
================================================

With the sized amplifier (pair 48/0.2 um, sixteen of them on SAE) in the macro,
five of ten retention runs stopped with "time step too small" at the supply
pin during the reads after wake: ss at 1.31 and 1.38 us, ff at 1.29 us for both
patterns, sf pattern 1 at 1.29 us (retention bench, schematic). The same decks
stop at the same instant every time. tt, fs and sf pattern 0 read 256 of 256
bits with splits of 80 to 137 mV, lower than with the first-cut amplifier
because its input gates add to the bitline capacitance. A 1 ns step bound only
moved the ss stop to 1.37 us, and a 0.2 ns bound let it through in 871 s. A
100 ps bound over the reads (breakpoints of a bench source) made every
retention run exceed signoff's 30-minute time-out with eight side by side, and
the access bench take 634 s instead of 231 s, so it was taken out again. The
macro benches still simulate the amplifier's schematic, because the same bound
would be needed there. Both items stay open. The access time with the sized
amplifier is 2.457 ns at ss 85 C (schematic) and 2.688 ns with the extracted
one, and the active current 517.4 uA at tt (extracted, 100 ps bound).

30. Bitlines pulled to one threshold by the amplifier
=====================================================

The stops of note 29 came at the precharge after a read. Saving the bitlines,
VDDA and the amplifier nodes of the sf wake run showed why. When SAE turned the
tails on, the input pair (about 130 fF of gate on each side) formed its channel
from the floating bitlines (about 60 fF), and both bitlines of every column fell
from 1.08 V to 0.3 to 0.45 V within 0.5 ns, keeping their split. SAE then stayed
high until the detector fell, which needs the precharge to restore RBL, so the
precharge refilled 32 bitlines from VDDA while the tails still held the charge.
VDDA fell to 0.73 V. When SAE fell, the charge came back and drove the bitlines
to 1.19 V and VDDA to 1.15 V, above VDD, through the precharge devices. Newton
failed at every step in that recovery. Solver changes (no shunt, gmin 1e-10,
reltol 1e-4, a 0.2 ns step) each let the sf wake run through, since any change
of the step sequence moves the failure, and none removes the cause.

Two fixes were tried. Isolation switches between bitlines and amplifier,
sequenced around SAE, kept the bitlines but let the floating amplifier inputs
take the kick, and the trim bench then gave residual offsets of 8 mV at ss; it
was reviewed (section 4 of the design review) and not kept. SAE is now a pulse
from a chain of seven slow stages and the precharge waits for it to end
(awahold_ctrl), so the charge returns to the bitlines before the precharge
starts and the precharge restores only what the cell and the kick removed. In
trim, SAE follows the clock as before. With a five-stage pulse, VDDA at the
first precharge after a read went from 0.73 V to 0.98 V at sf (the sf wake deck
rerun with bitlines and VDDA saved), and the five retention runs that stopped
read 256 of 256 bits. The bitlines still fall to about 0.4 V at each read,
because the input gates are twice the bitline capacitance, so VDDA still drops
about 100 mV at the precharge, above MPV's 30 mV budget line. That stays open
(vdda_read_droop in signoff/pending).

31. Reads cut short with the drawn amplifier
============================================

With a pulse of seven stages of L 0.5 um (1.67 ns at ss 85 C), the access
bench with the extracted amplifier read 72 of 96 bits. The amplifier outputs
were still at 0.43 to 0.57 V when SAE fell in the reads that follow a write,
where the split is smallest, so the output latch kept its old value. The
schematic amplifier resolved in time. The chain now uses L 0.7 um; the same
bench then read 96 of 96 bits with 2.87 ns access (extracted amplifier), and
2.674 ns with the schematic.

32. Extracted amplifier too slow to simulate in the macro
=========================================================

The extraction of the drawn amplifier keeps every finger as its own device:
542 devices against the 57 of the schematic, so sixteen of them add about
7,800 devices to a macro of about 3,500. With eight runs side by side the
access bench took 578 s instead of about 240 s and the wake bench 850 s at ss,
a retention run was still running after 14 minutes, and the sf wake run
stopped with "time step too small". The macro benches therefore simulate the
amplifier's schematic. The drawn amplifier is judged in its own configuration
(signoff/awahold_sa.toml) and the item stays in signoff/pending.

33. Retention run stopped at the wake
=====================================

With the pulsed SAE, nine of ten retention runs read 256 of 256 bits and the ss
run of pattern 1 stopped with "time step too small" at 1.204 us, 4 ns after RET
falls, while the header turns MPV on in stages. The hold before it runs at the
5 ns step bound, and the stop is of the kind described in note 30: one failed
step and every smaller one after it. A transient iteration limit of 40 stopped
at the same instant; without the node shunt, with gmin at 1e-11, or with a 2 ns
step bound, the run read 256 of 256 bits in 598 to 620 s (four runs side by
side). The retention bench now bounds the step at 2 ns, which costs about 300
time points in the hold.

34. First read after a write lost at ss with best-case passives
===============================================================

The crossing of ss devices with best-case resistors and capacitors at 0 C
(make crossings, runs/crossings.txt) read 80 of 96 bits in the access bench:
the first read, of word 0 just after zeros were written to it, returned the
ones that Q held before. Every other read of that run was right, and the same
bench at slow_cold (ss devices and worst-case passives) read 96 of 96 bits in
2.767 ns. The same read was the one left unresolved by the shorter pulse with
the drawn amplifier (note 31). A rerun of that deck with the column's nodes
saved shows the chain. In the write, the unwritten bitline fell to 0.58 V
through the flipping cell while the precharge was off; the precharge after the
write then pulled VDDA down to 0.81 V, and at the read 1.5 ns later the
bitlines had only reached 0.94 V. The amplifier's inputs, kicked down from that
lower level, left the pair near threshold, and OUTP was still at 0.38 V, above
the output latch's trip, when SAE fell 2.1 ns after it rose. The fault is the
same as in note 30 (input gates against the bitline capacitance) together with
MPV's recovery after a write, and is not mended; the case is listed in
signoff/pending (crossing_access_ss_passives_bcs).

35. Extracted amplifier merged for the macro benches
====================================================

Signoff's extraction of the drawn amplifier lists each finger as a device of
its own (note 32). `tools/merge_fingers.tcl` folds the fingers of one device
back together: devices of one model with the same gate, bulk, length and
finger width, whose drain and source nets agree in either order, become one
device with the widths, junction areas and perimeters summed and ng set to the
count. The wire capacitances are kept as extracted, and the four dummy
transistors with every terminal on VSS are dropped. That leaves 42 devices and
212 capacitors, with the schematic's ports, for 335 extracted devices, so the
macro benches (`make pex`, the [[cell]] entry of signoff/awahold.toml) now
simulate the extracted amplifier. The access bench with it read 96 of 96 bits
in 2.799 ns at ss 85 C in 271 s (`signoff sim ... access --corner ss`, seven
runs side by side), against 2.674 ns on the schematic.

36. Trim moved the trip point the wrong way with the drawn amplifier
====================================================================

With the extracted amplifier in the trim bench at ss, every column ran to
magnitude 63 and its residual offset was beyond the 16 mV span of the final
bisection, with the side bit chosen right. The same netlist alone, with ideal
drive and a settled start, moved the trip point by -13 mV at side 0 and
magnitude 63, the schematic's direction. A rerun with the nodes saved showed the
cause: in the 3 ns trim cycle the node carrying the bank (53 fF of wiring
besides its capacitors, 11 fF of it to the dummy) was still 115 mV below the
other one when SAE rose, because X's reset recharged the bank only through the
steering gates. The low side then fell first, the opposite of the extra load's
effect. Each of BANK and DUMMY now has its own reset PMOS (2/0.13 um, as X's).
The trim bench at ss (two samples, `signoff sim ... trim --corner ss`) then
left residuals of at most 0.19 mV with the extracted amplifier and 0.56 mV with
the schematic, where the schematic had left 4.19 mV at sample 1 before, so the
schematic's shortfall of note 25 came from the same slow reset. Widening X's
and Y's reset devices to 4 um instead left two columns at magnitude 63 with
1.1 and 1.8 mV. The extracted trim step is 0.19 to 0.22 mV at ss, smaller than
the schematic's 0.48 to 0.51 mV, because the bank's wiring adds to X and Y.

37. Looser charge tolerance for the retention run
=================================================

A retention run with eight side by side takes 11 to 12.4 minutes, above its
8-minute line. The ss run of pattern 1, cut to its first 200 ns (17 writes),
was profiled with ngspice's `rusage all`, five runs side by side: 1,765
accepted and 396 rejected time points, 9,664 Newton iterations, 317 s. An
absolute voltage tolerance of 0.1 mV (vntol) or a current tolerance of 0.1 nA
(abstol) changed the count by under 3 %. A charge tolerance of 0.1 pC (chgtol)
halved the time points (809 accepted, 71 rejected, 228 s), but the whole run
then stopped with "time step too small" at vdd_pin at 1.242 us, at the wake,
and 50 fC stopped it at 20 ns. With the bank reset of note 36, a relative
tolerance of 2e-3 instead of 1e-3 cut the same 200 ns from 9,771 to 8,091
iterations and from 306 to 255 s (two runs side by side), short of the third
that the 8-minute line needs, and was not tried on whole runs. The default
tolerances stay; the row stays in signoff/pending with notes 14, 30 and 33.

38. First read after a write at ss with best-case passives, drawn amplifier
===========================================================================

With the extracted amplifier (notes 35 and 36) the access bench at ss devices
with best-case resistors and capacitors, 0 C, read 96 of 96 bits in 2.786 ns
(`make crossings`, runs/crossings.txt). The schematic amplifier, with the bank
reset of note 36, still read 80 of 96 bits there, losing the same first read
as in note 34 (`signoff sim tools/crossings.toml access --corner
ss_passives_bcs --at temp=0 --schematic`). The read's margin therefore rests on
the amplifier's parasitics, and its cause (note 34) is not mended: the row is
met on the extracted netlist, which the specification judges, and the read
stays a known weak point of the precharge after a write.

39. Model's block decks: loads left out
=======================================

The model bench takes its block delays from three small decks (benches/
model_timing.sp, model_sense.sp) and compares their sum with a run of the
whole macro (model_macro.sp). Three first cuts of those decks missed the
macro's figure. Gate stand-ins on SAE left out the extracted amplifiers'
wiring (about 12 fF each), and the replica wordline without its wire made
wordline to SAE 21 ps short; the timing deck now loads SAE with the sixteen
extracted amplifiers and carries the array's RWL, RBL and VSSA wire loads. A
sense read with no read before it resolved about 60 ps slowly at ss, because
the amplifier's internal nodes started fully charged, so the sense deck reads
twice, 10 ns apart, as the macro does. A wordline that fell before SAE halved
the split; the sense deck takes the wordline's lead from the timing deck. The
model then agreed with the macro within 0.05 to 0.75 % at the five corners
(`signoff sim ... model`, one corner at a time, extracted amplifier).

40. Sign-off over its 40-minute line: initial conditions and the trim step
==========================================================================

The release run of commit 8b681fc on 8 cores (`signoff run
signoff/awahold.toml --release`, fresh clone) took 2,201 s for its rows and
272 s for its planted faults, 2,473 s in all, so `make test`, which adds the
build, the unit tests and the amplifier's own configuration beside it, would
not have kept within its 40-minute line. The runs' CPU time was 16,560 s: retention
6,500, trim 6,391, wake 1,748, model 575, active 384, access 291, leakage 272,
trimflow 200, holdfail 172, noise 25. The fault that lengthens the replica
bitline wire reruns the model bench at five corners two at a time.

Every macro bench spent about 50 s in its operating point. ngspice's `rusage
all` on the model bench's macro deck at ss gave 77 s of analysis, 74.5 s of it
loading the matrix, over 1,782 iterations (443 of them in the operating point,
by dynamic gmin stepping). The same operating point without the array's
initial conditions took 12 s for 595 iterations; with one condition a cell
(node Q, 256 in all) 29 s; with both nodes (512) 52 s. The cost grows with the
count of initial conditions at a like count of iterations, almost all of it
in loading the matrix; ngspice's source was not read for the cause. So the
array's power-up state and the wake bench's settled state
now hold node Q alone, and QB follows through the cell's own inverter: the
operating point printed for the two cells looked at (row 0, columns 0 and 1)
had both nodes at the rails on their intended sides, and the benches below
read every word as written. Skipping the
first plain Newton attempt (noopiter) and dividing gmin by 100 a step saved
another 1.5 s and was not kept.

The trim bench's time step was bounded at 25 ps and its 102 ns took about
4,800 time points, so the bound, not the truncation error, set the step. At
50 ps, about the latch's regeneration time constant at ss 0 C, the six ss
samples and two each at ff and fs converged, and an ss run took 148 s instead
of 210 s with eight side by side. The trip points moved: after trim by at most
0.25 mV (two post-search bisection steps) in a column, before trim by one
pre-search step (0.39 mV), one code by one step, and the printed trim step by
up to 7 %. The bench's resolution is therefore about 0.25 mV, against the
1.5 mV row, where the worst figure is 0.81 mV.

Checked one run at one corner each, with the change (`signoff sim`): access ss
85 C 96 of 96 bits in 2.799 ns, as before; model ss 0.05 %; leakage ff the
same figures except the periphery's VDD current in retention, 1.467 instead of
1.512 uA; active tt 430.3 uA, as before; wake sf 256 bits in 12.93 ns, as
before; retention ss pattern 1 256 bits, wake 17.17 instead of 17.21 ns, the
other figures as before, in 518 s of analysis instead of 658 s (seven runs
side by side instead of eight).

41. Retention run above 8 minutes: relative tolerance on whole runs
===================================================================

With one initial condition a cell (note 40) a retention run at ss still took
518 s of analysis with seven side by side, above its 8-minute line. Note 37
had cut the first 200 ns by 17 % with a relative tolerance of 2e-3 but had not
tried whole runs. The retention deck alone now sets reltol=2e-3; the other
macro benches keep 1e-3, because the model bench compares the model with the
macro to a few tenths of a percent and the access bench times single reads.
All ten retention runs (`signoff sim signoff/awahold.toml retention --corner
C --at pattern=0,1`, eight side by side, then two) read 256 of 256 bits in
422 to 450 s of analysis, 379 to 386 s for the last two. Against the runs of
the release run of commit 8b681fc at 1e-3, the bits, VDDA in retention and
the VDD minimum at wake stayed the same; the smallest split at SAE moved by at
most 6.4 mV (ss 225.1 to 231.5 mV), the largest by at most 6.7 mV (fs 337.8
mV against its 350 mV row, 0.7 mV more than before), the wake time by at most
0.21 ns (ss 17.21 to 17.42 ns), the in-rush current by at most 11 % (sf 0.480
to 0.532 mA), and VDDA's minimum in the reads by at most 4.3 mV. In the
release run of commit 48afc6e the ten runs took 409 to 437 s; in the
fresh-clone CI of commit 25d325e 449.5 to 481.0 s, two of them (ss pattern 1,
tt pattern 0) just above the 8-minute line, so the row stays in
signoff/pending.

42. The macro's own trim mode at transistor level
=================================================

No bench had run the macro with TRIM_EN high (design review P3). The trimmode
bench (benches/trimmode.sp) drives the side bit of every column on one
buffered net and the six magnitude bits on another, holds CE low, and gives
five clock edges in trim mode with the side at 0, 0, 1, 1, 0, then reads words
0 and 15 after TRIM_EN falls. The first runs gave no value: the last read's
sample lay after the end of the run, and then CE stayed high into a third
edge whose sample did too; the measurement failed both times rather than
scoring a short run, and CE now falls after the second read. At every corner
(`signoff sim signoff/awahold.toml trimmode --corner C`, extracted amplifier)
all 80 decisions followed the side bit (side 0 reads 1), the highest wordline
in trim mode was 4.15 to 7.42 mV and the replica wordline 2.54 to 4.29 mV, and
both words read back right, 111 to 125 s of analysis a run with five side by
side.

43. Planted replica-wire fault no longer caught
===============================================

The planted fault replica_bitline_wire_tenfold (the replica bitline's wire
typed as 80 fF for 8 fF) was caught in the release run of commit 8b681fc only
at ss, where the model's access time came out 13.37 % short of the macro's
(the row allows 10 %; 7.1 to 8.9 % at the other corners). In the release run
of commit 6c4a6e9, after the array's power-up state was cut to one initial
condition a cell (note 40), the same fault gave 9.58 % at ss (3.046 ns
against the model's 2.754 ns, 3.179 ns before) and was not caught; the other
corners moved by under 0.1 %. Without the fault both commits gave the same
2.755 ns at ss. The two faulty ss runs differed from the start: the output
latches came out of the operating point with Q at 1.08 V in the first and at
0.26 V in the second, the first read left them in opposite states, and the
timed read's SAE rose 0.12 ns earlier in the second. The slip therefore sits
at the edge of the 10 % row at one corner, and which side it lands on follows
the operating point of the macro's bistable nodes, not the design. It stays
in the configuration as a listed miss (signoff/pending). Two other slips were
tried on the model bench at all five corners: the count of replica cells that
pull RBL typed as 4 for 8 moved the error to 4.05 to 4.45 %, and the wordline
wire typed as 300 um for 30 um to 0.87 to 1.29 %, neither caught. The wire
capacitance per micron typed as 2 fF for 0.2 fF in the netlist generator moved
it to 15.72 to 17.87 % at every corner, and is the planted circuit fault
wire_cap_per_um_tenfold on the model (`signoff sim signoff/awahold.toml model
--corner C` on a patched copy).

44. Kick at SAE and VDDA droop ten times their lines
====================================================

The retention runs now print the kick of the bitlines at SAE (kick_mv, row of
50 mV), the droop of VDDA after a read (vdda_droop_mv, row of 30 mV) and after
a write (vdda_droop_write_mv, no row). A read's sense enable is taken to start
at SAE's rising crossing of 10 % of the logic level. The kick is the fall of
the bitline that the cell does not pull (the higher of the pair at that
instant) until SAE falls through 50 %, and the droop is VDDA's fall from that
instant to its lowest before the next rising clock edge. Each is the worst
over every read and every column, and the write droop is taken from the
write's own clock edge. The 50 % crossing was tried first and missed part of
the kick: in the tt run below, between SAE's 10 % and 50 % crossings (130 ps)
the free bitline of column 0 had already fallen 20 mV and the pulled one
143 mV, so the split printed at 50 % (266.6 mV smallest) holds about 120 mV
that the amplifier itself added to the 144.8 mV split of that read at 10 %.

At tt, pattern 0, with the drawn amplifier's extraction of this tree (`signoff
sim signoff/awahold.toml retention --corner tt --at pattern=0`, 419 s of CPU
alone), every bit read back, and the kick was 735.5 mV, the read droop 133.2
mV and the write droop 334.3 mV. The cause is the one of design review D12:
the input pair's gates, about 130 fF a side, pull the bitlines (about 12 fF of
their own, note 47) to about 0.47 V at every read, and precharge refills 32 of
them from VDDA. The fix is the amplifier at the bitline's scale, and both rows
stand in signoff/pending until it lands.

The bitline-scale amplifier of note 48 with an earlier trim unit, extracted,
in the same run at tt pattern 0 (555 s of CPU) read every bit with a kick of
474.3 mV, a read droop of 147.1 mV and a write droop of 299.8 mV, and its
smallest split at SAE rose to 468.8 mV (486.2 mV largest, against
sae_split_max's 350 mV), so the replica timing tuned for the wide pair fires
SAE late for the faster bitline. The kick and droop rows stay pending until
SAE is retuned and ended by the decision.

45. Trim range and step of the drawn amplifier
==============================================

The trimrange bench (tools/trimrange_bench.tcl) runs one extracted amplifier
without mismatch, with its column's precharge and output latch, through all
128 codes in one ngspice run, and bisects each code's trip point in a window
of 4 mV around the one extrapolated from the two codes before it (1 + 7
cycles a code, 31.25 uV). It prints the range (the smaller of the two sides'
shifts at magnitude 63 against code 0), the largest and smallest magnitude
step and the steps that move against their side bit. A first version bisected
to 7.8 uV and took 172.6 s of analysis at tt; at 31.25 uV it took 146.8 s and
gave the same range and steps within 31 uV.

The table gives the figures at each corner (`signoff sim
signoff/awahold.toml trimrange --corner C`, one run at a time). The side bit
alone moves the trip point by the side step, against the direction in which
side 1 trims, so side 1 always has the smaller range.

====== ========= ========= ========= ========= ========= ========= ======
Corner Range     Side 0    Side 1    Step max  Step min  Side step CPU
====== ========= ========= ========= ========= ========= ========= ======
tt     20.969 mV 24.813 mV 20.969 mV 0.719 mV  0.156 mV  -5.938 mV 146.8 s
ss     14.281 mV 17.188 mV 14.281 mV 0.500 mV  0.094 mV  -4.281 mV 119.7 s
ff     29.125 mV 34.406 mV 29.125 mV 1.031 mV  0.000 mV  -8.000 mV 151.4 s
sf     17.625 mV 21.094 mV 17.625 mV 0.563 mV  0.156 mV  -4.813 mV 124.8 s
fs     24.188 mV 28.625 mV 24.188 mV 0.906 mV  0.125 mV  -7.188 mV 127.0 s
====== ========= ========= ========= ========= ========= ========= ======

No step moved against its side bit. The range row is 6 sigma plus the mean of
the untrimmed offset of the bitline-scale amplifier, 6 x 6.282 + 3.842 = 41.54
mV from its offset shares at tt, and the landed amplifier misses it at every
corner. Against its own 21.42 mV (6 x 3.327 + 1.459 mV) it misses at tt, ss
and sf, as design review D13 found. At ff the step misses its 1 mV row. There
the steps at which bits 0 and 1 turn off (3 to 4, 7 to 8, 43 to 44) reach 1.03
mV, those at which bit 0 turns off and bit 1 on average 0.36 mV, and two of
those on side 1 (37 to 38, 41 to 42) did not move the trip point by 31 uV.
Averaged over the code pairs that differ in one bit alone, bit 1 weighs 1.64
times bit 0 and bit 2 2.40 times bit 1 on side 0 (1.66 and 2.41 on side 1), so
the bank's low bits are not binary at ff. Both rows stand in signoff/pending
with these figures until the amplifier at the bitline's scale and its bank
land.

The bitline-scale amplifier of note 48 with an earlier trim unit (its own
layout extracted and merged as in this tree, the same bench) gave these
figures, 190.1 to 251.5 s of analysis a run. Its steps meet their row at every
corner and its side step is under 1.2 mV, but its range meets 41.54 mV only
at ff and fs.

====== ========= ========= ========= ========= ========= ======
Corner Range     Step max  Step min  Side step Reversal  CPU
====== ========= ========= ========= ========= ========= ======
tt     32.688 mV 0.688 mV  0.391 mV  -0.875 mV 0         251.5 s
ss     22.156 mV 0.594 mV  0.234 mV  -0.688 mV 0         192.6 s
ff     43.875 mV 0.938 mV  0.578 mV  -1.125 mV 0         217.0 s
sf     24.719 mV 0.563 mV  0.328 mV  -0.594 mV 0         190.1 s
fs     41.625 mV 0.875 mV  0.547 mV  -1.094 mV 0         193.6 s
====== ========= ========= ========= ========= ========= ======

46. Residual of codes fused at 25 C and 1.2 V
=============================================

`make fused-drift` (tools/fused_drift.tcl, the fused bench of
tools/fused_drift.toml) finds each column's code as the tester will, at 25 C
and 1.2 V on the corner's process, and bisects the residual with that code at
the corner's own temperature and supply, in one ngspice run a sample. The
circuit is the trim bench's, line for line up to its trim logic, and the
search is awahold_trim's with one vote in the deck's control language, so the
temperature and supply can change inside the run (`option temp` and
`alterparam vdd` with `reset`, which keep the sample's mismatch). At tt,
seed 1, the untrimmed trip points of the 16 columns agreed with the trim
bench's within that bench's 0.39 mV step, and 15 of the 16 codes were the
same; the sixteenth was one step off at a trip point 16 uV from zero. The
first full run lost the trip points of the tester's analysis when the
corner's analysis opened a new plot, so every vector that must outlive it is
now made before the first analysis.

The run of commit 27f2313 (runs/fused_drift.txt, the landed amplifier's
extraction, 30 runs one at a time, 4,235 s of CPU) gave the worst fused
residual as 2.922 mV (ff, sample 3), against 0.516 mV at the tester's own
point. A line through |residual| against the untrimmed offset has slopes of
0.005 to 0.150 at the far corners, with 0.40 to 0.78 mV left at zero offset
and 0.44 to 0.64 mV rms about it. Against the code's own shift the residual
moves by -0.24 (ss) to +0.23 (fs) of that shift, about the fifth that design
review D19 estimates. One run (ff, sample 2)
stopped with a time step too small on node VDD in the corner's analysis at
85 C and 1.32 V, and the record lists it as failed.

Twice the worst residual plus 5 sigma of the noise (0.2131 mV) is 6.91 mV,
far under the 50 mV of sae_split_min, so that row is unchanged.

47. The bitline is a fifth of the capacitance the plan assumed
==============================================================

The plan sized the input pair against a bitline of about 60 fF. One column of
the array (16 cells, the bitline wires and the column periphery with its
precharge off), charged by 10 uA for 1 ns from 1.2 V, measured 12.1 fF at tt,
13.0 fF at ss with worst-case passives and 11.2 fF at ff with best-case
passives (a one-column deck of the schematic cells, ngspice alone). A gate of
a quarter of that, about 3 fF, is a device of about 0.2 um2, whose threshold
mismatch alone (3.9 mV um over the square root of W L) is about 12 mV for
the pair, so its offset and trim range would grow threefold beside the
bitline-scale sizing of about 2 um2 a side (14/0.14 um, about 30 fF of gate,
two and a half times the bitline's own).

The same column with a 14/0.14 um pair, its wordline on for 0.5 ns and SAE
high for 0.5 ns after it (tt), showed the kick that such a pair leaves: the
bitline that the cell does not pull fell 554 mV while SAE was high and came
back to within about 50 mV once the amplifier reset, so most of the kick is the
pair's channel charge, borrowed and returned. Two NMOS devices of the pair's
size, gate on each bitline and source and drain on SAE, give that charge back
as SAE rises. They cut the fall during SAE to 57 mV, but their charge comes
ahead of the pair's: the bitline rose to 1.60 V on SAE's rising edge and fell
to 0.93 V after SAE fell. Fed through two inverters from SAE, or from
inverters on the tail or drain nodes, the same devices came too late (278 to
388 mV). None of these is in the design, and kick_mv stays open in
signoff/pending.

48. Amplifier at the bitline's scale and SAE ended by the decision, not kept
===========================================================================

Both fixes of design review D12 and D13 were built and simulated on a tree
of their own, and neither is in this design. The amplifier had a 14/0.14 um
input pair (1.96 um2 a side), latch NMOS of 8/0.6 um and PMOS of 4/0.3 um,
2 um resets, and a bank on each drain node whose units a NAND of each
magnitude bit with the side bit turned on, with the same seven trim pins.
Its drawing (4,131 um2) passed its own configuration (`signoff run
signoff/awahold_sa.toml`, SIGNOFF PASS). Its offset shares at tt (32
samples, schematic, `tools/sa_shares.tcl`) gave 6.03 mV of sigma and a mean
of +3.92 mV (pair 3.62 mV, latch NMOS 3.52 mV, latch PMOS 2.60 mV); a first
cut with a different trim unit gave 6.28 and +3.84 mV, which set the
trim_range bar at 41.54 mV. The worst noise on its extraction was 0.284 mV
(ff 85 C). Swept over every code on the extraction, its bank stepped at most
0.97 mV and spanned 22.8 mV at ss, 25.4 mV at sf, 33.7 mV at tt, 42.7 mV at
fs and 45.1 mV at ff: the span doubles from ss to ff and the one-sided bank
compresses (largest step 1.7 times the smallest), so six magnitude bits
cannot hold the range at ss and the step at ff together. A seventh bit
changes the TC port of the column and the macro. The product trim bench at
ss (two samples) trimmed every column to within 0.19 mV.

The control ended SAE once every column's OUTP or OUTN had fallen (a NOR and
NAND tree of the columns' decision outputs into a latch held until the
request falls), with the delay chain only a ceiling, drove SAE two stages
from the replica's detector, and pulled RBL with 12 replica cells instead of
8. The stimulus wrote word 0 with its inverse right after the reads and read
it in the next cycle. With both changes and the new extraction, the
retention runs (`signoff sim signoff/awahold.toml retention --corner C --at
pattern=P`, eight side by side) at tt pattern 0, ss patterns 0 and 1 and ff
pattern 0 read all 256 bits and the 16 written just before, with splits of
257 to 301 mV at SAE, kicks of 404 to 582 mV, read droops of 154 to 163 mV
and write droops of 271 to 327 mV, in 576 to 621 s of analysis each. The
access time at ss 85 C was 2.473 ns, 96 of 96 bits. Four runs stopped with a
time step too small at vdd_pin: sf pattern 0 at 1.203 us (and at 1.292 us
with a relative tolerance of 1e-3), ff pattern 1 at 1.261 us, fs patterns 0
and 1 at 1.372 us, all at the wake or at a precharge after a read. With a
1 ns step bound the sf run of pattern 0 went through (256 and 16 bits, a kick
of 425.5 mV, a read droop of 136.8 mV) in 612 s of analysis, which moves the
stop and costs time, as in note 30; the other stopped runs were not tried
so. The changes were not kept: retention rows met at every corner before would fail
at four runs, every run took a fifth longer, and the kick, droop and range
rows were still missed. The kick is the pair's channel charge on a 12 fF
bitline (note 47), which neither the smaller pair nor the shorter SAE
removes, and the droop follows from the low bitline left near 0.5 V by the
split and the kick until the precharge.

49. Retention run time against the solver's options
===================================================

The retention run at tt, pattern 0, of this design took 433 s of analysis
with five to six other runs on the machine. Its 3,529 accepted time points
fall about 1,350 in the 17 writes, 500 in the 1 us hold (the 2 ns step bound)
and 1,650 in the wake and the 16 reads. `rusage all` on its first 200 ns gave
166 s for 7,496 iterations, about 20 ms an iteration, 92 % of it loading the
matrix. On that segment, with nothing else changed, a limit of six
iterations a time point (itl4) and device bypass left the 7,496 iterations
as they were, so the kit's devices are evaluated at every iteration; first
order gear ran past twice the time and was stopped; a truncation tolerance
of 14 cut the time points to 1,126 but raised the iterations to 8,125 and
the time to 188 s. On the whole run that tolerance gave 2,827 time points and
414 s, 4 % less, and moved the smallest split at SAE from 266.6 to 233.9 mV,
so it was not kept. The run time is set by about 3,500 transistors at about
5 us an iteration each, and the retention_run_time item stays open.

50. Read right after a write in the retention and wake runs
===========================================================

A read right after a write of the opposite value to the same word had its own
case only at one crossing (notes 34 and 38). The retention and wake stimuli
now write word 0 with the inverse of its pattern after the last read and read
it in the next cycle, so every corner checks it without a run of its own. The
measurement (raw_bits in tools/awahold_meas.tcl) pairs each enabled write
with a read of the same word at the next enabled edge and scores Q at the
read's sample against the data written. The retention post scores the held
pattern without that pair, and the wake bench scores the held words on the
waveform before it. The run grows by two cycles and 20 ns.

The ten retention runs (`signoff sim signoff/awahold.toml retention --corner
C --at pattern=P`, eight side by side, extracted amplifier) read 256 of 256
held bits and 16 of 16 after the write at every corner, in 412.6 to 449.6 s of
analysis each. The smallest split at SAE is 183.0 mV at sf (191.5 mV in the
release run of commit 48afc6e) and the largest 337.8 mV at fs. The
five wake runs (`signoff sim signoff/awahold.toml wake --corner C`) read 256 of
256 and 16 of 16 in 322 to 349 s of CPU. Over the same retention runs the
kick is 611.4 to 868.4 mV (ff), the read droop 120.3 to 136.5 mV (fs) and the
write droop 286.7 to 373.7 mV (ff).

51. Retention run time: where the iterations go
===============================================

The retention run at tt, pattern 0, was profiled with ngspice's `rusage all`
at stops on the sources' own breakpoints (200, 1200 and 1235 ns), which leave
the step sequence as it was: the run gave the same figures as the `signoff
sim` run of the same deck, which ran beside it, in 422.7 s of analysis. The
table gives each phase. The operating point, in the
writes' row, took 247 iterations and 14.8 s.

========= ========== ======== ======== ========== ========
Phase     Iterations Accepted Rejected Iter./acc. Analysis
========= ========== ======== ======== ========== ========
writes    7,743      1,353    302      5.7        165.2 s
hold      1,258      532      10       2.4        26.3 s
wake      325        64       14       5.1        5.6 s
reads     11,553     1,747    562      6.6        225.5 s
whole run 20,879     3,696    888      5.6        422.7 s
========= ========== ======== ======== ========== ========

An iteration costs about 20 ms, 92 % of it loading the matrix. A read cycle
takes about 640 iterations and a write cycle about 400, because the reads add
the amplifiers' regeneration, the kick of the bitlines at SAE and their refill
from VDDA (note 44), and a quarter of the reads' time points are rejected. In
the hold 500 of the 532 points sat on the 2 ns step bound with nothing moving.
Each clock and data edge restarts the step at 10 ps or less at both of its PWL
corners, which gives about ten points in the first 0.25 ns after every edge.

Each lever below was run on a copy of the deck that signoff wrote, with the
same stops, two at a time with other work on the machine, so the iteration
counts compare better than the times. The bound of the next paragraph is in
every lever after it. Runs that stopped or were stopped early are compared on
the writes (reference 7,736 iterations, 1,350 accepted, 302 rejected points).

The step bound is now 20 ns, and VRET carries points every 2 ns from its fall
at 1200 ns to the clock's restart at 1235 ns, which hold the step there while
the header turns MPV on in stages (note 33). The hold took 91 points and 351
iterations instead of 532 and 1,258, and the whole run 20,100 iterations and
408.7 s instead of 20,879 and 422.7 s. Every figure stayed the same except the
wake time, 10.83 ns instead of 10.49 ns, because VDDA's rise after RET falls
came about 0.3 ns later. The wake time depends on the steps in the staged
turn-on. With a plain bound of 0.5 ns instead of 2 ns the old deck gave
10.69 ns in 495.3 s, and points every 0.5 ns instead of every 2 ns gave
10.94 ns in 434.1 s, every other figure within 0.1 mV of the old run. Each of
VRET's points starts a first-order step, which delays the rise a little, so
the kept deck's figure lies 0.14 ns above that of the finest plain bound and
the old deck's 0.20 ns below it. This lever is kept.

The table gives the levers that were run on the whole deck (splits at SAE,
wake time, VDDA's minimum in the reads, kick and read droop).

============== ========== ======== ======= ======= ======== ======== ======= =======
Lever          Iterations Analysis Min     Max     Wake     VDDA min Kick    Droop
============== ========== ======== ======= ======= ======== ======== ======= =======
none           20,879     422.7 s  259.3   274.9   10.49 ns 862.4    735.5   133.2
20 ns bound    20,100     408.7 s  259.3   274.9   10.83 ns 862.4    735.5   133.2
reltol 3e-3    17,216     348.0 s  246.0   275.1   10.79 ns 862.1    736.1   128.5
reltol 4e-3    19,050     375.6 s  228.0   269.4   10.68 ns 857.8    737.2   134.4
============== ========== ======== ======= ======= ======== ======== ======= =======

Voltages are in mV. A relative tolerance of 3e-3 cut the run by 15 % in
iterations but moved the smallest split at SAE by 13.3 mV, and 4e-3 took more
iterations than 3e-3 for fewer points, so neither is kept. The split at SAE is
sensitive to the steps near SAE because the input pair pulls both bitlines
down by hundreds of millivolts within a few hundred picoseconds of it (note
44). The other levers were judged on the writes.

* Truncation tolerance cut by the factor by which reltol was raised (reltol
  3e-3 with trtol 4.667, 4e-3 with 3.5), so the truncation limit stays and
  only Newton's convergence test loosens: the same 1,350 and 302 points and
  7,618 and 7,566 iterations, 2 % fewer. Newton's iterations are not set by
  its tolerance.
* Gear of order up to 3 (maxord=3): the same counts, point for point.
* A charge tolerance of 20 fC (chgtol, twice the default): 1,130 accepted
  points but 8,442 iterations.
* Source edges of 0.2 ns instead of 0.1 ns (the stimulus typed out by
  tools/gen_stimulus.tcl with its ramp at 0.2 ns): 1,097 accepted points but
  7,614 iterations, 1.6 % fewer.
* At most six iterations a time point (itl4=6): the same counts in the writes
  and the hold, as note 49 found on the writes.
* The trapezoidal method: 6,144 iterations and 997 points in the writes, but
  the run stopped with time step too small at vdd_pin at 1.2466 us, while SAE
  was high in the second read after the wake. With the damping factor xmu at
  0.45 and at 0.4 it stopped at 1.2865 us, at SAE of the sixth read, at the
  same node.

Fewer and longer time steps take more Newton iterations each, so the count
stays near 7,700 in the writes whatever the step sequence, and only a lever
that removes points where nothing moves pays without moving a figure. The
bound of 20 ns saves about 3 % of a run. The rest is set by about 3,500
transistors at about 20 ms an iteration, mostly in the reads, and the
retention_run_time item stays open.

The ten retention runs with the 20 ns bound (`signoff sim
signoff/awahold.toml retention --corner C --at pattern=P`, commit 230c02e,
two side by side with two to four other ngspice runs on the machine) read 256
of 256 held bits and 16 of 16 after the write. The table gives their analysis
times and figures. Both patterns gave the same figures at every corner, to the
digit printed, because the inverse checkerboard is the checkerboard shifted by
one column and the columns are alike.

====== =============== ======= ======= ======== ======== ======= ======= ========
Corner Analysis (0, 1) Min     Max     Wake     VDDA min Kick    Droop   Wr droop
====== =============== ======= ======= ======== ======== ======= ======= ========
tt     412.1, 430.6 s  259.3   274.9   10.83 ns 862.4    735.5   133.2   334.3
ss     377.5, 437.3 s  207.6   237.5   17.74 ns 779.7    611.4   134.1   286.7
ff     385.7, 392.3 s  277.9   284.0   7.14 ns  946.5    868.3   119.5   373.7
sf     418.8, 365.0 s  183.0   201.5   12.27 ns 766.7    631.5   121.7   307.5
fs     372.0, 374.0 s  328.8   337.8   9.52 ns  960.2    847.9   136.5   356.5
====== =============== ======= ======= ======== ======== ======= ======= ========

Voltages are in mV. The wake time at ss is 17.74 ns, against 17.42 ns in the
release run of commit 48afc6e and the 20 ns row. Against the ten runs of note
50 the splits at SAE (183.0 to 337.8 mV) and the write droop (286.7 to 373.7
mV) are the same, the kick spans 611.4 to 868.3 mV instead of 611.4 to 868.4
mV and the read droop 119.5 to 136.5 mV instead of 120.3 to 136.5 mV. The
analysis times are not comparable with the 412.6 to 449.6 s of those runs,
which ran eight side by side.

52. Eight-bit trim code on the bitline-scale amplifier, not kept
================================================================

The range row asks for 41.54 mV at ss and the step row for at most 1 mV at
ff, and the shift of a unit doubles from ss to ff (note 48), so six magnitude
bits cannot give both. A code of a side bit and seven magnitude bits (TC7 the
side, TC[127:0] at the macro, the search eight decisions long) was built on a
tree of its own, with the trim logic, the model, the trim, trimrange and fused
benches and their measurements widened to it, and the bitline-scale amplifier
of note 48 given a seven-bit bank. It is not in this design, because the
amplifier it trims could not join the macro (notes 53 and 54); the code stays
at seven bits, and trim_range and trim_step stay in signoff/pending.

Three banks missed the rows before the one below (each swept on the
schematic, one amplifier with its column's precharge and output latch).
Series switches whose units' channels float when off (51 devices) misread
codes after a change: after code 1:127, code 0:1 read -19.2 mV at ss. A bit 6
that took a fixed capacitor off the opposite node left the carry from 63 to 64
against the side bit at ss or above 1 mV at ff for every finger count, since
that carry compares the capacitor with the node's own capacitance, which does
not scale from ss to ff as the units do. Seven binary bits with no other load
on the drain nodes gave a largest step at ff 3.6 to 3.8 times the mean step
at ss, where both rows together allow 3.06. A fixed MOS capacitor on each
drain node lowered that ratio, and the bank built has units of 0.15/0.34 um
(bit k of 2^k fingers), a 1.2/1.0 um capacitor on each node (4.5 um2 on the
schematic first, which with the drawing's 44 fF of wiring on X and Y left only
29.9 mV at ss), and NANDs of each magnitude bit with the side bit that share
one side device a node, 73 devices as before. Its drawing (52.65 by 125.22 um)
passed its own configuration (`signoff run signoff/awahold_sa.toml`, SIGNOFF
PASS) once the wider driver row got n-well ties on its axis for LU.a.

One amplifier swept through all 256 codes in one ngspice run (a deck after
tools/trimrange_bench.tcl, 31.25 uV, two such runs side by side) gave on the
extraction:

====== ========= ========= ========= ========= ========= =======
Corner Range     Step max  Step min  Side step Reversals CPU
====== ========= ========= ========= ========= ========= =======
tt     63.410 mV 0.750 mV  0.375 mV  -0.996 mV 0         345.4 s
ss     43.547 mV 0.531 mV  0.188 mV  -0.703 mV 0         297.0 s
ff     84.137 mV 0.969 mV  0.391 mV  -1.270 mV 0         337.8 s
sf     48.785 mV 0.594 mV  0.172 mV  -0.684 mV 0         313.4 s
fs     80.129 mV 0.938 mV  0.406 mV  -1.309 mV 0         345.7 s
====== ========= ========= ========= ========= ========= =======

The product bench widened to 256 codes (`signoff sim signoff/awahold.toml
trimrange --corner ss`, one run, 314.6 s of analysis) gave 43.562 mV, a
largest step of 0.531 mV and no reversal at ss. Both rows are met at every
corner, with 4.8 % of margin on the range and 3 % on the step; the largest
step at ff is the carry into bit 4 (bit 4 2.02 times bit 3), and the plan's
budget of 0.56 to 0.9 mV a step is not met (0.343 mV mean at ss, 0.969 mV
largest at ff). The schematic, without the wiring on X and Y, moves each unit
about one and a half times as far and misses the step row at tt, ff and fs
(1.156, 1.594 and 1.531 mV). Its offset shares at tt (`tools/sa_shares.tcl`,
32 samples, 1,089 s) are 5.41 mV of sigma and +3.37 mV of mean, under the
6.03 and +3.92 mV of the record that set the bar; the noise on the extraction
is 0.148 mV (ss) to 0.239 mV (ff). The heavier drain nodes slow the decision:
1 mV past the trip point at ss 1.08 V 85 C, the extraction takes 388 ps from
SAE to the first output at code 0 and 431 ps at side 1 magnitude 127, against
192 ps for the six-bit amplifier's schematic.

53. Amplifier inputs isolated from the bitlines, not kept
=========================================================

The kick is the pair's channel charge taken from a 12 fF bitline (note 47),
so the amplifier's inputs were cut off from the bitlines at SAE, on a tree of
its own with the bitline-scale amplifier. Each column got a PMOS pass device
from BL to INP and from BLB to INN, gates on a line ISO from the control, high
from before SAE until the detector resets after the replica bitline is
precharged, so the amplifier resets with its gates still isolated and the
gate nodes refill with the bitlines.

In a one-column deck (16 schematic cells, the bitline wires, the colperi, the
amplifier's schematic and the output latch, driven by kit buffers, 2 to 3 s a
run) the bitline that the cell does not pull fell 498 to 753 mV during SAE
with the gates tied and at most 4.2 mV with 1 um pass devices. But the isolated
gates then followed the pair's source down by 0.70 to 1.06 V, and the
amplifier did not decide at ss or sf: a gate node has only the pass device's
junction and its wire beside the pair's own gate, so the gate follows the
source when the tail turns on. A matched pair of MIM capacitors (1.5 by 1.5
um, about 3.4 fF) from SAE to INP and INN lifts both gate nodes as the tail
turns on, and with it every corner decided as fast as with the gates tied.
The lift takes the higher gate node to 1.31 V (sf) to 1.54 V (ff), above the
1.32 V top of the supply on thin-oxide devices. The pass devices lift the
bitlines by 50 (ss) to 99 mV (ff) as they turn off, a rise.

In the macro, the wordline stays on about 300 ps after the replica detector
trips (its enable, then the row decoder's enable gate, inverter, row gate and
wordline driver), and a bitline cut off from its gates falls at the cell
current on its own 12 fF, so ISO was set only once the wordline enable had
fallen and SAE was started by ISO. Four recorded attempts at the split, each
a retention run at tt pattern 0 (`signoff sim signoff/awahold.toml retention
--corner tt --at pattern=0`, three side by side with other work), read every
bit with a kick of 0 to 9.5 mV:

=================================== ================ ======== ======
Step                                Split at SAE     Droop    Time
=================================== ================ ======== ======
ISO from the detector, 12 replicas  969.6-986.0 mV   155.7 mV 498 s
ISO after the wordline enable       916.4-938.1 mV   116.2 mV 485 s
1 um pass devices, 8 um detector,   648.2-667.8 mV   87.6 mV  518 s
16 replica cells
wordline enable as one NOR with DET 561.1-576.5 mV   77.2 mV  543 s
=================================== ================ ======== ======

With the last step the ten runs gave splits of 437.9 (sf) to 659.2 mV (fs)
against sae_split_max's 350 mV, read droops of 60.6 to 86.3 mV against 30 mV,
and 457 to 543 s of analysis each; the sf run of pattern 1 stopped with a
time step too small at vdd_pin at 1.369 us, in the reads. The gate nodes hold
about 215 mV of the 570 mV the bitlines reach at tt, because the pass
device's resistance leaves the 30 fF gate behind the 12 fF bitline while the
wordline is on. The access time at ss 85 C was 3.316 ns (96 of 96 bits). The
same tree with a relative tolerance of 3e-3 moved the smallest split at tt by
42 mV (519.4 against 561.1 mV). The isolation is not in this design: it meets
the kick row but breaks sae_split_max and one binding retention run, and its
runs took up to 543 s, past the 8-minute line. The split and the droop follow the wordline's
time on, which the row decoder sets.

54. The bitline-scale amplifier with a faster wordline end, not kept
====================================================================

Without isolation, the eight-bit amplifier of note 52, the faster wordline
end of note 53 (the enable one NOR of the access window and DET, the detector
8 um against 0.3 um, 16 replica cells) and the 20 ns step bound of note 51
were run together in the macro (`signoff sim signoff/awahold.toml retention
--corner C --at pattern=P`, up to four side by side). At fs pattern 0 every
bit read back, with a split at SAE of 443.7 to 468.9 mV (sae_split_max
350 mV), a kick of 535.9 mV and a read droop of 128.8 mV; at sf pattern 1,
280.1 to 305.3 mV, 407.1 mV and 109.2 mV; tt pattern 0 stopped with a time
step too small at vdd_pin at 1.2666 us, in the reads. The lighter amplifier
speeds the bitline, and the wordline's end, four gates after the enable, is
too late for it at the fast corners; every run of this amplifier in the
macro so far has stopped at vdd_pin in some read (notes 48 and 53), which the
wide pair never did; note 55 follows the tt stop. The amplifier, its eight-bit code and this control are
not in this design.

55. Retention reads stopped at the regeneration of the light amplifier
======================================================================

With the amplifier at the bitline's scale, its eight-bit bank and the NOR
wordline end (note 54, not in this design), the tt retention run of pattern 0 stopped with "time step too
small" at vdd_pin at 1.2666 us, in the fourth read after the wake, while the 16
amplifiers regenerated (SAE at 1.06 V, OUTN of column 0 at 0.43 V). The deck
that `signoff sim signoff/awahold.toml retention --corner tt --at pattern=0`
writes was copied and run outside signoff with one change a copy, one thread a
run, beside two to six other ngspice runs. Every copy without a tolerance
change stopped at 1.2666 us.

The circuit does nothing unphysical before the stop. With every node saved
from 1255 ns to the stop (136 points, 1,600 nodes), the node voltages stay
between -0.231 V, on the internal node of a row decoder NAND, and 1.390 V, on
the first stage of the SAE delay chain, which the Miller charge of its 0.7 um
devices lifts when REQ rises. RBL dips to -87 mV when RWL falls. As SAE rises,
the amplifier outputs reach 1.338 V, the bitlines 1.230 V and VDDA 1.215 V.
The supply current stays under 7.9 mA. At code 0 (TC7 low) PX, the foot shared
by the X bank, has no driven path, but it holds 0.047 to 0.050 V in every
column over the whole window, PY sits at VSS and the 224 bank nodes at 1.160
to 1.219 V. No node jumps between two points.

As far as these runs show, the stop is in the solver. Through the regeneration
the step grew to 43 to 64 ps, seven points from 1266.26 to 1266.60 ns, and the
next step failed. Resumed from a stop at 1266.59 ns, that first attempt ended
with "too many iterations without convergence", every device voltage finite and
within 0.1 V of the last point. When the unchanged deck gave up, the gate
voltage of 4,192 of the 4,195 PSP instances read NaN (`show all` after the
run). The solution went to NaN somewhere in the cut steps and no smaller step
converged after it. vdd_pin, the first node of the deck after the supply
source, is then likely only the first node that the convergence test reaches.
At most 50 iterations a time point (itl4) and ngspice's voltage-based
truncation (newtrunc) each stopped at the same instant.

Tighter tolerances took the run through. ngspice holds the truncation error of
each charge to the relative tolerance times the larger of that charge and
chgtol (10 fC by default). Apart from the latch NMOS (about 34 fF of gate
each), the light amplifier's devices and the output latch they drive carry
under 15 fF of gate each (the input pair about 14 fF, the reset devices about 2
fF), while the wide pair of the earlier amplifier carried about 130 fF a side
(note 30). With chgtol at 1, 3 or 5 fC, or with the relative tolerance at 1e-3
instead of the bench's 2e-3, the run read every bit. The largest step from
1266.25 to 1266.60 ns was still 46 to 63 ps in those runs, against 64 ps in the
one that stopped, so the length of that step alone does not explain the stop,
and any of these changes moves the whole step sequence. Each of them costs
points in the writes and in the reads. The table gives the copies that were
run.

====================== ========= ======== ====== ====== ======================
Copy of the deck       End       Analysis Points 1st rd Result
====================== ========= ======== ====== ====== ======================
all nodes from 1255 ns 1.2666 us 306.7 s  136           stop, vdd_pin
20 more vectors        1.2666 us 302.6 s  1,900  97     stop, vdd_pin
show all after run     1.2666 us 292.4 s  1,900  97     stop, PSP voltages NaN
stop, then resume      1.2666 us 261.6 s  1,902  97     too many iterations
itl4=50                1.2666 us 303.2 s  1,900  97     stop, vdd_pin
newtrunc               1.2666 us 282.7 s  1,900  97     stop, vdd_pin
chgtol=1e-15           1.42 us   825.2 s  6,663  215    256 of 256, 16 of 16
chgtol=3e-15           1.42 us   672.3 s  4,841  150    256 of 256, 16 of 16
chgtol=5e-15           1.42 us   583.9 s  4,143  126    256 of 256, 16 of 16
reltol=1e-3            1.42 us   650.7 s  4,437  135    256 of 256, 16 of 16
====================== ========= ======== ====== ====== ======================

Points are the saved time points of the whole run and of the first read cycle
(1235 to 1245 ns). The first copy saved only from 1255 ns. The next table gives
the figures of the runs that went through, from tools/retention_post.tcl on
their tables.

============ ============= ======= ======= ======== ======
Copy         Split at SAE  Kick    Droop   Wr droop Wake
============ ============= ======= ======= ======== ======
chgtol=1e-15 407.1 - 413.3 475.7   127.1   266.5    9.26
chgtol=3e-15 401.6 - 412.9 473.6   126.8   269.6    9.23
chgtol=5e-15 399.8 - 409.1 470.7   124.2   271.5    9.30
reltol=1e-3  395.7 - 408.3 473.5   126.1   270.0    9.34
============ ============= ======= ======= ======== ======

Voltages are in mV and the wake in ns. Every one of these runs took more than
the 8 minutes that a run may take with eight side by side, measured here beside
two to six other runs, and only tt pattern 0 was run, so no tolerance was taken
into the bench. The stop has no circuit cause that these runs found, and it
stays open.

56. Split at SAE of the light bitline, the wordline enable straight to the rows
==============================================================================

On the tree of notes 54 and 55 (the amplifier at the bitline's scale with its
eight-bit bank, about 42 fF on each bitline instead of 142 fF; not in this
design) the retention runs gave splits at SAE of 443.7 to 468.9 mV at fs
pattern 0 and 280.1 to 305.3 mV at sf pattern 1, against the 350 mV of
sae_split_max. The timing deck (benches/model_timing.sp, run alone in ngspice
at the retention runs' sf and fs settings) shows why. DET tripped before the
data wordline was up (1244 ps and 1258 ps after CLK at sf), and the wordline
fell only after SAE (1666 ps against 1606 ps), five gates after DET (the
enable NOR, the decoder's NAND2 with RETB and its inverter, the row's NAND3
and the wordline driver). The split was then set by the detector-to-SAE chain
and not by the replica, and the lighter bitline turned that time into a
larger split.

The rows now take WLEN straight from the control, and the decoder's NAND2 and
inverter are removed. The control holds WLEN low in retention and in trim
(OK low, so ACTB high), so RET is no longer needed to keep the rows off. The
enable NOR is 10 um against 5 um and the access NAND2 3.2 um to drive the 16
row gates. The row gate's enable PMOS is 1.2 um and the wordline driver's
NMOS 3 um, for the wordline's fall. The wordline then falls three gates after
DET and ahead of SAE at every corner.

The first version (not kept) tied RWL to WLEN through a silicided-poly link, so
the replica led the data wordlines by the whole row path. The detector then
tripped while the data wordlines were still rising (WL15 open 145 ps at fs
and 230 ps at sf in the timing deck) and the splits fell to 0.2 to 16.1 mV at
fs pattern 0, with 232 of 256 bits read, and 22.5 to 96.7 mV at ss pattern 0.
The sf run of pattern 1 stopped with "time step too small" at vdd_pin at
1.277 us, in the fifth read after the wake, after reads of 21 to 37 mV. RWL is
now buffered off WLEN by two inverters, so the replica starts ahead of the
data wordlines by less than the row path.

With the buffer at 2/1 um and 4/2 um (even in the table below) the splits were 319.3 to 326.9 mV at fs, above the 300 mV aimed at
for the fastest corner. The buffer is now skewed for the rise of RWL (skewed,
1/1.2 um and 5/1.5 um), which shortens the data wordline's pulse by 16 ps at fs and 24 ps at
sf in the timing deck. The retention runs below (`signoff sim
signoff/awahold.toml retention --corner C --at pattern=P`, three side by side
with other runs on the machine) read 256 of 256 held bits and 16 of 16 after
the write. None stopped.

====== ======= ======= ======== ======= ======= ======== ======= ======= ========
Buffer Corner  Pattern Analysis Min     Max     Wake     Kick    Droop   Wr droop
====== ======= ======= ======== ======= ======= ======== ======= ======= ========
even   fs      0       488.4 s  319.3   326.9   8.03 ns  518.6   81.2    311.4
even   sf      1       491.3 s  209.6   236.3   10.61 ns 401.0   70.0    264.8
even   ss      0       498.8 s  252.3   262.8   15.24 ns 383.4   83.1    254.5
even   tt      0       527.8 s  283.9   296.8   9.25 ns  465.7   82.0    280.8
even   ff      0       503.9 s  254.9   277.6   5.77 ns  545.2   71.0    320.0
skewed fs      0       460.3 s  240.2   280.5   8.03 ns  523.7   72.9    311.5
skewed sf      1       419.5 s  187.2   212.4   10.61 ns 403.2   66.2    261.8
skewed ss      0       475.0 s  221.4   235.9   15.24 ns 384.3   77.8    251.1
skewed tt      0       588.0 s  246.8   260.0   9.24 ns  462.7   75.9    282.3
skewed ff      0       561.5 s  195.1   237.3   5.77 ns  544.4   63.3    317.0
skewed fs      1       561.8 s  240.2   280.5   8.03 ns  523.7   72.9    311.5
====== ======= ======= ======== ======= ======= ======== ======= ======= ========

Voltages are in mV. VDDA held within 0.2 mV of VRET in every run. The fs run
of pattern 1 gave the figures of pattern 0 to the digit, in 561.8 s against
460.3 s, so the analysis times here follow the load of the machine as much as
the deck. They stay above the 6 minutes of retention_run_time, and the runs
took 7.1 to 9.9 minutes of wall time each (9.5 to 9.9 for tt, ff and fs
pattern 1 of the skewed buffer), above the 8-minute line. The kick and the read droop (Droop, after reads) stay above their rows
of 50 mV and 30 mV.

This row decoder and control bring the split of the light bitline into its
band at the corners run, and no run stopped, but with the retention runs above
the 8-minute line and kick_mv and vdda_droop_mv still missed they are not in
this design. The patterns 0 of sf and 1 of ss, tt and ff, and the access,
model, trim, trimmode and wake benches were not run on that tree.

57. What the light amplifier costs a retention run
==================================================

The tree of note 56 (the amplifier at the bitline's scale with its eight-bit
bank, the wordline enable straight to the rows, the skewed replica wordline
buffer, 16 replica cells; not in this design) and this design were run side by
side at tt, pattern 0 (`signoff sim signoff/awahold.toml retention --corner tt
--at pattern=0 -j 1`, commits 68ec033 and 31f9588, with five other runs on the
eight cores). Each read all 256 held bits and the 16 written just before.

============= ======== ======== ======= ======= ======= =======
Tree          Analysis CPU      Min     Max     Kick    Droop
============= ======== ======== ======= ======= ======= =======
this design   443.5 s  452.4 s  259.3   274.9   735.5   133.2
note 56 tree  522.0 s  535.2 s  246.8   260.0   462.7   75.9
============= ======== ======== ======= ======= ======= =======

Voltages are in mV. The light tree's run took 18 % more. Copies of its deck
with `rusage all` (run by hand, four side by side) counted 20,958 iterations,
3,396 accepted and 1,054 rejected time points in 509.9 s, against 20,100
iterations for this design's deck in note 51, so the iterations are within 4 %
and each iteration costs about 13 % more. The light tree carries about 440 more
transistors than the 3,760 of this design: 26 more in each amplifier (73
against 47, of which 42 are the bank's NAND bit drivers) and 8 more replica
cells. An iteration's cost follows the count of PSP instances, and the
amplifier's bank logic is where the count grew.

Two solver tolerances that note 51 did not try were run on the same copies.
Neither changed the work: an absolute current tolerance of 1e-10 A gave 20,771
iterations in 503.9 s, 1e-9 A 20,727 in 506.9 s, and a voltage tolerance of
10 uV 20,709 in 510.2 s. The smallest split at SAE moved from 246.8 to 250.3 to
250.7 mV, the wake time by 0.03 ns and every other figure by at most 0.1 mV.
Newton's iterations here are not set by the convergence tolerances, as note 51
found for reltol. None is in the bench.

The light amplifier therefore joins the macro only once its bank needs no more
transistors than the landed one's; a bank whose side bit switches the bank's
gate node to X or Y, with one inverter a magnitude bit shared by both banks,
needs about 47 in all and is the next step.

On the eight-bit tree the transistor trim bench (`signoff sim
signoff/awahold.toml trim --corner ss`) gave no value in any of its six runs:
ngspice stopped at circuit set-up with "realloc: can't allocate -2147483648
bytes". The co-simulated trim logic then had 147 input bits (3 controls, 16
sense results and 128 fuse bits, all fuses held low by the bench). Copies of
that deck set up with 144 input bits and stopped with 146 or more, with or
without a larger input queue (queue_size 512), whatever node the fuse bits
shared. A bench module (benches/trim_logic_bench.sv on that tree, commit 0112f94)
that ties the fuse inputs low inside leaves 19 inputs, and the six runs at ss
then trimmed largest untrimmed offsets of 7.62 to 18.16 mV to 0.0625 to 0.4375
mV (row offset_trimmed, at most 1.5 mV), on the amplifier's drawing of note 52.

58. Trim bank switched at its gate node, not kept yet
=====================================================

The bank of note 52 spent 44 of the amplifier's 73 devices on the drivers of
its 14 channel lines, and every PSP device adds to the cost of an iteration in
the macro's runs (note 57). On a tree of its own (the eight-bit tree of note
56 with the trim bench of note 57, commits a2694af and 6286ea7; not in this
design) the amplifier has one bank of 127 unit fingers
(0.15/0.58 um, bit k of 2^k fingers) with its gates on a node BANK, and a
matching load of 127 fingers of the same unit, channels on VDD, on a node
DUMMY. Four PMOS switches of 24/0.13 um connect BANK to X and DUMMY to Y with
TC7 high, and the reverse with TC7 low, so neither node floats and codes 0 and
128 load X and Y alike. One inverter of each magnitude bit drives the channels
of that bit. BANK and DUMMY have reset devices of their own, and X and Y no
fixed load, since the switches' channels and junctions take its place. The
amplifier has 41 devices (core 11, resets of BANK and DUMMY 2, side inverter
2, switches 4, bit inverters 14, bank 7, matching load 1) and its drawing is 36.56 by 135.04
um.

Three failures were met on the way, each on the extraction unless stated.

* The switches halve the bank's effect, mostly through their own channel and
  junction capacitance on X and Y, so a wider switch loses more. The codes
  group of tools/sa_shares.tcl (schematic, its span widened to 160 mV except
  for the note 52 bank and the ss run of the 12 um switches) gave one unit's
  mean shift on side 0 as in the table below. The unit is longer to make up
  for it.
* With 0.60 um units and 12 um switches the trip point at ss stopped near
  30 mV and moved back as units turned on (27 steps against the side bit, 53
  with 0.75 um units). BANK was recharged only through its switch, which
  conducts little near mid-rail at ss: in a transient at code 1:127 and ss,
  X started the next decision at 1.041 V and Y at 1.081 V, with BANK at
  1.033 V. NMOS beside the switches made it worse (64 reversals), because
  BANK then fell to VSS. Reset devices of 2 um on BANK and DUMMY removed
  every reversal.
* With the bank on one side of the axis, BANK carried 36.3 fF of wiring
  against 32.4 fF on DUMMY (its trunk ran beside TC7 and the channel lines).
  That left a gap between codes 0 and 128 in which no code trims, +3.6 mV at
  ss and +7.1 mV at ff. The bank and the matching load now change sides from
  row to row and TC7 and TC7B run on mirrored trunks, which cut the
  difference to 2.2 fF (0.4 fF in the final drawing) and the side step to
  0.19 mV or less.

The probe runs of 28 amplifiers took 83 to 94 s of CPU with the 39-device
amplifier against 138 to 146 s with the 73-device one.

=================================== ========= ========= =======
Variant (switches, no reset)        ss        ff        CPU ss
=================================== ========= ========= =======
note 52 bank, 73 devices            0.557 mV  n/a       146 s
PMOS switches 6/0.13 um             0.299 mV  0.634 mV  83 s
PMOS switches 12/0.13 um            0.309 mV  0.668 mV  93 s
PMOS switches 24/0.13 um            0.257 mV  0.584 mV  94 s
12/0.13 um and 1.2/1.0 um loads     0.263 mV  0.585 mV  88 s
BANK tied to X by 1 ohm, side 1     0.669 mV  n/a       83 s
=================================== ========= ========= =======

The sizes were chosen from the sweeps below (the trimrange deck written by
`signoff sim signoff/awahold.toml trimrange --corner C`, with each variant's
merged extraction in place of the amplifier, run alone in ngspice; CPU is
user time). Switches and units are in um; TG adds NMOS of 4/0.13 um beside
the switches, and loads are the 1.2/1.0 um capacitors of note 52.

================ ====== ========= ========= ========= ========= ==== =======
Variant          Corner Range     Step max  Step min  Side step Rev. CPU
================ ====== ========= ========= ========= ========= ==== =======
12, 0.34, one    ss     25.781 mV 0.391 mV  0.141 mV  +3.625 mV 0    273 s
12, 0.34, one    ff     59.062 mV 0.688 mV  0.328 mV  +7.063 mV 0    318 s
12, 0.60         ss     29.984 mV 1.359 mV  -1.156 mV +1.250 mV 27   313 s
12, 0.60         ff     84.281 mV 1.109 mV  -0.188 mV +2.750 mV 1    327 s
12, 0.75         ss     27.953 mV 1.766 mV  -1.766 mV +0.500 mV 53   383 s
12, 0.34, TG     ss     18.125 mV 0.859 mV  -0.906 mV +0.219 mV 9    305 s
12, 0.60, TG     ss     10.875 mV 1.531 mV  -1.906 mV -0.250 mV 64   331 s
12, 0.60, TG     ff     83.969 mV 1.016 mV  0.344 mV  +0.219 mV 0    336 s
12, 0.50, reset  ss     36.812 mV 0.406 mV  0.203 mV  +0.687 mV 0    297 s
12, 0.50, reset  ff     76.031 mV 0.859 mV  0.438 mV  +1.000 mV 0    330 s
24, 0.50, reset  ss     37.531 mV 0.406 mV  0.219 mV  +0.125 mV 0    282 s
24, 0.50, reset  ff     79.719 mV 0.859 mV  0.453 mV  +0.500 mV 0    312 s
24, 0.58, reset  ss     42.094 mV 0.484 mV  0.234 mV  -0.156 mV 0    268 s
24, 0.58, reset  ff     88.750 mV 0.984 mV  0.500 mV  +0.031 mV 0    312 s
36, 0.58, reset  ss     38.719 mV 0.438 mV  0.219 mV  -2.375 mV 0    267 s
36, 0.58, reset  ff     79.594 mV 0.922 mV  0.469 mV  -4.563 mV 0    311 s
24, 0.64, loads  ss     41.313 mV 0.484 mV  0.234 mV  -0.219 mV 0    282 s
24, 0.64, loads  ff     87.687 mV 0.953 mV  0.484 mV  -0.219 mV 0    325 s
24, 0.70, loads  ss     43.844 mV 0.484 mV  0.219 mV  -0.250 mV 0    274 s
24, 0.70, loads  ff     92.875 mV 1.047 mV  0.297 mV  -0.281 mV 0    326 s
================ ====== ========= ========= ========= ========= ==== =======

"One" marks the drawing with the bank on one side; the 0.34 um and 0.60 um
runs without reset have 39 devices. Range and step move together: the
largest step at ff is 2.91 to 3.03 times the mean step at ss over the
variants with reset devices, where both rows together allow 3.06, and the fixed loads did not
lower that ratio here as they did in note 52. The largest steps at ff are
those of codes 0 to 15, where the bank is empty (0.91 to 0.98 mV against a
mean of 0.70 mV).

The design was then run through the product benches (`signoff sim
signoff/awahold.toml trimrange --corner C`, on the extraction unless marked
schematic, up to three runs side by side).

====== ========= ========= ========= ========= ========= ==== =======
View   Corner    Range     Step max  Step min  Side step Rev. CPU
====== ========= ========= ========= ========= ========= ==== =======
drawn  tt        63.094 mV 0.703 mV  0.328 mV  -0.094 mV 0    299.2 s
drawn  ss        42.094 mV 0.484 mV  0.234 mV  -0.156 mV 0    261.2 s
drawn  ff        88.750 mV 0.984 mV  0.500 mV  +0.031 mV 0    303.3 s
drawn  sf        49.125 mV 0.531 mV  0.266 mV  +0.125 mV 0    271.9 s
drawn  fs        79.062 mV 0.875 mV  0.438 mV  -0.188 mV 0    280.7 s
sch.   tt        86.969 mV 1.172 mV  0.438 mV  -0.313 mV 0    310.0 s
sch.   ss        58.625 mV 0.781 mV  0.297 mV  +0.063 mV 0    261.9 s
sch.   ff        120.72 mV 1.578 mV  0.594 mV  -0.844 mV 0    297.0 s
sch.   sf        67.062 mV 0.875 mV  0.344 mV  +0.094 mV 0    280.4 s
sch.   fs        110.91 mV 1.484 mV  0.531 mV  -1.219 mV 0    294.4 s
====== ========= ========= ========= ========= ========= ==== =======

CPU is ngspice's analysis time. The drawing meets trim_range, trim_step and
trim_monotonic at every corner, with 1.3 % of margin on the range at ss and
1.6 % on the step at ff, where the margin (16 uV) is half the bench's
resolution of 31.25 uV. The schematic has none of the wiring (about 30 fF on
X and Y, 62 fF on BANK and DUMMY), so each unit moves the trip point about one
and a half times as far, and it misses trim_step at tt, ff and fs (1.172,
1.578 and 1.484 mV), as the bank of note 52 did.

The noise on the extraction is 0.143 to 0.239 mV at tt, ss and ff
(`signoff run signoff/awahold_sa.toml -j 2`, SIGNOFF PASS with DRC, LVS, extraction, noise
and its planted fault, 71 s of CPU) and 0.251 mV at ff 85 C in the macro's
configuration (`signoff sim signoff/awahold.toml noise --corner ff`; 0.265 mV
on the schematic). The offset shares at tt (`tools/sa_shares.tcl -jobs 2`, 32
samples a group, schematic, 663 s of CPU) are 4.965 mV of sigma and a mean of
-0.686 mV, under the 6.282 and +3.842 mV that set the trim_range bar.

========= ======== ========= =======
Group     Mean     Sigma     CPU
========= ======== ========= =======
all       -0.686   4.965     77 s
pair      -0.314   3.641     79 s
latch_n   +0.172   1.996     88 s
latch_p   +0.210   1.238     85 s
reset     +0.143   0.876     83 s
tail      +0.281   0.018     82 s
bank      +0.282   1.068     82 s
outlatch  +0.367   0.248     88 s
========= ======== ========= =======

The table gives the shares in mV. The bank group holds the side inverter, the
switches, the reset devices of BANK and DUMMY, the bit inverters, the bank
and the matching load.

In the macro, the retention run at tt pattern 0 (`signoff sim
signoff/awahold.toml retention --corner tt --at pattern=0`) stopped with a
time step too small at vdd_pin at 1.3167 us, in the reads, after 315.8 s of
analysis, as the eight-bit amplifier of note 55 did at 1.2666 us. A copy of
its deck with chgtol at 5 fC, the option that took note 55's run through, read
256 of 256 held bits and 16 of 16 after the write in 517.0 s of analysis and
4,215 points, against 583.9 s and 4,143 points for the 73-device amplifier in
note 55 (a different day's machine load). Its figures from
tools/retention_post.tcl were splits at SAE of 251.0 to 264.7 mV, a kick of
537.6 mV, a read droop of 80.3 mV and a wake of 9.22 ns. The stop without the
option stays open as in note 55, and the other corners and pattern 1 were not
run.

This amplifier is not in this design: it needs the eight-bit code of note 52
and the row decoder of note 56, whose retention runs stop without a changed
charge tolerance (note 55), and the other corners and benches of the macro
were not run with it.

59. Amplifier inputs isolated on the tree with the wordline enable straight to the rows, not kept yet
=====================================================================================================

On the tree of note 56 (the light amplifier of note 52 with its eight-bit
bank, WLEN straight to the rows; commits 76ab530 to dab3254 on a tree of its
own, not in this design) each column reaches its amplifier through
awahold_saiso, a 0.8 um PMOS pass device from BL to INP and from BLB to INN
with its gate on ISO. ISO is a NOR of SAEB and WLEN followed by two
inverters, so it rises only once the detector has tripped and the wordline
enable has fallen, and SAE is started by ISO through a NAND of REQ, ISO and the
pulse's delayed end, with the pulse's delay chain fed from ISO. ISO falls when
the detector resets after the replica bitline is precharged, so the amplifier
resets with its gates still isolated. In trim mode WLEN stays low, ISO follows
the trim clock and SAE follows ISO, so the amplifier decides on gate nodes
that hold the precharged, shorted bitlines, and the trim search sees the pass
devices' own offset. The trim deck (tools/trim_deck.tcl) places the isolation
between the series sources and the amplifier and drives ISO from the clock and
SAE from ISO in the same order.

The timing deck (benches/model_timing.sp with ISO and its 32 pass gates
added, run by hand in ngspice with each corner's models, supply and
temperature, 16 to 20 s of CPU a run) gives the order in a read of word 15.
ISO passes 50 % after the data wordline has fallen through 10 % at every
corner, so the pass devices never cut a bitline off while its cell still
pulls it. The runs were made before ISO's fall was slowed (below), which does
not touch its rise.

====== ========= =============== =============== ==========
Corner WL15 on   WL15 10 % fall  ISO 50 % to     CLK to
       (50 %)    to ISO 50 %     SAE 50 %        SAE 50 %
====== ========= =============== =============== ==========
tt     235 ps    100 ps          252 ps          1.417 ns
ss     395 ps    160 ps          395 ps          2.285 ns
ff     160 ps    68 ps           181 ps          1.005 ns
sf     300 ps    115 ps          299 ps          1.747 ns
fs     202 ps    92 ps           231 ps          1.255 ns
====== ========= =============== =============== ==========

The gate nodes were sized in a one-column deck outside the project (16
schematic cells, the bitline wires, colperi, the isolation, the extracted
amplifier, the output latch, the control's ISO and SAE inverters loaded by the
other 15 columns, two reads of opposite data, about 25 to 34 s of CPU a run).
Turning the pass devices off lifts both the bitlines and the gate nodes. With
1 um devices the higher gate node reached 1.412 V at ff before any lift, and
the MIM lift of the earlier tree (note 53) added to it: 1.454, 1.470 and
1.491 V at ff with capacitors of 1.0, 1.2 and 1.5 um a side, against 1.42 V
(VDD + 0.1 V at 1.32 V). The kit's smallest MIM width is 1.14 um (Mim.a), so
no drawable lift meets the limit. Without a lift the drawn amplifier decided
every read right, at most 88 ps slower than with its gates tied to the
bitlines (ss), so there is no lift. The pass device's width sets the rest of
the peak: 1.412 V at 1 um, 1.400 V at 0.8 um, 1.394 V at 0.7 um and 1.383 V at
0.5 um, while the gates held 96, 93, 89 and 80 % of the bitline split at ff.
0.8 um is kept. The table gives the deck's figures with 0.8 um pass devices
and no lift against the gates tied to the bitlines, the wordline on for
300 ps and ISO 100 ps after the wordline's end, the worse of the two reads.

====== ============= ========== ========= ========= ==========
Corner Gate split    Gate peak  Lowest    Decision  Decision
       tied, isol.   isolated   gate      tied      isolated
====== ============= ========== ========= ========= ==========
tt     421.8, 374.8  1.289 V    0.387 V   289 ps    320 ps
ss     189.4, 165.2  1.175 V    0.524 V   488 ps    576 ps
ff     658.6, 586.0  1.400 V    0.277 V   209 ps    221 ps
sf     235.4, 212.4  1.175 V    0.461 V   401 ps    469 ps
fs     587.3, 506.3  1.400 V    0.317 V   237 ps    252 ps
====== ============= ========== ========= ========= ==========

Splits are in mV. With the gates tied the free bitline fell 333 to 533 mV
during SAE in this deck, and with the isolation at most 1.5 mV.

In the macro the isolation alone met kick_mv but not vdda_droop_mv. The
retention runs below (first step) fell 43.0 to 50.4 mV after a read. The
saved VDDA of the tt run shows two dips after each read: one when the
precharge turns on after CLK falls and refills the pulled bitlines (the free
ones stand about 50 mV over VDDA, lifted by the pass devices' turn-off), and
a second, 15 to 30 mV, when ISO falls and the gate nodes, left low by the
pair after the reset, refill from the bitlines. Copies of the access deck
that `signoff sim signoff/awahold.toml access --corner ss` wrote (ss 1.08 V
85 C, six reads, one change a copy, the droop taken as the retention bench
takes it) gave:

========================================== ================ ========
Copy of the access deck                    Droop, six reads CPU
========================================== ================ ========
as built                                   38.2 to 50.8 mV  263 s
MPV2 72 um                                 27.1 to 33.1 mV  267 s
ISO's fall and the precharge's turn-on     36.0 to 38.0 mV  259 s
slowed
both, MPV2 72 um                           22.7 to 24.5 mV  237 s
both, MPV2 90 um                           19.4 to 21.1 mV  241 s
========================================== ================ ========

Most of the dip is the header's on-resistance: the refill of 16 bitlines
flows through MPV from VDD. MPV2 is now 90 um (94 um with MPV1, about 0.3 kohm
at ss 85 C) and its gate inverter 5/2.5 um for the wider gate. ISO's inverter
NMOS is 0.15 um, so ISO falls over about a nanosecond and the gate nodes
refill slowly, and the precharge NAND's NMOS are 1 um, so the precharge turns
on over about 0.7 ns at ss. Both changes act only on the edges that end a
read. The leakage run at ff (`signoff sim signoff/awahold.toml leakage
--corner ff`, 223 s of CPU) gave an off-current of 0.851 nA for both MPV
stages (mpv_off_current, 1 nA), a sleep gap of 1.413 ns (header_gap_sleep,
1 ns) and a hold leakage of 97.01 nA, against 0.363 nA and 1.456 ns with 40 um
in the release figures of the README.

The table gives every retention run on this tree (`signoff sim
signoff/awahold.toml retention --corner C --at pattern=P -j 1`, up to three
side by side beside other work on the machine). The first step is commit
76ab530, the isolation alone, and its tt run with 1 um pass devices and the
1.5 um lift of note 53 was made on the way there. The second step is commit
bbe5fcc, the header and the slowed edges. Each run read 256 of 256 held bits
and 16 of 16 after the write, with a kick of 0 mV, and none stopped.

============ ====== ======= =============== ======= ======== ======== ======== ========
Step         Corner Pattern Split at SAE    Droop   Droop    Wake     Analysis CPU
                                                    (write)
============ ====== ======= =============== ======= ======== ======== ======== ========
1 um, lift   tt     0       202.5-216.9 mV  47.1 mV 226.6 mV 9.73 ns  550.7 s  561.0 s
isolation    tt     0       229.6-246.7 mV  48.7 mV 224.6 mV 9.49 ns  548.3 s  553.3 s
isolation    ff     0       179.8-228.9 mV  43.0 mV 263.9 mV 5.88 ns  498.0 s  503.5 s
isolation    ss     0       207.6-215.9 mV  50.4 mV 196.9 mV 15.62 ns 556.5 s  567.3 s
isolation    sf     0       169.7-196.2 mV  43.2 mV 204.9 mV 10.86 ns 517.3 s  527.9 s
isolation    fs     0       226.7-269.5 mV  47.2 mV 248.2 mV 8.32 ns  493.7 s  503.8 s
header       tt     0       231.9-245.8 mV  20.1 mV 134.1 mV 7.91 ns  519.5 s  529.8 s
header       ss     0       212.2-220.7 mV  21.3 mV 119.2 mV 13.20 ns 471.6 s  482.0 s
header       ff     0       194.3-222.9 mV  20.0 mV 151.5 mV 4.86 ns  459.8 s  469.7 s
header       sf     0       176.8-196.2 mV  17.5 mV 120.1 mV 9.09 ns  474.6 s  484.2 s
header       fs     0       239.4-278.8 mV  23.8 mV 148.0 mV 6.84 ns  461.8 s  471.0 s
header       sf     1       176.8-196.2 mV  17.5 mV 120.1 mV 9.09 ns  472.0 s  481.1 s
============ ====== ======= =============== ======= ======== ======== ======== ========

With the second step every retention row is met at the corners run, kick_mv
at 0 mV and vdda_droop_mv at 17.5 to 23.8 mV. The sf run of pattern 1 gave
the figures of pattern 0 to the digit. The runs took 7.8 to 9.5 minutes of
wall time each, 459.8 to 556.5 s of analysis, so retention_run_time stays
missed. The patterns 1 of tt, ss, ff and fs were not run.

The other benches were run once each on the second step, beside the runs
above:

============================== ========================================== ========
Bench (`signoff sim ... -j 1`) Figures                                    CPU
============================== ========================================== ========
access, ss 85 C, first step    96 of 96 bits, access time 3.258 ns        251.0 s
access, ss 85 C                stopped: time step too small at vdd_pin    228.9 s
                               at 128.1 ns, no figures
leakage, ff                    0.851 nA MPV off, 1.413 ns sleep gap,      223.4 s
                               97.01 nA hold leakage
trimmode, ff                   80 of 80 decisions, 32 of 32 bits, highest 134.5 s
                               wordline 0.61 mV
trim, ss, 6 samples            trimmed 0.0625 to 8.0625 mV, untrimmed     1220.1 s
                               6.05 to 12.30 mV, range 5.80 to 9.33 mV
wake, ss                       256 of 256 bits, 16 of 16, wake 13.6 ns,   403.3 s
                               wake gap 4.879 ns
============================== ========================================== ========

The access time was 2.838 ns at ss before the isolation, so ISO and the two
gates it adds before SAE cost 0.42 ns, within the 4 ns of access_time. The
access run of the second step stopped in the last read, after both timed
reads, as the runs of notes 53 to 55 did. A copy of its deck with only the
header's stage-2 gate inverter at its earlier 2/1 um, a device that does not
switch in this bench, ran through in ngspice alone (220.6 s of analysis) and
read 96 of 96 bits with an access time of 3.295 ns. The stop is therefore
taken to be the solver's, as in note 55, and access_time stays unmeasured on
this commit. trimmode reads the right figures, but signoff takes a highest
wordline of 0.61 mV against 100 mV for a misprinted unit and does not measure
trim_mode_wordlines, as it did with 1.11 mV on this tree before the
isolation; the bench's as_printed list was not changed.

The trim search misses offset_trimmed at ss (8.0625 mV in three of six
samples against 1.5 mV): through the isolation the bank moves the trip point
only 5.8 to 9.3 mV end to end, against 43.5 mV for this amplifier without it
(note 52). An isolated gate node carries little more than the pair's own
gate, so as X and Y fall at different rates the pair's gate-drain capacitance
drags the gates apart and undoes most of the bank's imbalance. More
capacitance on the gate nodes restores the bank. Copies of the six trim
decks that signoff wrote, with 20 fF of wire capacitance on each gate node in
place of 1 fF, run in ngspice alone, gave:

====== ========= ========= =========== ========
Sample Range     Trimmed   Untrimmed   CPU
====== ========= ========= =========== ========
1      26.27 mV  0.1875 mV 11.91 mV    212.5 s
2      25.90 mV  0.6875 mV 12.30 mV    212.6 s
3      22.16 mV  0.1875 mV 12.30 mV    202.6 s
4      23.77 mV  0.3125 mV 11.91 mV    202.2 s
5      25.56 mV  0.0625 mV 13.09 mV    209.0 s
6      26.33 mV  0.0625 mV 12.30 mV    225.9 s
====== ========= ========= =========== ========

With 10 fF the first sample gave 16.02 mV of range and 0.9375 mV trimmed
(209.5 s). A copy of the tt retention deck of the second step with the same
20 fF read 256 of 256 and 16 of 16 with splits of 143.4 to 154.1 mV, a kick
of 0 mV, a read droop of 16.1 mV, a write droop of 130.9 mV and a wake of
8.71 ns (520.0 s of analysis, 526.9 s of CPU), the split smaller because the
gate nodes load the bitline until ISO. Each gate node now carries a 3.6 by
3.6 um MIM capacitor (about 20 fF, commit b988901).

The third step's runs through signoff, beside other work on the machine:

============================== ========================================== ========
Run of commit b988901          Figures                                    CPU
============================== ========================================== ========
retention, ff, pattern 0       256 of 256, 16 of 16, split 119.3 to       488.6 s
                               137.4 mV, kick 0 mV, droop 16.7 mV, write
                               droop 153.0 mV, wake 5.45 ns
retention, sf, pattern 0       256 of 256, 16 of 16, split 107.2 to       484.5 s
                               119.3 mV, kick 0 mV, droop 14.8 mV, write
                               droop 118.6 mV, wake 9.93 ns
access, ss 85 C                96 of 96 bits, access time 3.307 ns        246.0 s
retention, ss, pattern 0       stopped: time step too small at vdd_pin    393.1 s
                               at 1.318 us, in the reads, no figures
trim, ss, 6 samples            trimmed 0.0625 to 0.4375 mV, untrimmed     1279.3 s
                               11.13 to 18.95 mV, range 25.96 to 30.09 mV
============================== ========================================== ========

The ff and sf retention runs took 478.3 and 473.8 s of analysis. The ss run
stopped as the runs of notes 53 to 55 and the access run of the second step
did, while the ss run of the second step had gone through, so the stop
moves with the circuit's step sequence. It was not followed further.
The tt, fs and pattern 1 retention runs, trimmode and wake were not run on
this commit. In the one-column deck
the 20 fF took the highest gate node at ff from 1.400 to 1.366 V and the
lowest from 0.277 to 0.588 V, and the decisions to 211 to 214 ps at ff and
481 to 501 ps at ss, within 25 ps of the gates tied to the bitlines, while
the gates held 83 % of the bitline split at ss.

The bank's range through the isolation and its gate capacitors, 22 to 30 mV
at ss in the trim runs, is below the 41.54 mV of trim_range. That row is
measured by the trimrange bench, which still drives the amplifier without the
isolation and was not run here. retention_run_time stays missed (459.8 to
556.5 s of analysis a run). The model bench's decks carry ISO but its column
model still takes the split to grow until SAE, and the model, noise and
trimrange benches were not run on this tree.

The isolation and the header of this note meet kick_mv and vdda_droop_mv at
the five corners run (pattern 0, and pattern 1 at sf), but they are not in
this design yet: the trim bench's range through the isolated gates, 22 to 30
mV at ss, is below the 41.54 mV of trim_range, the runs stop now and then at
vdd_pin as the light amplifier's runs do (note 55), and every retention run
took more than 8 minutes. The bank of note 58, with 32 fewer devices an
amplifier, was not run with the isolation.

60. The switched bank with the isolated inputs in the macro, not kept yet
=========================================================================

The trees of notes 58 and 59 were merged (the amplifier of 41 devices with its
switched bank, the eight-bit code, the row decoder and control of note 56, the
isolated inputs with 20 fF on each gate node, MPV2 at 90 um and the slowed
read edges; commit c37422a, not in this design). The macro then has about
3,480 transistors, against about 3,960 on the tree of note 56. Eight runs ran
side by side (`signoff sim signoff/awahold.toml BENCH --corner C -j 1`, each
one thread: the five retention runs of pattern 0, access, trimrange and trim),
on the drawn amplifier's extraction:

====== ======== ============= ======= ======= ======== ======== ======== =========
Corner Bits     Split at SAE  Kick    Droop   Wr droop Wake     Analysis Wall
====== ======== ============= ======= ======= ======== ======== ======== =========
tt     256, 16  138.5-150.0   0       16.0    130.4    8.79 ns  456.5 s  7 min 46 s
ss     256, 16  125.0-131.4   0       18.7    116.0    14.55 ns 453.2 s  7 min 42 s
ff     256, 16  117.4-136.1   0       16.7    153.0    5.45 ns  434.1 s  7 min 24 s
sf     256, 16  105.7-118.4   0       15.4    118.7    9.96 ns  435.5 s  7 min 25 s
fs     256, 16  154.9-167.5   0       17.9    143.0    7.60 ns  457.3 s  7 min 47 s
====== ======== ============= ======= ======= ======== ======== ======== =========

Voltages are in mV; bits are the held bits read back and the bits read right
after the write. No run stopped, and every retention row, kick_mv (50 mV) and
vdda_droop_mv (30 mV) were met at these corners, in 434.1 to 457.3 s of
analysis, under the 8-minute line with eight side by side (above the 6
minutes of retention_run_time). The access run at ss 85 C read 96 of 96 bits
in 3.379 ns (row 4 ns), and the trimrange run at ss, which drives the
amplifier without the isolation, gave a range of 42.094 mV, a largest step of
0.484 mV and no reversal (269.9 s).

The transistor trim bench at ss, which carries the isolation, missed
offset_trimmed: in the four samples that finished before the run was stopped,
most columns ended at the edge of the bisection window (8.0625 mV after trim)
with codes of 7 to 31, and the bench's own LSB figure was -0.186 to 0.197 mV
(its range figure -23.6 to 25.0 mV), against 0.0625 to 0.4375 mV after trim
with the 73-device bank behind the same isolation (note 59). The switched
bank moves its charge through BANK and the switches while the isolated gates
follow X and Y, and its effect through the isolation was not measured apart;
the cause was not found. The model bench, wake, trimmode, the pattern 1 runs
and the planted faults were not run on this tree, which is not in this design
until the trim through the isolation works.


61. Read right after a burst of writes lost on the extraction as written
========================================================================

The access bench now writes rows 0, 15, 10, 5, 12 and 3 back to back with the
checkerboard over an array that holds its inverse, then reads rows 0 and 15,
and times both reads; the output latches start at the inverse of row 0, so
every Q must move. At ss, 1.08 V and 85 C the first read returned the old
word in every column (16 of 32 bits, no access time) on the amplifier's
extraction as written, every finger its own device (a copy of the deck that
`signoff sim signoff/awahold.toml access --corner ss` wrote, with
build/extracted/awahold_sa.spice in place of the merged netlist, 359 s of
analysis with seven other runs on the machine). The same deck with the
fingers merged as they were then, into one device of summed W and ng
fingers, read all 32 bits in 3.124 ns. Earlier copies that read all six
rows back after an idle first cycle lost 8 of 16 bits of the first read at
85 C and at 0 C (the other 8 already held the word), with the fingers as
extracted and with them merged by m as below.

In such a copy with column 1 saved (merged by m, 85 C), VDDA stood at 804 mV
at the read's clock edge, 276 mV under VDD. Each write of the burst leaves a
full-swing bitline in every column, and the precharge refills all 16 from VDDA
through the VDD header (40 um, about 0.7 kohm at ss 85 C), so VDDA sagged to
about 0.80 V at every edge of the burst. The precharge of the read ended with
the bitlines at 833 and 834 mV, the input pair's channel charge took them to
322 and 241 mV while SAE was high, and the pair, near its threshold, had not
decided when the SAE pulse ended about 2.5 ns later: OUTN was at 0.50 V, above
the output latch's trip, so Q kept its old value. This is the chain of notes
34 and 38 and of design review D12, at the corner where the access row binds.

The project's benches passed because of the merge. The kit's sg13_lv model
divides part of the gate's fringe capacitance by ng, so one device of ng
fingers is not the fingers side by side. One amplifier deciding a split that a
10 uA cell current builds on two 14 fF bitlines at 0.85 V, ss 85 C
(tests/pex/merge_equivalence.test), decided 333 ps earlier merged that way
than as extracted, with its free bitline falling 34 mV less. The merge now
writes one instance of the finger itself with m set to the finger count and ng
1, each copy carrying the mean of the junctions; PSP scales a single finger by
m. The kit replaces both junctions of a finger written with AS of zero by its
own geometry for the finger's width, and the merge adds that geometry to the
sums, so the merged amplifier keeps 42 devices. The same case then agrees with
the extraction within 0.002 ps and 0.0003 mV at code 0 and at the full code.
The mismatch of a merged group keeps the threshold sigma of its whole area
(the kit divides by the square root of m W L), while its 4 nm and 2 nm sigmas
of W and L apply to every copy alike, as they applied to the whole device
before.

MPV2 is now 90 um (94 um with MPV1, about 0.29 kohm at ss 85 C, DC at 50 mV
across it). VDDA then stands at 994 to 998 mV at the burst's clock edges at
ss 85 C and 977 to 981 mV at 0 C. The access bench (`signoff sim
signoff/awahold.toml access --corner C`, up to ten runs on the machine) read
32 of 32 bits at every corner. These runs were made at a truncation
tolerance of 7, with the fingers of AS zero merged apart (48 devices):

====== ====== =========== =========== =========== ========
Corner Temp   First read  Second read VDDA, first Analysis
====== ====== =========== =========== =========== ========
ss     85 C   3.235 ns    2.952 ns    995 mV      250.6 s
ss     0 C    3.677 ns    3.018 ns    978 mV      254.2 s
tt     25 C   1.890 ns    1.813 ns    1196 mV     234.3 s
ff     85 C   1.286 ns    1.264 ns    1322 mV     246.1 s
sf     0 C    2.510 ns    2.310 ns    1065 mV     246.9 s
fs     85 C   1.588 ns    1.561 ns    1319 mV     263.4 s
====== ====== =========== =========== =========== ========

On the extraction as written (`signoff sim signoff/awahold_fingers.toml
access --corner ss`) the first read took 3.182 ns and the second 2.912 ns,
with 494.1 s of analysis. The 53 ps between the two netlists is the
integration error of the bench's relative tolerance of 1e-3: copies of both
decks at 1e-4, run in ngspice alone, gave 3.189 ns as extracted and 3.193 ns
merged.

With MPV2's gate inverter at 5/2.5 um, sized for the wider gate, the run on
the extraction as written stopped with a time step too small at vdd_pin at
77.75 ns, while the sixteen latches regenerated in the second read. It
stopped at the same instant when rerun, and with the supply's source
resistance at 0.5001 ohm. With the inverter at 2/1 um, as for 36 um, it ran
through, as did every run above; the inverter does not switch in this bench,
so the stop is taken to be the solver's, as in note 59. The 2/1 um inverter
turns MPV2 off within a sleep gap of 1.314 ns at ff (header_gap_sleep, 1 ns)
and on slowly at wake (vdda_wake 15.37 ns at ss and 5.87 ns at ff against
20 ns; header_gap_wake 1.607 ns at ff). MPV's off-current is 0.851 nA at
ff 85 C (mpv_off_current, 1 nA).

The same design stopped both ss retention runs (`signoff sim
signoff/awahold.toml retention --corner ss --at pattern=0,1`) with a time
step too small at vdd_pin at 1.40774 us, during the sixteen latches'
regeneration in the read right after a write. Copies of the deck stopped at
the same instant with 10 pF from vdd_pin to ground, with gmin at 1e-11,
with 50 iterations a time point, without the node shunt, with a relative
pivot tolerance of 0.1 or 1, and with MPV2's gate inverter at 5/2.5 um;
with MPV2 at 72 um the stop moved to 1.29759 us, a read after the wake.
The copies with MPV2 at 36 um, or with the fingers merged by ng, ran
through. ngspice cuts the step after a failed Newton solve but starts the
retry from the last iterate, and the kit's OSDI devices evaluate at that
iterate (no prediction from the accepted states, as the built-in devices
have), so once the iterate has diverged in a regeneration every smaller
step fails too. A truncation tolerance of 5 instead of 7 keeps the steps
into a regeneration shorter: the ss deck then ran through in 615.6 s of
analysis, and the deck on the extraction as written with the 5/2.5 um
inverter in 418.4 s (364.5 s to its stop at 7). The macro benches now run
at trtol=5 (benches/macro_drivers.inc).

The hold leakage at ff 85 C rose from 103.87 to 112.16 nA: 0.49 nA more
through MPV, and 8.7 nA from the merge by m (the same bench with the header
of 40 um gave 112.58 nA, with the old merge and 94 um 103.37 nA). In
retention the amplifiers' tail node floats and settles over microseconds, and
the input pair's gate capacitance couples its drift onto the bitlines, which
sit at VDDA. One amplifier at ff 85 C, its inputs taken from 1.32 to 0.5 V
after two decisions, drew 0.91 nA into each input 1.5 to 2.5 us later as
extracted and merged by m, and 0.75 nA merged by ng. The part of the VRET
current that the leakage bench calls cells therefore holds about 29 nA that
the amplifiers' inputs draw while they settle.

The amplifier's real gate capacitance also moved the rows that use it. The
trim range of the trimrange bench fell to 11.719 mV at ss and 25.594 mV at ff
(14.281 and 29.125 mV before), and its largest step to 0.906 mV at ff (1.031
mV before), so trim_step is met at every corner and trim_range stays missed;
no step reversed. The trim bench at ss (six samples) trimmed untrimmed
offsets of 6.05 to 12.31 mV to 0.0625 to 0.9375 mV. The active current at tt
is 472.7 uA (430.3 uA before), and the retention runs at tt and sf of pattern
0 read every bit with a read droop of 89.4 and 88.6 mV (vdda_droop_mv, 30 mV)
and a write droop of 222.1 and 208.3 mV, with the inverter at 5/2.5 um.

62. CLK 60 % high loses the read after a burst of writes at ss 0 C
==================================================================

The precharge refills VDDA while CLK is low, so CLK 60 % high leaves it 4 ns
a cycle instead of 5. A copy of the access bench with CLK 60 % high, on the
amplifier's extraction as written, at ss with worst-case passives, 1.08 V and
0 C, wrote rows 0, 15, 10, 5, 12 and 3 back to back over an array holding
their inverse and read them back in the same order, every output latch
starting at the inverse of row 0. The first read returned the old word in
all 16 columns: VDDA stood at 911 mV at its clock edge (983 mV with CLK 50 %
high), and in column 1 OUTP and OUTN were still at 896 and 604 mV when SAE
fell, so the output latch kept its bit. The same copy with the time step
bound halved gave the same. With CLK 40 % and 50 % high every read was right
at ss 0 C and 85 C, and with 60 % at ss 85 C. The datasheet's pin table
therefore allows 40 to 50 % duty (high), where it allowed 60 %; the
project's benches run CLK at 50 %.
