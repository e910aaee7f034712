# awahold

awahold is a 16-word by 16-bit retentive SRAM hard macro on IHP SG13G2 for an
ultra-low-power microcontroller whose deep sleep keeps all memory. Its 256 6T
bitcells sit on an array rail (VDDA) that a PMOS header moves from the active
supply (1.08 to 1.32 V) to a 0.5 V retention rail. Each column reads through a
StrongARM sense amplifier with a 7-bit capacitive offset-trim bank, so the
bitline split at sense time stays small. The bitcell is sized with the
deterministic-plus-analytical hold method of "Analytical Prediction of
Subthreshold SRAM Hold Failure Probability" (Van Brandt and Flandre, sections
"Failure Probability Prediction" and "Approximated Closed-Form Formula"):
butterfly sweeps give the hold failure boundary over the two inverters'
threshold imbalances, and that boundary is integrated against the kit's
mismatch statistics. In retention the array's NMOS sources sit on their own
ground VSSA, which a diode clamp holds 61 to 117 mV above VSS, so the held
cells leak 0.28 nA each at ff 85 C instead of 0.645 nA (DC sweeps of the cell
and clamp, runs/hold_leakage_temp.txt).

Every block is a hand-written SPICE subcircuit on the kit's devices. The array
and the top level are regular netlists typed out by `tools/gen_netlists.tcl`,
and the bench stimuli and the trim bench deck are typed out by
`tools/gen_stimulus.tcl`, `tools/gen_hold_stimulus.tcl` and
`tools/trim_deck.tcl`; `make` rebuilds them. The sense amplifier with its trim
bank is drawn by `layout/awahold_sa.py` from the kit's PCells (2,844 um2,
doc/awahold_sa_layout.png) and passes DRC, LVS and extraction in its own
configuration. Every macro bench simulates that extraction, with the parallel
fingers of each transistor merged by `tools/merge_fingers.tcl` (`make pex`)
into one instance of the finger with m copies, which the kit's model takes as
the same circuit (tests/pex, design note 61). The access bench also runs on
the extraction as signoff writes it, every finger its own device
(signoff/awahold_fingers.toml).

## 1. Block diagram

```
            CLK CE WE A[3:0] D[15:0]     RET      TRIM_EN    TC[111:0]
              |   |  |   |      |          |          |           |
        +-----v---v--v---v------v----------v----------v--+        |
        |  awahold_ctrl: input registers, dummy address |        |
        |  path, replica timing (SAE), retention and    |        |
        |  trim mode control                            |        |
        +---+-------------+------------+----------+-----+        |
            | AQ, WLEN    | PREB, WDRV | SAE      | RETV, RETR   |
     +------v------+  +---v------------v----+  +--v-----------+  |
     | awahold_    |  | 16 x awahold_col    |  | awahold_     |  |
     | rowdec      |  |  colperi: precharge |  | header       |  |
     | WL[15:0]    |  |   (from VDDA), eq., |  | VDD -> VDDA  |  |
     | RWL (early) |  |   write driver      |  | VRET -> VDDA |  |
     |             |  |                     |  | VSSA footer, |  |
     |             |  |                     |  | clamp        |  |
     +------+------+  |  awahold_sa + trim  <--------------------+
            |         |  outlatch -> Q[c]   |  +------+-------+
     +------v---------+----^----------------+         | VDDA
     | awahold_array: 16 x 16 awahold_cell  <---------+
     | plus replica column (RBL to ctrl)    |
     +--------------------------------------+
```

## 2. Results

Every figure below is from the release run of commit 48afc6e, `signoff run
signoff/awahold.toml --release` on a fresh clone with an empty HOME and 8
cores on 2026-12-25, at the corners of signoff/awahold.limits.toml, except
where a row names design note 61: that note's single runs of the present
94 um VDD header, which the release run predates, give those. Its
verdict: SIGNOFF FAIL. The lock and all 26 spec items passed; the faults check
failed on the one planted fault listed as a miss in signoff/pending
(replica_bitline_wire_tenfold, design note 43), since a release takes no open
item. Section 6 gives the present benches' run times from a fresh-clone
CI. "Schematic" below means the macro's hand-written netlists with
estimated wire loads, with the drawn sense amplifier's extraction in place of
its schematic in every macro bench, its fingers merged by m (design note 61;
the release run merged them by ng, design note 35); the
hold rows come from the calculator on the schematic cell and clamp. Rows
still open are listed in signoff/pending with their reason. doc/datasheet.rst
section 4 gives each row's margin and the figures behind it.

