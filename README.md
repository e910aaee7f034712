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
cells leak 0.28 nA each at ff 85 C instead of 0.645 nA.

Every block is a hand-written SPICE subcircuit on the kit's devices. The array
and the top level are regular netlists typed out by `tools/gen_netlists.tcl`,
and the bench stimuli and the trim bench deck are typed out by
`tools/gen_stimulus.tcl`, `tools/gen_hold_stimulus.tcl` and
`tools/trim_deck.tcl`; `make` rebuilds them. The sense amplifier with its trim
bank is drawn by `layout/awahold_sa.py` from the kit's PCells (2,823 um2,
doc/awahold_sa_layout.png), and every macro bench simulates its extracted
netlist (capacitance only).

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

Every figure below is from the schematic (estimated wire loads, no layout
yet), made by `signoff run signoff/awahold.toml` under `make test` on a fresh
clone of commit b6ffc66 on 2026-12-24, at the corners of
signoff/awahold.limits.toml. Rows still open are listed in signoff/pending
with their reason.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| retention_tt, patterns 0 and 1 | 256 bits | 256 and 256 bits | tt |
| retention, patterns 0 and 1 | 256 bits | 256 bits at tt, ff, sf and fs, and at ss pattern 0; the ss pattern 1 run stopped (time step too small) | all |
| vdda_retention (project row) | at most 5 mV | 0.00 to 0.40 mV; ss pattern 1 as above | all |
| access_time | at most 4 ns | 2.471 ns | ss, 85 C |
| offset_trimmed | at most 1.5 mV | 0.91 to 1.22 mV at fs; up to 1.66 mV at ff, 6.78 mV at tt, 10.41 mV at sf; every ss run stopped | all, 6 samples |
| offset_untrimmed (reported) | none | 28.9 to 52.2 mV | all, 6 samples |
| sa_noise | at most 0.8 mV | 1.36 to 2.97 mV (pessimistic bias, design note 10) | all, 0 and 85 C |
| hold_pfail | at most 1 ppm | 1.5e-69 ppm at worst (fs, 85 C) | all, 0 and 85 C |
| hold_pfail_0v4 (stretch) | at most 1 ppm | 2.1e-38 ppm at worst (fs, 85 C) | all, 0 and 85 C |
| hold_leakage | at most 150 nA | 202.9 nA | ff, 85 C |
| active_current | at most 600 uA | 213.9 uA | tt |

The calculator's agreement with a 2,000-sample Monte Carlo of the whole cell
(`make mc-compare`, runs/mc_compare.txt) at 116.6 mV, where the failure
probability is near 1 %: calculator 0.999 %, Monte Carlo 29 failures in 2,000
(1.45 %, 95 % interval 0.97 to 2.08 %), a ratio of 0.69. The cell's write and
read-disturb failure probabilities with mismatch (`make margins`,
runs/cell_margins.txt) are below 4.1e-79 ppm at sf, 1.08 V, 0 C and 1.1e-6 ppm
at fs, 1.32 V, 85 C.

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
Carlo), `make margins` (write and read-disturb failure probabilities) and
`make crossings` (each block's shortest bench at the corner crossings, into
runs/crossings.txt).

## 4. Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in signoff/pending. |
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells for drivers and loads |
| Icarus Verilog | the trim logic, run by ngspice's d_cosim in the trim bench |
| Tcl 8.6 with tcltest | generators, bench measurements and their tests |
| Python 3.11 with numpy, pytest | the hold-failure calculator and its tests |
| KLayout 0.30 and its Python module | the layout script and the own rule script (LU.b and wide-metal spacing) |
| GNU make | build and tests |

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
| layout/ | KLayout script of the drawn sense amplifier and its picture |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests; tests/cases holds their inputs, tests/faults the planted faults |
| runs/ | committed results of the long records |
| doc/ | design review, design notes and the layout picture |

## 6. Bench run times

Each run is one ngspice process on one core. The wall times below are from
the same `signoff run`, with eight runs at a time on eight cores; the
holdfail bench runs its own short ngspice sweeps.

| Bench | Runs | Wall time of one run |
|---|---|---|
| retention | 10 | 9.2 to 16.3 min (5.9 min for the ss run that stopped) |
| access | 1 | 4.9 min |
| trim | 30 | 7.1 to 8.7 min at tt, ff, fs and sf; 1.8 to 30 min at ss, where every run stopped or timed out, and one sf run hung until the 30-minute time-out |
| noise | 10 | under 2 s |
| holdfail | 20 | 5 to 13 s |
| leakage | 1 | 8.1 min |
| active | 1 | 6.4 min |

The plan's CI budget is 30 minutes of wall time. `.ci/run` on a fresh clone
with an empty HOME took 4,729 s (79 minutes) on eight cores and ended SIGNOFF
OPEN, most of it in the trim bench (8.5 CPU
minutes a run against 1.5 planned, design note 9) and in trim runs that hung
or stopped and were ended by signoff's 30-minute time-out.
