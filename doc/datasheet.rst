=====================================
awahold datasheet
=====================================

1. Description
==============

awahold is a 16-word by 16-bit synchronous single-port SRAM hard macro on IHP
SG13G2 for a microcontroller whose deep sleep keeps all memory. The 256 6T
bitcells sit on an internal array rail, VDDA, that a PMOS header connects to
the active supply VDD or to the 0.5 V retention rail VRET. In retention the
array's NMOS sources move to their own ground, VSSA, which a diode clamp holds
about 0.1 V above VSS, so the held cells leak less and hold more firmly. Each
of the 16 columns is read by a StrongARM sense amplifier whose offset is
cancelled by a 7-bit capacitive trim bank (a side bit and six magnitude bits),
so the bitline split at the sense enable can stay near 100 mV. The trim codes
are found by a binary search in the trim logic (awahold_trim, SystemVerilog,
placed and routed apart from the macro), fused on the tester, and returned to
the macro on the TC pins.

The bitcell is sized with the deterministic-plus-analytical hold method of
"Analytical Prediction of Subthreshold SRAM Hold Failure Probability" (Van
Brandt and Flandre, sections "Failure Probability Prediction" and
"Approximated Closed-Form Formula"). Butterfly sweeps of the cell in its
retention bias give the failure boundary over the two inverters' threshold
imbalances, and the boundary is integrated against the kit's mismatch
statistics.

2. Pins and timing
==================

The macro has the pins below. Every digital input is sampled on the rising
edge of CLK unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 72

   * - Pin
     - Dir
     - Width
     - Function
   * - CLK
     - in
     - 1
     - clock, 100 MHz at most, 40 to 50 % duty (high)
   * - CE
     - in
     - 1
     - chip enable, no access while low
   * - WE
     - in
     - 1
     - write when high, read when low
   * - A
     - in
     - 4
     - word address
   * - D
     - in
     - 16
     - write data
   * - Q
     - out
     - 16
     - read data, valid within t_access and held until the next read
   * - RET
     - in
     - 1
     - retention request, level sensitive (section 3.2)
   * - TRIM_EN
     - in
     - 1
     - trim mode, level sensitive (section 3.3)
   * - TC
     - in
     - 112
     - trim codes, column c on TC[7c+6:7c], bit 6 the side and bits 5 to 0 the magnitude
   * - VDD
     - supply
     -
     - periphery and active array supply, 1.08 to 1.32 V, stays on in retention
   * - VRET
     - supply
     -
     - retention rail, 0.5 V
   * - VSS
     - ground
     -
     -

The timing below holds at every corner of section 4. The input setup and
hold times of the macro's registers are not characterised. Every macro bench
moves the inputs 5 ns ahead of the rising edge of CLK through kit buffers
(sg13g2_buf_4) driven with 100 ps edges, and loads each Q with 10 fF of wire
and a kit flip-flop's D input (sg13g2_dfrbp_1, access bench) or a kit gate
with the same input pair (sg13g2_dlygate4sd1_1, the other benches).

.. list-table::
   :header-rows: 1
   :widths: 20 50 15 15

   * - Symbol
     - Parameter
     - Min
     - Max
   * - t_cycle
     - CLK period
     - 10 ns
     -
   * - t_access
     - CLK rising to Q valid on a read
     -
     - 4 ns
   * - t_ret_setup
     - CE low before RET changes
     - 1 cycle
     -
   * - t_wake
     - RET falling to VDDA within 2 % of VDD, and to the first access
     -
     - 20 ns
   * - t_tc
     - TC stable before the rising edge of CLK in trim mode (TC moves on the falling edge)
     - half a cycle
     -

3. Modes and sequences
======================

3.1 Read and write
------------------

A cycle starts at the rising edge of CLK, where the input registers capture
CE, WE, A and D. A dummy address path releases the wordline enable once the
new address has settled. Precharge and equalise then turn off and the
selected wordline rises. In a read, a replica column fires the sense enable
SAE when its bitline crosses the trip point of its detector, so the bitline
split at SAE tracks the cell current over the corners, and SAE also ends the
wordline. The sense amplifier resolves and an SR latch holds Q until the next
read. In a write, the write drivers pull BL or BLB of every column to VSS
while the wordline is high, and the wordline falls at the falling edge of
CLK. Precharge restores both bitlines to VDDA while CLK is low. Q keeps the
last read data through writes. With CLK 60 % high, the first read after a
burst of writes returns the old word at ss, 1.08 V, 0 C.

