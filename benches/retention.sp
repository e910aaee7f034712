awahold retention: write a pattern, hold at VRET, read it back
* ==============================================================================
* retention.sp : pattern written, held at VRET, read back
* ==============================================================================
* pattern 0 writes the checkerboard (word w, bit j holds (w + j) mod 2), 1 its
* inverse. Cycles are 10 ns with CLK rising at 5 ns + 10 k. Words 0 to 15 are
* written in cycles 2 to 17, RET is high from 200 ns to 1200 ns with CLK
* stopped, and the words are read in cycles 130 to 145. tools/retention_post.tcl
* scores the reads against the writes decoded from the pins.

.param pattern=0

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc

* pattern, recorded in the table
VPAT pat 0 {pattern}

* clock, stopped during the hold
VCLK  clk_raw 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCKEN cken    0 pwl(0 {vdd} 191n {vdd} 191.1n 0 1251n 0 1251.1n {vdd})
XGCLK clk_src clk_raw cken vio 0 sg13g2_and2_1

* controls
VCE  ce_src  0 pwl(0 0 19.9n 0 20n {vdd} 179.9n {vdd} 180n 0 1299.9n 0 1300n {vdd} 1459.9n {vdd} 1460n 0)
VWE  we_src  0 pwl(0 0 19.9n 0 20n {vdd} 179.9n {vdd} 180n 0)
VRET ret_src 0 pwl(0 0 199.9n 0 200n {vdd} 1199.9n {vdd} 1200n 0)
VTRM trim_en_src 0 0

* address counter, gated off outside the write and read phases
VSEN sen 0 pwl(0 0 15n 0 15.1n {vdd} 178n {vdd} 178.1n 0 1295n 0 1295.1n {vdd})
VA0 a0_raw 0 pulse(0 {vdd} 30n  100p 100p 9.9n  20n)
VA1 a1_raw 0 pulse(0 {vdd} 40n  100p 100p 19.9n 40n)
VA2 a2_raw 0 pulse(0 {vdd} 60n  100p 100p 39.9n 80n)
VA3 a3_raw 0 pulse(0 {vdd} 100n 100p 100p 79.9n 160n)
XGA0 a0_src a0_raw sen vio 0 sg13g2_and2_1
XGA1 a1_src a1_raw sen vio 0 sg13g2_and2_1
XGA2 a2_src a2_raw sen vio 0 sg13g2_and2_1
XGA3 a3_src a3_raw sen vio 0 sg13g2_and2_1

* data, toggling every cycle; even bits start at pattern, odd bits at its inverse
.param td_even='30n - 10n * pattern'
.param td_odd='20n + 10n * pattern'
VD0  d0_raw  0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD1  d1_raw  0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD2  d2_raw  0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD3  d3_raw  0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD4  d4_raw  0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD5  d5_raw  0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD6  d6_raw  0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD7  d7_raw  0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD8  d8_raw  0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD9  d9_raw  0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD10 d10_raw 0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD11 d11_raw 0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD12 d12_raw 0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD13 d13_raw 0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
VD14 d14_raw 0 pulse(0 {vdd} {td_even} 100p 100p 9.9n 20n)
VD15 d15_raw 0 pulse(0 {vdd} {td_odd}  100p 100p 9.9n 20n)
XGD0  d0_src  d0_raw  sen vio 0 sg13g2_and2_1
XGD1  d1_src  d1_raw  sen vio 0 sg13g2_and2_1
XGD2  d2_src  d2_raw  sen vio 0 sg13g2_and2_1
XGD3  d3_src  d3_raw  sen vio 0 sg13g2_and2_1
XGD4  d4_src  d4_raw  sen vio 0 sg13g2_and2_1
XGD5  d5_src  d5_raw  sen vio 0 sg13g2_and2_1
XGD6  d6_src  d6_raw  sen vio 0 sg13g2_and2_1
XGD7  d7_src  d7_raw  sen vio 0 sg13g2_and2_1
XGD8  d8_src  d8_raw  sen vio 0 sg13g2_and2_1
XGD9  d9_src  d9_raw  sen vio 0 sg13g2_and2_1
XGD10 d10_src d10_raw sen vio 0 sg13g2_and2_1
XGD11 d11_src d11_raw sen vio 0 sg13g2_and2_1
XGD12 d12_src d12_raw sen vio 0 sg13g2_and2_1
XGD13 d13_src d13_raw sen vio 0 sg13g2_and2_1
XGD14 d14_src d14_raw sen vio 0 sg13g2_and2_1
XGD15 d15_src d15_raw sen vio 0 sg13g2_and2_1

.options method=gear reltol=1e-3
.tran 1n 1466n

.control
save v(clk) v(ce) v(we) v(ret) v(vio) v(vret) v(pat)
+ v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vdda) v(xdut.sae)
+ v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
+ v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
+ v(xdut.blb0) v(xdut.blb1) v(xdut.blb2) v(xdut.blb3) v(xdut.blb4) v(xdut.blb5) v(xdut.blb6) v(xdut.blb7)
+ v(xdut.blb8) v(xdut.blb9) v(xdut.blb10) v(xdut.blb11) v(xdut.blb12) v(xdut.blb13) v(xdut.blb14) v(xdut.blb15)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata retention.dat all
.endc

.end
