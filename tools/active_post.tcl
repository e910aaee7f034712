#!/usr/bin/env tclsh
# ==============================================================================
# active_post.tcl : mean VDD current over whole access cycles
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) active.dat]}]
set cycles 20
set table [read_table $path]
set times [column $table time]

# a macro that reads wrong has no current figure
set board [scoreboard $table]
puts [format "active_bits_ok = %d" [dict get $board bits_ok]]
if {[dict get $board reads] != $cycles / 2 || [dict get $board bits_ok] != 16 * $cycles / 2} {
    puts stderr "active: [dict get $board bits_ok] read bits right in [dict get $board reads] reads"
    exit 1
}

# whole cycles from the first access edge
set level [expr {0.5 * [lindex [column $table vio] end]}]
set first ""
foreach edge [crossings $times [column $table clk] $level rise] {
    if {$first eq "" && [value_at $times [column $table ce] $edge] > $level} {
        set first $edge
    }
}
set period [dict get $board period]
set last [expr {$first + $cycles * $period}]
if {$last > [lindex $times end]} {
    error "the run ends before $cycles whole cycles"
}
set current [expr {-[window_mean $times [column $table ivdd] $first $last]}]
puts [format "i_vdd_ua = %.1f" [expr {1e6 * $current}]]
puts [format "q_cycle_pc = %.3f" [expr {1e12 * $current * $period}]]