3.2 Retention entry and wake
----------------------------

RET may change only after CE has been low for at least one cycle, and CE must
stay low until t_wake after RET falls. CLK may run or stop in retention.

#. CE is taken low and kept low for a cycle.
#. RET rises. The control turns the VDD header off first and then the VRET
   header on, with a gap of at least 1 ns, and the footer of VSSA off. VDDA
   falls to VRET and VSSA rises to the clamp's level, where the held array's
   leakage equals the clamp's current. Wordlines stay low and the replica
   detector is off while RET is high, whatever CE does.
#. RET falls. The VRET header turns off first, then the VDD header turns on
   in stages, so that the in-rush current and the VDD dip stay bounded, and
   the footer ties VSSA back to VSS.
#. After t_wake, CE may rise and the array is read and written as before.

3.3 Trim
--------

With TRIM_EN high, wordlines stay low, precharge and equalise stay on, so BL
and BLB of each column are shorted at the read common mode, and SAE fires on
every rising edge of CLK. Q[c] then shows the sign of column c's offset at its
present code. The trim logic first decides each column's side bit and then
sets magnitude bits 5 to 0 in turn, keeping each bit whose decision has not
flipped. Each decision is the majority of N results (N = 5), and the first
result after each code change is discarded, because TC changes on the falling
edge of CLK, while the amplifiers are in reset. A search of all 16 columns
takes 7 x (N + 1) = 42 cycles, after which done is asserted and the codes are
presented to the tester for fusing. Outside trim mode the logic passes its
fuse inputs to TC.

The trimmode bench runs the whole macro in this mode at every corner: with a
full code on either side, every column's Q follows the side bit at every
clock edge (side 0 reads 1), no wordline rises, and the array keeps its data
(rows trim_mode_decisions, trim_mode_wordlines and trim_mode_reads in
section 4). The trim search itself is simulated on sixteen amplifiers with
their column periphery and the logic in co-simulation (trim bench), not
through the whole macro.

4. Results
==========

Every figure below is from the release run of commit 48afc6e (`signoff run
signoff/awahold.toml --release`, fresh clone, empty HOME, 8 cores, 2026-12-25;
verdict SIGNOFF FAIL, on the one planted fault listed as a miss, section 7),
except in the rows whose place reads "note 61": those come from design note
61's single runs of the present 94 um VDD header, which the release run
predates. All are at the corners of signoff/awahold.limits.toml: tt 1.2 V
25 C; ss 1.08 V 0 C with worst-case resistors and capacitors; ff 1.32 V 85 C
with best-case ones; sf 1.08 V 0 C; fs 1.32 V 85 C; VRET 0.5 V at every corner.
Rows with "at 85 C" or "0 and 85 C" move the temperature as the row names;
trim rows run six mismatch samples a corner, sixteen amplifiers a sample.
Worst is the worst figure over every corner, temperature and sample; margin is
its distance to the limit. The netlist column says what was simulated:
"schematic, extracted amplifier" is the macro's hand-written netlists with
estimated wire loads and the drawn sense amplifier's extraction in place of
its schematic, its parallel fingers merged by m (design note 61; the release
run merged them into one device of ng fingers, design note 35); the hold rows
come from the calculator on the schematic cell and clamp; the model row
compares the model with such a transistor run; the trim logic's rows come from
its RTL and its routed netlist. Rows marked project are the project's own, the
rest the specification's.

