awahold access: clock to Q on reads that move every output
* ==============================================================================
* access.sp : clock to Q, every output moving
* ==============================================================================
* Cycles are 10 ns with CLK rising at 5 ns + 10 k; inputs move at 10 k.
*   k  1 write 15 = FFFF   k  2 write 0 = 0000   k  3 read 0   k  4 read 15 (1s)
*   k  5 write 15 = 0000   k  6 write 0 = FFFF   k  7 read 0   k  8 read 15 (0s)
*   k  9 write 7 = 5555    k 10 write 8 = AAAA   k 11 read 7   k 12 read 8
* Reads 4 and 8 are timed. Cycles 9 to 12 write neighbouring words with
* inverse data back to back and read the first one again.

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_flop.inc

* power-up state: words 0, 7, 8 and 15 all hold bits that the first writes flip
.param powerup=1
.include $ROOT/benches/array_powerup.inc

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 pwl(0 0 10n 0 10.1n {vdd} 130n {vdd} 130.1n 0)
VWE  we_src  0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0 50.1n {vdd} 70n {vdd} 70.1n 0
+ 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0)
VRET ret_src 0 0
VTRM trim_en_src 0 0

* addresses 15 0 0 15 15 0 0 15 7 8 7 8
VA0 a0_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
VA1 a1_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
VA2 a2_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
VA3 a3_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0
+ 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0)

* data FFFF 0000 . . 0000 FFFF . . 5555 AAAA
VD0  d0_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD1  d1_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD2  d2_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD3  d3_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD4  d4_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD5  d5_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD6  d6_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD7  d7_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD8  d8_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD9  d9_src  0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD10 d10_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD11 d11_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD12 d12_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD13 d13_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
VD14 d14_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd} 100.1n 0)
VD15 d15_src 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})

.tran 1n 136n 0 5n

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