| Row | Limit | Figure (worst) | Where | Netlist |
|---|---|---|---|---|
| retention_tt | 256 bits | 256 bits, both patterns | tt | schematic |
| retention | 256 bits | 256 bits in all ten runs | all | schematic |
| access_time | at most 4 ns | 3.235 ns, first read after six writes (note 61) | ss, 85 C | schematic |
| offset_trimmed | at most 1.5 mV | 0.8125 mV (0.1875 to 0.8125) | ff sample 3, 30 runs | schematic (trim bench) |
| offset_untrimmed (reported) | none | 11.52 mV (5.66 to 11.52) | ff sample 4, 30 runs | schematic (trim bench) |
| sa_noise | at most 0.8 mV | 0.2131 mV (0.1245 to 0.2131) | ff 85 C, all at 0 and 85 C | extracted amplifier |
| hold_pfail | at most 1 ppm | 4.5e-42 ppm | sf, 0 C | calculator |
| hold_pfail_0v4 (stretch) | at most 1 ppm | 9.3e-17 ppm | sf, 85 C | calculator |
| hold_leakage | at most 150 nA | 112.16 nA (note 61) | ff, 85 C | schematic |
| active_current | at most 600 uA | 472.7 uA (note 61) | tt | schematic |
| model_access | at most 10 % | 0.75 % (0.05 to 0.75) | sf, all | model against schematic |
| trim_logic | 0 failures | 0 | Icarus | RTL |
| trim_setup_slack | at least 0 ns | 0.8794 ns | flow's slow corner | routed |
| trim_hold_slack | at least 0 ns | 0.0991 ns | flow's fast corner | routed |
| trim_route | 0 violations | 0 | | routed |
| vdda_retention (project) | at most 5 mV | 0.20 mV | fs | schematic |
| sae_split_min, sae_split_max (project) | 50 to 350 mV | 191.5 to 337.8 mV | sf, fs | schematic |
| wake_time (project) | at most 20 ns | 17.42 ns (7.11 to 17.42) | ss | schematic |
| retention_wake, vdda_wake, header_gap_wake (project) | 256 bits, 20 ns, 1 ns | 256 bits; 15.37 ns, 1.607 ns (note 61) | all; ss; ff | schematic |
| header_gap_sleep (project) | at least 1 ns | 1.314 ns (note 61) | ff, 85 C | schematic |
| vssa_retention (project) | at most 150 mV | 116.53 mV (60.77 to 116.53) | sf 85 C, all at 0 and 85 C | calculator |
| mpv_off_current (project) | at most 1 nA | 0.851 nA (note 61) | ff, 85 C | schematic |
| trim_mode_decisions, trim_mode_wordlines, trim_mode_reads (project) | 80, 100 mV, 32 bits | 80, 7.42 mV, 32 bits | all | schematic |
| read_after_burst (project) | 32 bits | 32 bits (note 61) | all, and ss 85 C | schematic |
| access_time_fingers (project) | at most 4 ns | 3.182 ns (note 61) | ss, 85 C | schematic, amplifier's extraction as written |

The project rows of the read path below were added after that run. kick_mv,
vdda_droop_mv and trim_range are open in signoff/pending. The figures of
kick_mv and vdda_droop_mv are from the retention runs of the fresh-clone CI
of section 6, the others from single runs (`signoff sim signoff/awahold.toml
BENCH --corner C`, eight side by side for retention and wake; design notes
44, 45, 50 and 61).

| Row | Limit | Figure (worst) | Where | Netlist |
|---|---|---|---|---|
| kick_mv (project) | at most 50 mV | 932.4 mV (650.1 to 932.4) | ff, all | schematic, extracted amplifier |
| vdda_droop_mv (project) | at most 30 mV | 97.4 mV (76.4 to 97.4; 195.8 to 250.7 mV after a write, no row) | ss, all | schematic, extracted amplifier |
| trim_range (project) | at least 41.54 mV | 11.719 mV (11.719 to 25.594) | ss, all | extracted amplifier |
| trim_step (project) | at most 1 mV | 0.906 mV | ff, all | extracted amplifier |
| trim_monotonic (project) | 0 reversals | 0 | all | extracted amplifier |
| read_after_write, read_after_write_wake (project) | 16 bits | 16 bits in all ten retention and five wake runs | all | schematic, extracted amplifier |

