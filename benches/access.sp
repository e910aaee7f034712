awahold access: clock to Q right after a burst of writes
* ==============================================================================
* access.sp : clock to Q right after a burst of writes
* ==============================================================================
* Cycles are 10 ns with CLK rising at 5 ns + 10 k; inputs move at 10 k.
*   k 0 to 5  write 0, 15, 10, 5, 12, 3 with the checkerboard (AAAA on even
*             rows, 5555 on odd rows)
*   k 6       read 0, the first read after the burst
*   k 7       read 15, a read after a read
* Both reads are timed. The precharge after each write refills a full-swing
* bitline in every column from VDDA, so the burst leaves VDDA at its lowest
* when the first read starts. Writes of inverse data to another row in the
* next cycle also catch a row of the previous cycle still selected when the
* new data arrives.

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_flop.inc

* power-up state: the array holds the inverse checkerboard, so every write
* flips all 16 bits
.param powerup=1
.include $ROOT/benches/array_powerup.inc

* The output latches power up in any state, and a Q that already holds the
* word read would hide a stale read. Q starts at 5555, the inverse of word 0,
* so both timed reads move every Q.
.ic v(xdut.xcol0.xol.qt)={vdd}  v(xdut.xcol1.xol.qt)=0
.ic v(xdut.xcol2.xol.qt)={vdd}  v(xdut.xcol3.xol.qt)=0
.ic v(xdut.xcol4.xol.qt)={vdd}  v(xdut.xcol5.xol.qt)=0
.ic v(xdut.xcol6.xol.qt)={vdd}  v(xdut.xcol7.xol.qt)=0
.ic v(xdut.xcol8.xol.qt)={vdd}  v(xdut.xcol9.xol.qt)=0
.ic v(xdut.xcol10.xol.qt)={vdd} v(xdut.xcol11.xol.qt)=0
.ic v(xdut.xcol12.xol.qt)={vdd} v(xdut.xcol13.xol.qt)=0
.ic v(xdut.xcol14.xol.qt)={vdd} v(xdut.xcol15.xol.qt)=0

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
VWE  we_src  0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
VRET ret_src 0 0
VTRM trim_en_src 0 0

* addresses 0 15 10 5 12 3 | 0 15
VA0 a0_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
VA1 a1_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
VA2 a2_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
VA3 a3_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)

* data AAAA 5555 AAAA 5555 AAAA 5555 in cycles 0 to 5, each source feeding
* the buffers of eight pins
VDE de_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
VDO do_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+ 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
RD0   d0_src de_src 1
RD1   d1_src do_src 1
RD2   d2_src de_src 1
RD3   d3_src do_src 1
RD4   d4_src de_src 1
RD5   d5_src do_src 1
RD6   d6_src de_src 1
RD7   d7_src do_src 1
RD8   d8_src de_src 1
RD9   d9_src do_src 1
RD10  d10_src de_src 1
RD11  d11_src do_src 1
RD12  d12_src de_src 1
RD13  d13_src do_src 1
RD14  d14_src de_src 1
RD15  d15_src do_src 1

.tran 1n 86n 0 5n

.control
save v(clk) v(ce) v(we) v(ret) v(vio) v(xdut.vdda)
+ v(a0) v(a1) v(a2) v(a3)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata access.dat all
.endc

.end
