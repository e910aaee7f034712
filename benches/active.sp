awahold active: checkerboard written and read on alternate cycles
* ==============================================================================
* active.sp : checkerboard written and read on alternate cycles
* ==============================================================================
* Cycles are 10 ns with CLK rising at 5 ns + 10 k. From cycle 2 on, even
* cycles write word (k - 2) / 2 with the checkerboard and odd cycles read it
* back, 20 cycles in all. tools/active_post.tcl averages the macro's VDD
* current over those 20 whole cycles.

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc

* the array powers up holding the inverse of the checkerboard written
.param powerup=1
.include $ROOT/benches/array_powerup.inc

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 pwl(0 0 19.9n 0 20n {vdd} 219.9n {vdd} 220n 0)
VWE  we_src  0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
VRET ret_src 0 0
VTRM trim_en_src 0 0

* word counter, one word for each write and read pair
VA0 a0_src 0 pulse(0 {vdd} 40n  100p 100p 19.9n  40n)
VA1 a1_src 0 pulse(0 {vdd} 60n  100p 100p 39.9n  80n)
VA2 a2_src 0 pulse(0 {vdd} 100n 100p 100p 79.9n  160n)
VA3 a3_src 0 pulse(0 {vdd} 180n 100p 100p 159.9n 320n)

* checkerboard: bit j of word w is (w + j) mod 2
VD0  d0_src  0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD1  d1_src  0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD2  d2_src  0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD3  d3_src  0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD4  d4_src  0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD5  d5_src  0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD6  d6_src  0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD7  d7_src  0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD8  d8_src  0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD9  d9_src  0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD10 d10_src 0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD11 d11_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD12 d12_src 0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD13 d13_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
VD14 d14_src 0 pulse(0 {vdd} 40n 100p 100p 19.9n 40n)
VD15 d15_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)

.tran 1n 226n 0 5n

.control
save v(clk) v(ce) v(we) v(ret) v(vio) i(vsup)
+ v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time
let ivdd = i(vsup)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata active.dat v(clk) v(ce) v(we) v(ret) v(vio) ivdd
+ v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.end
