awahold model bench: two reads of the whole macro, the second timed
* ==============================================================================
* model_macro.sp : clock to Q of the whole macro, every output moving
* ==============================================================================
* Cycles are 10 ns with CLK rising at 5 ns + 10 k; inputs move at 10 k.
*   k 0  read 0 (AAAA at power-up)   k 1  read 15 (5555), timed
* The run stops before CLK falls again, once Q has settled, because the
* precharge after a read is the costliest part of a cycle.

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc

* power-up state: word 0 holds AAAA and word 15 holds 5555
.param powerup=0
.include $ROOT/benches/array_powerup.inc

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 {vdd}
VWE  we_src  0 0
VRET ret_src 0 0
VTRM trim_en_src 0 0

* address 0 then 15
VA0 a0_src 0 pwl(0 0 10n 0 10.1n {vdd})
VA1 a1_src 0 pwl(0 0 10n 0 10.1n {vdd})
VA2 a2_src 0 pwl(0 0 10n 0 10.1n {vdd})
VA3 a3_src 0 pwl(0 0 10n 0 10.1n {vdd})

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

.tran 1n 19.5n 0 5n

.control
save v(clk) v(ce) v(we) v(vio) v(a0) v(a1) v(a2) v(a3)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wl15) v(xdut.sae)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_macro.dat all
.endc

.end
