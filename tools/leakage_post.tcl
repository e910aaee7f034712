#!/usr/bin/env tclsh
# ==============================================================================
# leakage_post.tcl : retention rail currents and cell splits
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set table [read_table [file join $folder leakage.dat]]
set times [column $table time]
set from 500e-9
set to [lindex $times end]

# A rail that has not reached VRET gives currents of another bias.
set vdda [value_at $times [column $table xdut.vdda] $to]
set vret [value_at $times [column $table vret_pin] $to]
puts [format "vdda_hold_mv = %.2f" [expr {1e3 * $vdda}]]
if {abs($vdda - $vret) > 5e-3} {
    puts stderr [format "leakage: VDDA is %.1f mV from VRET at the end of the hold" [expr {1e3 * ($vdda - $vret)}]]
    exit 1
}

# Source currents are negative when the source delivers.
set i_vret [expr {-[window_mean $times [column $table ivret] $from $to]}]
set i_vdd  [expr {-[window_mean $times [column $table ivdd] $from $to]}]
set i_mpv  [window_mean $times [column $table impv] $from $to]
set split  [smallest_split [file join $folder splits.txt] 256]

puts [format "i_vret_na = %.2f" [expr {1e9 * $i_vret}]]
puts [format "i_mpv_na = %.3f" [expr {1e9 * $i_mpv}]]
puts [format "i_vdd_ret_ua = %.4f" [expr {1e6 * $i_vdd}]]
puts [format "min_split_mv = %.1f" [expr {1e3 * $split}]]
