#!/usr/bin/env tclsh
# ==============================================================================
# access_post.tcl : clock to Q of every read after the burst
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) access.dat]}]
set table [read_table $path]

# every read must be right before any read is timed
set board [scoreboard $table vdda xdut.vdda]
puts [format "access_bits_ok = %d" [dict get $board bits_ok]]
puts [format "access_bits_read = %d" [dict get $board bits_read]]
if {[dict get $board bits_read] != 32 || [dict get $board bits_ok] != 32} {
    puts stderr "access: [dict get $board bits_ok] of [dict get $board bits_read] read bits right, not 32 of 32, so no access time is printed"
    exit 1
}

set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs q$bit
}
set reads [access_times $table {65e-9 75e-9} $outputs]
puts [format "t_access_first_ns = %.3f" [expr {1e9 * [lindex $reads 0]}]]
puts [format "t_access_ns = %.3f" [expr {1e9 * [tcl::mathfunc::max {*}$reads]}]]
puts [format "vdda_min_mv = %.1f" [expr {1e3 * [dict get $board vdda_min]}]]
