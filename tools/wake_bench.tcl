#!/usr/bin/env tclsh
# ==============================================================================
# wake_bench.tcl : wake from the settled retention state, every word read
# ==============================================================================
# Runs from the project root under signoff, once for each corner.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

source [file join [file dirname [file normalize [info script]]] bench_run.tcl]
namespace import ::awahold::bench::*
set ::awahold::bench::name wake

set root [pwd]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder [setting SIGNOFF_DIR]
set vdd [setting SIGNOFF_VDD]
set vret [setting SIGNOFF_VRET]
set pattern [expr {[info exists env(SIGNOFF_PATTERN)] ? $env(SIGNOFF_PATTERN) : 0}]
foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_VRET $vret pattern $pattern] {
    if {![::awahold::meas::is_decimal $value]} {
        fail "$name '$value' is not a number"
    }
}
if {$pattern != 0 && $pattern != 1} {
    fail "pattern must be 0 or 1, not $pattern"
}
set pattern [expr {int($pattern)}]
foreach path [list $header $netlist [file join $root benches macro_harness.inc] \
                   [file join $root benches macro_drivers.inc]] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}

# ------------------------------------------------------------------------------
# Settled array ground at this corner
# ------------------------------------------------------------------------------

if {[catch {exec python3 -m holdfail.vssa --header $header --netlist $netlist \
                --vdd $vdd --vret $vret --work [file join $folder vssa] 2>@1} output]} {
    fail "array ground level: $output"
}
if {![regexp -line {^vssa_mv = ([-+0-9.eE]+)$} $output -> vssa_mv]} {
    fail "array ground level not printed: $output"
}
set vssa [expr {1e-3 * $vssa_mv}]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set deck [open [file join $folder wake.sp] w]
puts $deck "awahold wake: settled retention state, RET falls, every word read, one read after a write"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".param pattern=$pattern"
puts $deck ".include $root/benches/macro_harness.inc"
puts $deck ".include $root/benches/q_load_gate.inc"
puts $deck ".include $root/benches/wake_stimulus.inc"
puts $deck ""
puts $deck "* The array charges VSSA only by leakage, which takes up to a millisecond at"
puts $deck "* 0 C, so the run starts in the state that the hold settles to: each cell"
puts $deck "* holding (r + c + pattern) mod 2 between VRET and VSSA, and VSSA at the level"
puts $deck [format "* of the two DC sweeps at this corner (%.2f mV). The conditions hold while" $vssa_mv]
puts $deck "* the operating point is found and are released at time 0. Only node Q of a"
puts $deck "* cell is held; QB follows through the cell's own inverter, since each held"
puts $deck "* node adds to every iteration of the operating point (design note 40)."
puts $deck [format ".ic v(xdut.vssa)=%.6g v(xdut.vssah)=%.6g v(xdut.vdda)=%.6g" $vssa $vssa $vret]
for {set r 0} {$r < 16} {incr r} {
    for {set c 0} {$c < 16} {incr c} {
        if {($r + $c + $pattern) % 2} {
            set q $vret
        } else {
            set q $vssa
        }
        puts $deck [format ".ic v(xdut.xarr.xc%d_%d.q)=%.6g" $r $c $q]
    }
}
puts $deck ""
puts $deck "* A shunt of 1 Tohm on every node, as in the other macro benches"
puts $deck ".options method=gear reltol=1e-3 rshunt=1e12 klu"
puts $deck ".tran 1n 220n 0 5n"
puts $deck ""
puts $deck ".control"
set saved "v(clk) v(ce) v(we) v(ret) v(vio) v(vdd_pin) v(vret_pin) v(xdut.vdda) v(xdut.vssa) i(vsup)"
append saved " v(xdut.retv) v(xdut.retr)"
foreach prefix {a d q} count {4 16 16} {
    for {set i 0} {$i < $count} {incr i} {
        append saved " v($prefix$i)"
    }
}
puts $deck "save $saved"
puts $deck "run"
puts $deck "rusage time"
puts $deck "let isup = i(vsup)"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
puts $deck "option numdgt=7"
puts $deck "wrdata wake.dat [string map {i(vsup) isup} $saved]"
puts $deck ".endc"
puts $deck ".end"
close $deck

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

write_spiceinit $folder

# the harness reaches the project's levels through $ROOT
set env(ROOT) $root
cd $folder
set log [run_ngspice wake.sp wake.log]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if {[catch {
    set table [read_table wake.dat]
    set raw [::awahold::meas::raw_bits $table]
    set reads [pattern_reads [::awahold::meas::raw_bits_before $table $raw] $pattern]
    set wake [wake_figures $table xdut.vdda vdd_pin isup [first_access $table]]
    set times [column $table time]
    set mpr_off [lindex [crossings $times [column $table xdut.retr] [expr {0.5 * $vdd}] rise] 0]
    set mpv_on [lindex [crossings $times [column $table xdut.retv] [expr {0.5 * $vdd}] fall] 0]
    if {$mpr_off eq "" || $mpv_on eq ""} {
        error "the headers did not switch back to the active supply"
    }
} message]} {
    fail $message
}
set expected {}
for {set w 0} {$w < 16} {incr w} {
    lappend expected $w
}
if {[dict get $reads words] ne $expected} {
    fail "words read: [dict get $reads words], not every word once"
}
if {[dict get $raw raw_bits_read] != 16} {
    fail "[dict get $raw raw_bits_read] bits read right after their write, not one word"
}

puts [format "bits_ok = %d" [dict get $reads bits_ok]]
puts [format "bits_read = %d" [dict get $reads bits_read]]
puts [format "raw_bits_ok = %d" [dict get $raw raw_bits_ok]]
puts [format "wake_ns = %.2f" [expr {1e9 * [dict get $wake wake]}]]
puts [format "vssa_start_mv = %.2f" $vssa_mv]
puts [format "gap_wake_ns = %.3f" [expr {1e9 * ($mpv_on - $mpr_off)}]]
puts [format "i_wake_peak_ma = %.3f" [expr {1e3 * [dict get $wake inrush]}]]
puts [format "vdd_wake_min_mv = %.1f" [expr {1e3 * [dict get $wake vdd_min]}]]
set seconds [analysis_seconds $log]
if {$seconds ne ""} {
    puts [format "cpu_s = %.1f" $seconds]
}