.. list-table::
   :header-rows: 1
   :widths: 16 24 11 14 12 9 14

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Margin
     - Netlist
   * - retention_tt
     - bits read back after a hold at VRET, tt
     - at least 256 bits
     - 256 of 256, both patterns
     - tt
     - 0
     - schematic, extracted amplifier
   * - retention
     - bits read back after a hold at VRET
     - at least 256 bits
     - 256 of 256 in all 10 runs
     - all corners, both patterns
     - 0
     - schematic, extracted amplifier
   * - access_time
     - CLK rising to the last Q valid, first read after six writes
     - at most 4 ns
     - 3.235 ns
     - ss, 85 C, note 61
     - 0.765 ns
     - schematic, extracted amplifier
   * - offset_trimmed
     - largest residual offset of 16 amplifiers after the trim search
     - at most 1.5 mV
     - 0.8125 mV
     - ff sample 3
     - 0.69 mV
     - schematic, extracted amplifier
   * - offset_untrimmed
     - largest offset of 16 amplifiers before trim (reported)
     - none
     - 11.52 mV
     - ff sample 4
     - 
     - schematic, extracted amplifier
   * - sa_noise
     - input-referred noise at the decision
     - at most 0.8 mV
     - 0.2131 mV
     - ff, 85 C
     - 0.587 mV
     - extracted amplifier with its output latch
   * - hold_pfail
     - bitcell hold failure probability at VRET 0.5 V
     - at most 1 ppm
     - 4.5e-42 ppm
     - sf, 0 C
     - 41 decades
     - schematic cell and clamp (calculator)
   * - hold_pfail_0v4
     - the same at VRET 0.4 V (stretch)
     - at most 1 ppm
     - 9.3e-17 ppm
     - sf, 85 C
     - 16 decades
     - schematic cell and clamp (calculator)
   * - hold_leakage
     - current from the retention rail, whole macro
     - at most 150 nA
     - 112.16 nA
     - ff, 85 C, note 61
     - 37.84 nA
     - schematic, extracted amplifier
   * - active_current
     - mean VDD current at 100 MHz
     - at most 600 uA
     - 472.7 uA
     - tt, note 61
     - 127.3 uA
     - schematic, extracted amplifier
   * - model_access
     - model's access time against the transistors
     - at most 10 %
     - 0.75 %
     - sf
     - 9.25 %
     - model against schematic with extracted amplifier
   * - trim_logic
     - failures of the trim logic's bench and reset test
     - 0
     - 0
     - Icarus
     - 0
     - RTL
   * - trim_setup_slack
     - setup slack of the routed trim logic, 5 % derate
     - at least 0 ns
     - 0.8794 ns
     - slow corner of the flow
     - 0.8794 ns
     - routed netlist
   * - trim_hold_slack
     - hold slack of the routed trim logic, 5 % derate
     - at least 0 ns
     - 0.0991 ns
     - fast corner of the flow
     - 0.0991 ns
     - routed netlist
   * - trim_route
     - routing violations of the trim logic
     - 0
     - 0
     - 
     - 0
     - routed netlist
   * - vdda_retention (project)
     - VDDA against VRET before RET falls
     - at most 5 mV
     - 0.20 mV
     - fs
     - 4.8 mV
     - schematic, extracted amplifier
   * - sae_split_min (project)
     - smallest bitline split at SAE
     - at least 50 mV
     - 191.5 mV
     - sf
     - 141.5 mV
     - schematic, extracted amplifier
   * - sae_split_max (project)
     - largest bitline split at SAE
     - at most 350 mV
     - 337.8 mV
     - fs
     - 12.2 mV
     - schematic, extracted amplifier
   * - wake_time (project)
     - RET falling to VDDA within 2 % of VDD, retention bench
     - at most 20 ns
     - 17.42 ns
     - ss
     - 2.58 ns
     - schematic, extracted amplifier
   * - retention_wake (project)
     - bits read after a wake from the settled retention state
     - at least 256 bits
     - 256 of 256
     - all corners
     - 0
     - schematic, extracted amplifier
   * - vdda_wake (project)
     - wake time from the settled retention state
     - at most 20 ns
     - 15.37 ns
     - ss, note 61
     - 4.63 ns
     - schematic, extracted amplifier
   * - header_gap_wake (project)
     - MPR off to the first MPV stage on at wake
     - at least 1 ns
     - 1.607 ns
     - ff, note 61
     - 0.607 ns
     - schematic, extracted amplifier
   * - header_gap_sleep (project)
     - MPV off to MPR on at retention entry
     - at least 1 ns
     - 1.314 ns
     - ff, note 61
     - 0.314 ns
     - schematic, extracted amplifier
   * - vssa_retention (project)
     - array ground in retention
     - at most 150 mV
     - 116.53 mV
     - sf, 85 C
     - 33.5 mV
     - schematic cell and clamp (calculator)
   * - mpv_off_current (project)
     - off-current of the VDD header into VDDA in retention
     - at most 1 nA
     - 0.851 nA
     - ff, 85 C, note 61
     - 0.149 nA
     - schematic, extracted amplifier
   * - trim_mode_decisions (project)
     - decisions in trim mode that follow a full code
     - at least 80
     - 80 of 80
     - all corners
     - 0
     - schematic, extracted amplifier
   * - trim_mode_wordlines (project)
     - highest wordline in trim mode
     - at most 100 mV
     - 7.42 mV
     - ff
     - 92.6 mV
     - schematic, extracted amplifier
   * - trim_mode_reads (project)
     - bits read right after trim mode
     - at least 32 bits
     - 32 of 32
     - all corners
     - 0
     - schematic, extracted amplifier
   * - read_after_burst (project)
     - bits of the two reads right after six writes, access bench
     - at least 32 bits
     - 32 of 32
     - all corners and ss 85 C, note 61
     - 0
     - schematic, extracted amplifier
   * - access_time_fingers (project)
     - access_time on the amplifier's extraction as written, every finger its own device
     - at most 4 ns
     - 3.182 ns
     - ss, 85 C, note 61
     - 0.818 ns
     - schematic, extracted amplifier as written


