#!/usr/bin/env tclsh
# ==============================================================================
# leakage_post.tcl : retention rail currents once the array ground has settled
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set table [read_table [file join $folder leakage.dat]]
set times [column $table time]
set to [lindex $times end]
set from [expr {$to - 200e-9}]
set span 400e-9

# Steps under these count as settled; VDDA carries a few uV of solver noise.
set vdda_floor 1e-4
set vssa_floor 1e-5

# A rail that has not reached VRET gives currents of another bias.
set vdda [lindex [column $table xdut.vdda] end]
set vret [lindex [column $table vret_pin] end]
set vdda_settle [settled_level $times [column $table xdut.vdda] $span $vdda_floor]
puts [format "vdda_hold_mv = %.2f" [expr {1e3 * $vdda}]]
if {abs($vdda - $vret) > 5e-3 || [dict get $vdda_settle remaining] > 1e-3} {
    puts stderr [format "leakage: VDDA %.1f mV from VRET and %.2f mV from its settled level" \
        [expr {1e3 * ($vdda - $vret)}] [expr {1e3 * [dict get $vdda_settle remaining]}]]
    exit 1
}

# VSSA charges only by leakage: read nothing before it is within 2 mV.
set vssa_settle [settled_level $times [column $table xdut.vssa] $span $vssa_floor]
set vssa [lindex [column $table xdut.vssa] end]
puts [format "vssa_mv = %.2f" [expr {1e3 * $vssa}]]
puts [format "vssa_settled_mv = %.2f" [expr {1e3 * [dict get $vssa_settle level]}]]
puts [format "vssa_remaining_mv = %.3f" [expr {1e3 * [dict get $vssa_settle remaining]}]]
if {[dict get $vssa_settle remaining] > 2e-3} {
    puts stderr [format "leakage: VSSA still %.2f mV from its settled level" \
        [expr {1e3 * [dict get $vssa_settle remaining]}]]
    exit 1
}

# Break before make at sleep: every MPV stage off before MPR turns on.
set level [expr {0.5 * [lindex [column $table vio] end]}]
set stage_off [lindex [crossings $times [column $table xdut.xhdr.retv2] $level rise] 0]
set mpr_on [lindex [crossings $times [column $table xdut.retr] $level fall] 0]
if {$stage_off eq "" || $mpr_on eq ""} {
    puts stderr "leakage: the headers did not switch to retention"
    exit 1
}
puts [format "gap_sleep_ns = %.3f" [expr {1e9 * ($mpr_on - $stage_off)}]]

# Source currents are negative when the source delivers; device currents are
# positive from drain to source for NMOS and source to drain for PMOS.
proc mean {name} {
    return [window_mean $::times [column $::table $name] $::from $::to]
}
set i_vret    [expr {-[mean ivret]}]
set i_vdd     [expr {-[mean ivdd]}]
set i_mpv     [mean impv]
set i_replica [mean ireplica]
set i_write   [mean iwrite]
set i_clamp   [mean iclamp]
set i_footer  [mean ifooter]
set split [smallest_split [file join $folder splits.txt] 256]

# What reaches VDDA and is not taken by the write paths or the replica rail:
# the cells, and the displacement current that the amplifiers' input pairs
# draw from the bitlines while their floating tail nodes settle.
set i_cells [expr {$i_vret + $i_mpv - $i_write - $i_replica}]

puts [format "i_vret_na = %.2f" [expr {1e9 * $i_vret}]]
puts [format "i_cells_na = %.2f" [expr {1e9 * $i_cells}]]
puts [format "i_write_na = %.3f" [expr {1e9 * $i_write}]]
puts [format "i_replica_na = %.4f" [expr {1e9 * $i_replica}]]
puts [format "i_mpv_na = %.3f" [expr {1e9 * $i_mpv}]]
puts [format "i_clamp_na = %.2f" [expr {1e9 * $i_clamp}]]
puts [format "i_footer_na = %.2f" [expr {1e9 * $i_footer}]]
puts [format "i_vdd_ret_ua = %.4f" [expr {1e6 * $i_vdd}]]
puts [format "min_split_mv = %.1f" [expr {1e3 * $split}]]
