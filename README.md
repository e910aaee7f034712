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
mismatch statistics.

Every block is a hand-written SPICE subcircuit on the kit's devices. The array
and the top level are regular netlists typed out by `tools/gen_netlists.tcl`,
and the retention stimulus and the trim bench deck are typed out by
`tools/gen_stimulus.tcl` and `tools/trim_deck.tcl`; `make` rebuilds them.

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
     | RWL         |  |   write driver      |  | VRET -> VDDA |  |
     +------+------+  |  awahold_sa + trim  <--------------------+
            |         |  outlatch -> Q[c]   |  +------+-------+
     +------v---------+----^----------------+         | VDDA
     | awahold_array: 16 x 16 awahold_cell  <---------+
     | plus replica column (RBL to ctrl)    |
     +--------------------------------------+
```

## 2. Results

Every figure below is from the schematic (estimated wire loads, no layout
yet), made by `signoff sim signoff/awahold.toml BENCH --corner C` on
2026-12-24 with the netlists of this revision; the run column gives BENCH and
C. Rows still open are listed in signoff/pending with their reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| retention_tt, pattern 0 and 1 | 256 bits | 256 and 256 bits | retention, tt |
| retention, pattern 0 | 256 bits | 256 at ff, sf and fs; ss open | retention, each corner |
| vdda_retention (project row) | at most 5 mV | 0.01 mV tt, 0.38 ff, 0.00 sf, 0.40 fs | retention, each corner |
| access_time | at most 4 ns | ACCESS_NS ns | access, ss at 85 C |
| offset_trimmed | at most 1.5 mV | open | trim, tt |
| sa_noise | at most 0.8 mV | 1.77 mV at 0 C, 1.99 mV at 85 C (pessimistic bias) | noise, tt |
| hold_pfail | at most 1 ppm | 2.0e-117 ppm at 0 C, 5.6e-97 ppm at 85 C (SNM 215 and 202 mV) | holdfail, tt |
| hold_pfail_0v4 (stretch) | at most 1 ppm | 6.3e-71 ppm at 0 C, 9.2e-61 ppm at 85 C | holdfail, tt |
| hold_leakage | at most 150 nA | LEAK_NA nA | leakage, ff |
| active_current | at most 600 uA | 221.1 uA | active, tt |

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

The tests (unit tests, then `signoff run` on each configuration in signoff/,
then the list of open items) are run by:

    make test

## 4. Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is in signoff/pending. |
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, standard cells for drivers and loads |
| Icarus Verilog | the trim logic, run by ngspice's d_cosim in the trim bench |
| Tcl 8.6 with tcltest | generators, bench measurements and their tests |
| Python 3.11 with numpy, pytest | the hold-failure calculator and its tests |
| GNU make | build and tests |

`.ci/run` installs the Debian and Python packages and checks that the
simulators, the kit and signoff are present.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; awahold_array and awahold are generated |
| benches/ | ngspice decks, one for each bench of the specification, and their shared includes |
| tools/ | generators of netlists, stimulus and the trim deck, and the bench measurements (Tcl) |
| holdfail/ | hold-failure calculator (Python) |
| rtl/ | trim search logic (SystemVerilog) |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests; tests/cases holds their inputs |
| runs/ | committed results of the long records |
| doc/ | design review and design notes |

## 6. Bench run times

RUNTIME_TABLE
