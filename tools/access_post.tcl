#!/usr/bin/env tclsh
# ==============================================================================
# access_post.tcl : clock to Q of the timed reads
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) access.dat]}]
set table [read_table $path]

# every read must be right before any read is timed
set board [scoreboard $table vdda xdut.vdda]
puts [format "access_bits_ok = %d" [dict get $board bits_ok]]
puts [format "access_bits_read = %d" [dict get $board bits_read]]
if {[dict get $board bits_read] != 96 || [dict get $board bits_ok] != 96} {
    puts stderr "access: [dict get $board bits_ok] of 96 read bits right, so no access time is printed"
    exit 1
}

set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs q$bit
}
lassign [access_times $table {45e-9 85e-9} $outputs] ones zeros
puts [format "t_access_1_ns = %.3f" [expr {1e9 * $ones}]]
puts [format "t_access_0_ns = %.3f" [expr {1e9 * $zeros}]]
puts [format "t_access_ns = %.3f" [expr {1e9 * max($ones, $zeros)}]]
puts [format "vdda_min_mv = %.1f" [expr {1e3 * [dict get $board vdda_min]}]]