Fixes of those rows were built and run on trees of their own and are not in
this design (design notes 52 to 59, design review sections 6 and 7). A trim
code of seven magnitude bits on the bitline-scale amplifier met trim_range
and trim_step on its extraction at every corner (43.547 mV at ss, 0.969 mV at
ff). Pass devices that cut the amplifier's inputs off the bitlines at SAE met
kick_mv (0 to 9.5 mV) and cut the read droop to 60.6 to 86.3 mV. But in the
macro the bitline-scale amplifier took the largest split at SAE past
sae_split_max's 350 mV (468.9 mV at fs without the isolation, 659.2 mV with
it), and some of its retention runs stopped with a time step too small at
vdd_pin. With the wordline enable taken straight to the rows the split came
back into its band (187.2 to 280.5 mV, no stop in eleven runs), but those
runs took 7.1 to 9.9 minutes each, past the 8-minute line, and the kick
(383.4 to 545.2 mV) and read droop (63.3 to 83.1 mV) still miss. On that
tree, pass devices of 0.8 um with a wider header stage met kick_mv (0 mV) and
vdda_droop_mv (14.8 to 23.8 mV) in every retention run made, and an amplifier
of 41 devices, its bank switched between X and Y at the bank's gate node, met
trim_range and trim_step on its extraction (42.094 mV at ss, 0.984 mV at
ff); the two were not run together, the trim through the isolated gates
spans only 22 to 30 mV at ss, some runs stop at vdd_pin, and the retention
runs took 7.8 to 9.5 minutes (design notes 57 to 59). Together (design note
60) they met every retention row, kick_mv and vdda_droop_mv at the five
corners of pattern 0 in 434.1 to 457.3 s a run, eight side by side, but the
trim through the isolated gates missed offset_trimmed at ss. kick_mv,
vdda_droop_mv and trim_range stay open in signoff/pending.

The drawn amplifier's own configuration, signoff/awahold_sa.toml, passes DRC,
LVS and a capacitance-only extraction; its noise row on the extraction alone
gives 0.113 to 0.194 mV (`signoff run signoff/awahold_sa.toml` on the same clone, SIGNOFF PASS). Of the five planted faults, four are
caught: the clamp's width with a digit dropped (vssa_retention), the trim
logic's last vote dropped (trim_logic), the netlist generator's wire
capacitance per micron typed tenfold (model_access), and the drawn
amplifier's end ties left out (the own rule script's LU.b). The replica
bitline's wire typed tenfold moved model_access to 9.58 % at ss, under its
10 % bar, and stands in signoff/pending as a listed miss (design note 43).

The corner crossings outside CI (`make crossings`, runs/crossings.txt, run
before the changes of design notes 40 and 41) met every row; with the
extracted amplifier the access bench at ss devices with best-case passives
and 0 C read 96 of 96 bits in 2.786 ns (design note 38).

The calculator's agreement with a 2,000-sample Monte Carlo of the whole cell on
the clamp's array ground (`make mc-compare`, runs/mc_compare.txt) at VRET
155.1 mV, where the failure probability is near 1 %: calculator 0.991 %, Monte
Carlo 22 failures in 2,000 (1.10 %, 95 % interval 0.69 to 1.66 %), a ratio of
0.90. The array ground from the two DC sweeps agrees with a settled leakage
transient at ff 85 C within 0.46 mV (runs/vssa_check.txt). The cell's write and
read-disturb failure probabilities with mismatch (`make margins`,
runs/cell_margins.txt) are below 4.1e-79 ppm at sf, 1.08 V, 0 C and 3.2e-7 ppm
at fs, 1.32 V, 85 C. The offset shares of the amplifier by device group are in
runs/sa_offset_shares.txt (3.33 mV sigma at tt, 2.59 mV of it from the latch
NMOS). The data-retention voltage at 1 ppm is 301.6 mV at worst (sf, 85 C;
`make pfail-vret`, runs/pfail_vret.txt), and 1,008 model columns were all
within 1.5 mV after trim at the tt and ss trim steps (`make offset-spread`,
runs/offset_spread.txt). A code fused at 25 C and 1.2 V leaves at most
2.922 mV at the corner's own temperature and supply (ff; `make fused-drift`,
runs/fused_drift.txt, design note 46).

## 3. Use

The main job writes the checkerboard and its inverse to all 256 bits at
100 MHz, holds them with the array on the 0.5 V rail, and reads them back, at
the typical corner:

    make retention

The tests (unit tests, the own rule script on the drawn amplifier, then
`signoff run` on each configuration in signoff/, then the list of open items)
are run by:

    make test