The drawn amplifier's own configuration (signoff/awahold_sa.toml) passes the
kit's DRC, LVS and a capacitance-only extraction, and its noise row on the
extraction alone gives 0.113 to 0.194 mV against 0.8 mV at tt, ss and ff
(`signoff run signoff/awahold_sa.toml` on the same clone, SIGNOFF PASS).

Further figures of the same run, printed but not rows: the extracted trim
step is 0.155 to 0.235 mV at ss, 0.226 to 0.382 mV at tt and 0.320 to 0.549 mV
at ff, so the trim range (63 steps) is 9.8 to 14.8 mV at ss and up to 34.6 mV
at ff; the wake bench's peak in-rush current is 1.43 to 3.70 mA, with VDD
at the macro's pin falling at most 1.9 mV (ff, 1318.1 mV); the
whole VDD current in retention is 1.47 uA at ff 85 C; the VRET current of
103.87 nA at ff 85 C split into 97.73 nA of cells, 6.51 nA of write paths,
0.36 nA through the 40 um VDD header and none into the replica column, with
VSSA at 92.13 mV. With the 94 um header and the fingers merged by m, the VRET
current at ff 85 C is 112.16 nA, of which 0.851 nA flows through the VDD
header and about 29 nA, counted with the cells, into the amplifiers' inputs
while their tail nodes settle (design note 61).

The project rows of the read path were added after that run: kick_mv,
vdda_droop_mv and trim_range stand open (section 7), and trim_step is met with
a largest step of 0.906 mV at ff (trimrange bench, design note 61). A code
found at 25 C and 1.2 V on each corner's process, as the tester will, leaves a
residual of at most 2.922 mV at the corner's own temperature and supply (ff
sample 3, against 0.516 mV at the tester's own point), about 0.07 of the
untrimmed offset plus 0.47 mV over all columns (`make fused-drift`,
runs/fused_drift.txt, 29 of 30 samples; design note 46). Twice that plus 5
sigma of noise is 6.91 mV, under the 50 mV of sae_split_min.

Planted faults (signoff's faults check, same run): a digit dropped from the
retention clamp's width (vssa_retention), the last vote of the trim logic's
majority dropped (trim_logic), the wire capacitance per micron typed tenfold
in the netlist generator (model_access) and, in the drawn amplifier's
configuration, the n-channel rows' end ties left out of the layout (the own
rule script reports LU.b) are caught. The replica
bitline's wire typed tenfold moves model_access to 9.58 % at ss, under its
10 % bar, and is listed as a miss in signoff/pending (design note 43).

5. Curves
=========

