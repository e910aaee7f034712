awahold leakage: checkerboard held at VRET until VSSA settles, rail currents
* ==============================================================================
* leakage.sp : checkerboard held at VRET, rail currents
* ==============================================================================
* Words 0 to 15 are written in cycles 2 to 17 so that no cell starts
* symmetric. RET rises at 190 ns, a cycle after CE falls. VSSA charges only by leakage (about 0.5 us
* time constant at ff 85 C), so the hold runs to 2.5 us with the clock
* stopped. tools/leakage_post.tcl reads the currents over the last 200 ns only
* after checking that VSSA and VDDA have settled. No operating point is used
* for any figure.

.param pattern=0

.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/q_load_gate.inc
.include $ROOT/benches/leakage_stimulus.inc

* The array powers up holding what is written, so the writes flip no cell
* and cost fewer time steps. No bit is scored here.
.param powerup=pattern
.include $ROOT/benches/array_powerup.inc

VRET ret_src 0 pwl(0 0 190n 0 190.1n {vdd})
VTRM trim_en_src 0 0

* A shunt of 1 Tohm on every node (under 3 nA in all) lets the runs through
* the moments when hundreds of devices switch together, which otherwise stop
* some corners with "time step too small".
.options method=gear reltol=1e-3 rshunt=1e12 klu
.tran 1n 2500n 0 20n

.control
save v(clk) v(ret) v(vio) v(vret_pin) v(xdut.vdda) v(xdut.vssa) i(vrsup) i(vsup)
+ v(xdut.retv) v(xdut.xhdr.retv2) v(xdut.retr)
+ @n.xdut.xhdr.xmpv1.nsg13_hv_pmos[ids] @n.xdut.xhdr.xmpv2.nsg13_hv_pmos[ids]
+ @n.xdut.xhdr.xmpr.nsg13_lv_pmos[ids] @n.xdut.xhdr.xmps.nsg13_lv_pmos[ids]
+ @n.xdut.xhdr.xncl.nsg13_lv_nmos[ids] @n.xdut.xhdr.xnft.nsg13_lv_nmos[ids]
+ @n.xdut.xrperi.xnwl.nsg13_lv_nmos[ids] @n.xdut.xrperi.xnwr.nsg13_lv_nmos[ids]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save @n.xdut.xcol{$c}.xperi.xnwl.nsg13_lv_nmos[ids] @n.xdut.xcol{$c}.xperi.xnwr.nsg13_lv_nmos[ids]
end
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

* write paths: drain current of each enable device, the bitline side
let iwrite = @n.xdut.xrperi.xnwl.nsg13_lv_nmos[ids] + @n.xdut.xrperi.xnwr.nsg13_lv_nmos[ids]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let iwrite = iwrite + @n.xdut.xcol{$c}.xperi.xnwl.nsg13_lv_nmos[ids] + @n.xdut.xcol{$c}.xperi.xnwr.nsg13_lv_nmos[ids]
end

let impv = @n.xdut.xhdr.xmpv1.nsg13_hv_pmos[ids] + @n.xdut.xhdr.xmpv2.nsg13_hv_pmos[ids]
let impr = @n.xdut.xhdr.xmpr.nsg13_lv_pmos[ids]
let ireplica = @n.xdut.xhdr.xmps.nsg13_lv_pmos[ids]
let iclamp = @n.xdut.xhdr.xncl.nsg13_lv_nmos[ids]
let ifooter = @n.xdut.xhdr.xnft.nsg13_lv_nmos[ids]
let ivret = i(vrsup)
let ivdd = i(vsup)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata leakage.dat v(clk) v(ret) v(vio) v(vret_pin) v(xdut.vdda) v(xdut.vssa) ivret ivdd impv impr ireplica iwrite iclamp ifooter
+ v(xdut.retv) v(xdut.xhdr.retv2) v(xdut.retr)
.endc

.end
