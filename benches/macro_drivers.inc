* ==============================================================================
* macro_drivers.inc : supplies, solver and input drivers of the macro benches
* ==============================================================================
* macro_harness.inc adds the macro with its trim codes at 0; the trim-mode
* bench adds it with driven codes. Each bench sets the sources *_src and the
* Q loads. Drivers and loads run from vio, so the current of VSUP is the
* macro's own. No net is named vdd or vret: ngspice turns such a name into the
* parameter on a long instance line.

.include $ROOT/cells/awahold.spice
.include $ROOT/cells/awahold_array.spice
.include $ROOT/cells/awahold_col.spice

* solver
* KLU factors the macro's matrix four times faster than the default solver.
* Gear at the default truncation tolerance is kept: the trapezoidal method,
* or gear with trtol=14, halved the time points but stopped the tt and ss
* retention runs with "time step too small" at the supply pin while the
* bitlines were precharged after a read. A shunt of 1 Tohm on every node
* (under 3 nA in all) lets the runs through the moments when hundreds of
* devices switch together. The truncation tolerance is 5, not 7: after a
* rejected step ngspice restarts the kit's OSDI devices from the last Newton
* iterate, so an iterate that diverged while the sixteen latches regenerate
* is never recovered and the run stops with "time step too small" at the
* supply pin; the shorter steps into a regeneration avoid that (design
* note 61).
.options method=gear reltol=1e-3 klu rshunt=1e12 trtol=5

* supplies through their source impedance
VSUP  vdd_src  0 {vdd}
RSUP  vdd_src  vdd_pin  0.5
VRSUP vret_src 0 {vret}
RRSUP vret_src vret_pin 20
VIO   vio      0 {vdd}

* input drivers
XBclk      clk      clk_src      vio 0 sg13g2_buf_4
XBce       ce       ce_src       vio 0 sg13g2_buf_4
XBwe       we       we_src       vio 0 sg13g2_buf_4
XBa0       a0       a0_src       vio 0 sg13g2_buf_4
XBa1       a1       a1_src       vio 0 sg13g2_buf_4
XBa2       a2       a2_src       vio 0 sg13g2_buf_4
XBa3       a3       a3_src       vio 0 sg13g2_buf_4
XBd0       d0       d0_src       vio 0 sg13g2_buf_4
XBd1       d1       d1_src       vio 0 sg13g2_buf_4
XBd2       d2       d2_src       vio 0 sg13g2_buf_4
XBd3       d3       d3_src       vio 0 sg13g2_buf_4
XBd4       d4       d4_src       vio 0 sg13g2_buf_4
XBd5       d5       d5_src       vio 0 sg13g2_buf_4
XBd6       d6       d6_src       vio 0 sg13g2_buf_4
XBd7       d7       d7_src       vio 0 sg13g2_buf_4
XBd8       d8       d8_src       vio 0 sg13g2_buf_4
XBd9       d9       d9_src       vio 0 sg13g2_buf_4
XBd10      d10      d10_src      vio 0 sg13g2_buf_4
XBd11      d11      d11_src      vio 0 sg13g2_buf_4
XBd12      d12      d12_src      vio 0 sg13g2_buf_4
XBd13      d13      d13_src      vio 0 sg13g2_buf_4
XBd14      d14      d14_src      vio 0 sg13g2_buf_4
XBd15      d15      d15_src      vio 0 sg13g2_buf_4
XBret      ret      ret_src      vio 0 sg13g2_buf_4
XBtrim_en  trim_en  trim_en_src  vio 0 sg13g2_buf_4
