awahold retention: write a pattern, hold at VRET, read it back
* ==============================================================================
* retention.sp : pattern written, held at VRET, read back
* ==============================================================================
* pattern 0 writes the checkerboard (word w, bit j holds (w + j) mod 2), 1 its
* inverse. Cycles are 10 ns with CLK rising at 5 ns + 10 k. Words 0 to 15 are
* written in cycles 2 to 17, RET is high from 200 ns to 1200 ns with CLK
* stopped, CLK restarts 35 ns after RET falls, and the words are read in
* cycles 123 to 138. Word 0 is then written with its inverse in cycle 139 and
* read in cycle 140, sampled a period after its edge (checker_stimulus.inc).
* tools/retention_post.tcl scores the reads against the writes decoded from
* the pins, the read right after its write apart from the 256 held bits, and
* times the wake within 25 ns of RET falling.

.param pattern=0

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc
.include $ROOT/benches/checker_stimulus.inc

* the array powers up holding the inverse of what is written
.param powerup='1 - pattern'
.include $ROOT/benches/array_powerup.inc

* pattern, recorded in the table
VPAT pat 0 {pattern}

* controls
* Points every 2 ns from RET's fall to the clock's restart hold the step there
* while the header turns MPV on in stages (design note 33); they move nothing.
VRET ret_src 0 pwl(0 0 200n 0 200.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1202n 0 1204n 0 1206n 0 1208n 0 1210n 0 1212n 0 1214n 0 1216n 0 1218n 0
+ 1220n 0 1222n 0 1224n 0 1226n 0 1228n 0 1230n 0 1232n 0 1234n 0)
VTRM trim_en_src 0 0

* Relative tolerance 2e-3 here alone: 1e-3 took 11 minutes a run with eight
* side by side; 2e-3 takes about 7.5 and moved the splits at SAE by at most
* 7 mV and the wake time by at most 0.21 ns (design note 41). 3e-3 moved the
* smallest split by 13 mV (design note 51).
.options reltol=2e-3

* Step bound 20 ns. The 2 ns that the wake needs (design note 33) comes from
* VRET's points alone, so the hold, where nothing moves, takes about 90 time
* points instead of 500 (design note 51).
.tran 1n 1420n 0 20n

.control
save v(clk) v(ce) v(we) v(ret) v(vio) v(vret_pin) v(vdd_pin) i(vsup) v(pat)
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
