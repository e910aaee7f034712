#!/usr/bin/env tclsh
# ==============================================================================
# trimmode_post.tcl : decisions, wordlines and reads of the trim-mode bench
# ==============================================================================
# Prints decisions_ok and decisions (every column at every rising CLK edge
# with TRIM_EN high), wl_max_mv and rwl_max_mv (the highest array and replica
# wordline while TRIM_EN is high), and bits_ok and bits_read of the reads
# after trim mode against the power-up pattern.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) trimmode.dat]}]
set table [read_table $path]
set times [column $table time]
set level [expr {0.5 * [lindex [column $table vio] end]}]

set decided [trim_decisions $table tc_s]
puts [format "decisions_ok = %d" [dict get $decided decisions_ok]]
puts [format "decisions = %d" [dict get $decided decisions]]

# the window in which TRIM_EN is high
set rises [crossings $times [column $table trim_en] $level rise]
set falls [crossings $times [column $table trim_en] $level fall]
if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] <= [lindex $rises 0]} {
    puts stderr "trimmode: TRIM_EN must rise once and fall once after it"
    exit 1
}
lassign [list [lindex $rises 0] [lindex $falls 0]] from to
set highest 0.0
for {set row 0} {$row < 16} {incr row} {
    set highest [expr {max($highest, [window_max $times [column $table xdut.wl$row] $from $to])}]
}
puts [format "wl_max_mv = %.2f" [expr {1e3 * $highest}]]
puts [format "rwl_max_mv = %.2f" [expr {1e3 * [window_max $times [column $table xdut.rwl] $from $to]}]]

set board [pattern_reads $table 0]
puts [format "bits_ok = %d" [dict get $board bits_ok]]
puts [format "bits_read = %d" [dict get $board bits_read]]
