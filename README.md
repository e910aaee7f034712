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
and the top level are regular netlists typed out by `tools/gen_netlists.tcl`.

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

RESULTS_TABLE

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
| benches/ | ngspice decks, one a row of the specification, and their shared includes |
| tools/ | netlist generator, bench measurements (Tcl) |
| holdfail/ | hold-failure calculator (Python) |
| rtl/ | trim search logic (SystemVerilog) |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests; tests/cases holds their inputs |
| runs/ | committed results of the long records |
| doc/ | design review and design notes |

## 6. Bench run times

RUNTIME_TABLE
