awahold leakage: checkerboard held at VRET, rail currents
* ==============================================================================
* leakage.sp : checkerboard held at VRET, rail currents
* ==============================================================================
* Words 0 to 15 are written in cycles 2 to 17 so that no cell starts
* symmetric. RET rises at 200 ns with CLK stopped; currents are averaged over
* 500 to 700 ns, with no operating point taken.

.param pattern=0

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc
.include $ROOT/benches/checker_stimulus.inc

* the array powers up holding the inverse of what is written
.param powerup='1 - pattern'
.include $ROOT/benches/array_powerup.inc

VCE  ce_src  0 pwl(0 0 20n 0 20.1n {vdd} 180n {vdd} 180.1n 0)
VWE  we_src  0 pwl(0 0 20n 0 20.1n {vdd} 180n {vdd} 180.1n 0)
VRET ret_src 0 pwl(0 0 200n 0 200.1n {vdd})
VTRM trim_en_src 0 0

* A shunt of 1 Tohm on every node (under 3 nA in all) lets the runs through
* the moments when hundreds of devices switch together, which otherwise stop
* some corners with "time step too small".
.options method=gear reltol=1e-3 rshunt=1e12
.tran 1n 700n 0 5n

.control
save v(clk) v(ret) v(vio) v(vret_pin) v(xdut.vdda) i(vrsup) i(vsup)
+ @n.xdut.xhdr.xmpv.nsg13_hv_pmos[ids]
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xarr.xc{$r}_{$c}.q) v(xdut.xarr.xc{$r}_{$c}.qb)
  end
end
run
rusage time

* final cell splits
let last = length(time) - 1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = v(xdut.xarr.xc{$r}_{$c}.q)[last] - v(xdut.xarr.xc{$r}_{$c}.qb)[last]
    echo "$r $c $&split" >> splits.txt
  end
end

let impv = @n.xdut.xhdr.xmpv.nsg13_hv_pmos[ids]
let ivret = i(vrsup)
let ivdd = i(vsup)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.dat v(clk) v(ret) v(vio) v(vret_pin) v(xdut.vdda) ivret ivdd impv
.endc

.end