The curves below are drawn by `tools/plots.tcl` from the output folder of the
release run of section 4 (`tclsh tools/plots.tcl FOLDER doc/plots`; `make
plots` takes the newest signoff run) and from the records in runs/.

.. image:: plots/butterfly.png

The butterfly of the held cell at sf 85 C with VRET at 0.5 V, and its failure
boundary over the two halves' threshold imbalances (hold failure calculator,
schematic, holdfail bench of the release run). The low level is the array
ground, which the clamp holds 117 mV above VSS there.

.. image:: plots/pfail_vret.png

The hold failure probability against VRET at every corner and at 0 and 85 C
(runs/pfail_vret.txt, `make pfail-vret`, calculator on the schematic cell with
the clamp's array ground at each point). The data-retention voltage at 1 ppm is
301.6 mV at worst (sf, 85 C). Points at 100 to 200 mV where the cell holds no
second state are recorded as failed.

.. image:: plots/access_corners.png

The access time at each corner from the whole macro (transistors, extracted
amplifier) and from the real-number model with its block delays taken at the
same corner (model bench of the release run).

.. image:: plots/offset_trim.png

The offset of every column of the trim bench's 30 runs (five corners, six
mismatch samples each, extracted amplifier) before and after the trim search
(trim bench of the release run). runs/offset_spread.txt repeats the search on
1,008 model columns at the tt and ss trim steps (`make offset-spread`): no
column was outside the range or above 1.5 mV after trim.

.. image:: plots/leakage_temp.png

The current of the 256 held cells at VRET 0.5 V against temperature, on the
settled array ground at each corner (runs/hold_leakage_temp.txt, `make
leakage-temp`, DC sweeps of the schematic cell and clamp). Write paths,
replica column and headers add to it; the whole macro at ff 85 C is the
hold_leakage row of section 4.

6. Layout
=========

The sense amplifier with its trim bank is drawn by `layout/awahold_sa.py`
from the kit's PCells: 35.66 x 79.76 um (2,844 um2), common-centroid input pair
with dummies, mirrored X and Y nodes, bank and dummy bank mirrored on both
sides, substrate and well ties. It passes the kit's DRC, LVS and a
capacitance-only extraction in signoff/awahold_sa.toml, and every macro bench
simulates that extraction with the parallel fingers merged by m (design note
61). The rest of the macro is not drawn yet; its netlists carry estimated
wire loads.

.. image:: awahold_sa_layout.png

7. Known limits
===============

The items below stand in signoff/pending with their figures.

* At every read the input pair's channel charge pulls the bitline that the
  cell does not pull down by 650.1 to 932.4 mV (kick_mv, 50 mV row), and
  VDDA falls 76.4 to 97.4 mV after a read (vdda_droop_mv, 30 mV row) and
  195.8 to 250.7 mV after a write (printed, no row), over the ten retention
  runs of the fresh-clone CI of commit 1733e8d (design notes 44, 50 and 61).
  The bitlines hold about 12 fF of their own (design note 47).
* The trim range is 11.719 mV at ss to 25.594 mV at ff against the 41.54 mV
  of trim_range (trimrange bench, design notes 45 and 61). The codes are
  monotonic at every corner.
* A retention run of the signoff bench takes 458.7 to 554.0 s of analysis
  with eight runs side by side (fresh-clone CI of commit 1733e8d), eight of
  the ten over the 8-minute line and all above the 6-minute aim, at the
  truncation tolerance of 5 that the 94 um header's regenerations need
  (design notes 49 and 61).
* The planted fault that types the replica bitline's wire tenfold moves the
  model's agreement to 9.58 % at ss, under the 10 % bar, so it is not caught
  (design note 43).

The extracted trim step at ss is 0.16 to 0.23 mV in the trim bench, so the
trim range there is 10 to 15 mV against an untrimmed offset of 3.3 mV sigma.
A column beyond the range keeps the rest of its offset. With a Gaussian offset of 3.33 mV sigma
and a range of 12 mV, 3.2e-4 of the columns lie beyond it, about 0.5 % of the
macros at ss (an estimate, not a simulation). Of 1,008 model columns none did,
and the 30 transistor runs left at most 0.81 mV.