Records outside CI: `make mc-compare` (calculator against a 2,000-sample Monte
Carlo), `make margins` (write and read-disturb failure probabilities), `make
crossings` (each block's shortest bench at the corner crossings, into
runs/crossings.txt), `make pfail-vret` (hold failure against VRET at every
corner, with the data-retention voltage at 1 ppm), `make leakage-temp` (held
array current against temperature) and `make offset-spread` (1,008 model
columns before and after trim) and `make fused-drift` (the residual of codes
fused at 25 C and 1.2 V at every corner's temperature and supply). `make plots` draws the datasheet's curves
from the newest signoff run and these records.

## 4. Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in signoff/pending. |
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells for drivers and loads |
| Icarus Verilog | the trim logic, run by ngspice's d_cosim in the trim bench, its own benches and reset test (trimlogic), and the real-number model |
| OpenROAD flow scripts under `$FLOW_HOME` (OpenROAD, Yosys with read_slang) | the trim logic's place and route and its timing (trimflow) |
| Tcl 8.6 with tcltest | generators, bench measurements and their tests |
| Python 3.11 with numpy, pytest | the hold-failure calculator and its tests |
| KLayout 0.30 and its Python module | the layout script and the own rule script (LU.b and wide-metal spacing) |
| GNU make | build and tests |
| gnuplot | the datasheet curves (`make plots`), outside CI |

`.ci/run` installs the Debian and Python packages (the klayout module from PyPI
where the machine lacks it) and checks that the simulators, KLayout, the kit
and signoff are present. signoff runs the kit's DRC, Magic and netgen for the
drawn amplifier itself.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; awahold_array and awahold are generated |
| benches/ | ngspice decks, one for each bench of the specification, and their shared includes |
| tools/ | generators of netlists, stimulus and the trim deck, and the bench measurements (Tcl) |
| holdfail/ | hold-failure calculator (Python) |
| rtl/ | trim search logic (SystemVerilog) |
| model/ | real-number SystemVerilog model of the macro; awahold_column is one column's sense amplifier with its trim bank |
| flow/trim/ | OpenROAD flow configuration, constraints and timing script of the trim logic |
| layout/ | KLayout script of the drawn sense amplifier and its picture |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests; tests/cases holds their inputs, tests/faults the planted faults |
| runs/ | committed results of the long records |
| doc/ | datasheet with its curves (doc/plots, drawn by tools/plots.tcl), design review, design notes and the layout picture |

## 6. Bench run times

Each run is one ngspice process on one core. The figures are from `bash
.ci/run` on a fresh clone of commit 1733e8d with an empty HOME on 8 cores on
2026-12-26, with eight runs side by side: ngspice's analysis time where it
prints one (for model, the sum of its three decks), otherwise the run
folder's wall time (for trim, from the run's command to its post-processing).
`make test` took 2,308 s (38.5 minutes, against its 40-minute line); the
three configurations ran side by side, signoff/awahold.toml taking 2,000 s
for its rows and 265 s for its planted faults, signoff/awahold_fingers.toml
398 s for its row and signoff/awahold_sa.toml (DRC, LVS, extraction, noise
and its layout fault) 47 s. The CI verdicts: SIGNOFF OPEN for awahold (all
that failed is listed in signoff/pending: the kick, droop and trim range rows
and the fault miss) and SIGNOFF PASS for awahold_fingers and awahold_sa.
Between that run and this text only the README, the datasheet's known
limits and signoff/pending's figures of run time, kick and droop changed.

| Bench | Runs | Time of one run | Sum |
|---|---|---|---|
| retention | 10 | 458.7 to 554.0 s (analysis) | 5,283 s |
| trim | 30 | 115 to 160 s | 4,117 s |
| wake | 5 | 374.0 to 414.5 s (analysis) | 1,984 s |
| access | 6 | 140.2 to 170.6 s (analysis) | 1,003 s |
| trimrange | 5 | 141.8 to 162.5 s (analysis) | 759 s |
| trimmode | 5 | 119.3 to 135.4 s (analysis) | 671 s |
| model | 5 | 70.1 to 76.3 s (analysis) | 427 s |
| access, extraction as written (awahold_fingers) | 1 | 371.6 s (analysis) | 397 s |
| active | 1 | 363.3 s (analysis) | 370 s |
| leakage | 1 | 236.2 s (analysis) | 244 s |
| trimflow | 1 | 178 s | 178 s |
| holdfail | 20 | 6 to 10 s | 163 s |
| noise | 10 | 2 s | 20 s |
| trimlogic | 1 | 1 s | 1 s |

The sums are the run folders' wall times. The retention runs took 458.7 (fs
pattern 1) to 554.0 s (ss pattern 1); eight of the ten were over the
8-minute line (only both fs runs were under it), and all ten are above the 6
minutes that the modes after this one need (signoff/pending, design notes 41,
49, 51, 57 and 61). The macro benches now run at a truncation tolerance of 5,
which the 94 um header's regenerations need (design note 61); in the
fresh-clone run of commit 6ef588a, at 7 and with the 40 um header, the same
deck took 424.1 to 488.7 s. The tree of design note 60, not in this design,
took 434.1 to 457.3 s a retention run eight side by side. `make fused-drift`,
outside CI, took 4,235 s of CPU for its 30 runs, one at a time.
