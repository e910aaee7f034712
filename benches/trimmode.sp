awahold trim mode: decisions on shorted bitlines, wordlines held, data kept
* ==============================================================================
* trimmode.sp : the macro's own trim mode at transistor level
* ==============================================================================
* Cycles are 10 ns with CLK rising at 5 ns + 10 k; inputs move at 10 k, TC on
* the falling edge of CLK as the trim logic moves it. CE stays low while
* TRIM_EN is high.
*   k 0, 1  TRIM_EN high, every column at side 0 with all six magnitude bits
*   k 2, 3  side 1, all magnitude bits
*   k 4     side 0 again
*   k 5, 6  TRIM_EN low, CE high: read word 0 (AAAA at power-up), word 15 (5555)
* With BL and BLB shorted by the precharge, the whole bank on one side moves
* the trip point by half the trim range, far beyond the offset of a column
* without mismatch, so every Q must follow the side bit in every cycle.
* tools/trimmode_post.tcl scores the decisions and the two reads and prints
* the highest wordline while TRIM_EN is high.

.include $ROOT/benches/macro_drivers.inc
.include $ROOT/benches/q_load_gate.inc

* power-up state: word 0 holds AAAA and word 15 holds 5555
.param powerup=0
.include $ROOT/benches/array_powerup.inc

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 pwl(0 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0)
VWE  we_src  0 0
VRET ret_src 0 0
VTRM trim_en_src 0 pwl(0 0 1n 0 1.1n {vdd} 50n {vdd} 50.1n 0)

* trim codes: the side bit of every column on tc_s, the magnitude bits on tc_m,
* each through a kit buffer as from the trim logic's registers
VTCS tcs_src 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0)
VTCM tcm_src 0 {vdd}
XBtcs tc_s tcs_src vio 0 sg13g2_buf_4
XBtcm tc_m tcm_src vio 0 sg13g2_buf_4

* address 0 then 15
VA0 a0_src 0 pwl(0 0 60n 0 60.1n {vdd})
VA1 a1_src 0 pwl(0 0 60n 0 60.1n {vdd})
VA2 a2_src 0 pwl(0 0 60n 0 60.1n {vdd})
VA3 a3_src 0 pwl(0 0 60n 0 60.1n {vdd})

* data unused
VD0  d0_src  0 0
VD1  d1_src  0 0
VD2  d2_src  0 0
VD3  d3_src  0 0
VD4  d4_src  0 0
VD5  d5_src  0 0
VD6  d6_src  0 0
VD7  d7_src  0 0
VD8  d8_src  0 0
VD9  d9_src  0 0
VD10 d10_src 0 0
VD11 d11_src 0 0
VD12 d12_src 0 0
VD13 d13_src 0 0
VD14 d14_src 0 0
VD15 d15_src 0 0

* macro, trim codes driven
XDUT clk ce we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ret trim_en
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ tc_m tc_m tc_m tc_m tc_m tc_m tc_m tc_s
+ vdd_pin vret_pin 0 awahold

.tran 1n 76n 0 5n

.control
save v(clk) v(ce) v(we) v(trim_en) v(vio) v(tc_s) v(tc_m)
+ v(a0) v(a1) v(a2) v(a3)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5)
+ v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11)
+ v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.rwl) v(xdut.sae)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trimmode.dat all
.endc

.end
