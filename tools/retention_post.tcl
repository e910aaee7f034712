#!/usr/bin/env tclsh
# ==============================================================================
# retention_post.tcl : bits read back after a hold at VRET
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set path [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) retention.dat]}]
set table [read_table $path]

set pairs {}
for {set c 0} {$c < 16} {incr c} {
    lappend pairs [list xdut.bl$c xdut.blb$c]
}
set board [scoreboard $table splits $pairs sae xdut.sae vdda xdut.vdda]
set settle [::awahold::meas::retention_settle $table xdut.vdda vret_pin]
# CE rises 30 ns after RET falls, so the wake is judged over the 25 ns before
# the clock restarts.
set ret_fall [lindex [crossings [column $table time] [column $table ret] [expr {0.5 * [lindex [column $table vio] end]}] fall] 0]
if {$ret_fall eq ""} {
    error "RET never fell"
}
set wake [wake_figures $table xdut.vdda vdd_pin vsup#branch [expr {$ret_fall + 25e-9}]]

# The word read right after its write is scored apart from the held bits.
set raw [::awahold::meas::raw_bits $table]
set raw_ok [dict get $raw raw_bits_ok]
set raw_read [dict get $raw raw_bits_read]
if {$raw_read != 16} {
    error "$raw_read bits read right after their write, not one word"
}

# A hold that never reached the retention rail proves nothing, so it scores 0.
set settled [expr {[dict get $settle error] <= 5e-3}]
set bits_ok [expr {$settled ? [dict get $board bits_ok] - $raw_ok : 0}]

puts [format "bits_ok = %d" $bits_ok]
puts [format "bits_read = %d" [expr {[dict get $board bits_read] - $raw_read}]]
puts [format "raw_bits_ok = %d" $raw_ok]
puts [format "vdda_settled = %d" $settled]
puts [format "vdda_hold_mv = %.2f" [expr {1e3 * [dict get $settle vdda]}]]
puts [format "vdda_hold_err_mv = %.2f" [expr {1e3 * [dict get $settle error]}]]
puts [format "split_min_mv = %.1f" [expr {1e3 * [dict get $board split_min]}]]
puts [format "split_max_mv = %.1f" [expr {1e3 * [dict get $board split_max]}]]
puts [format "vdda_min_mv = %.1f" [expr {1e3 * [dict get $board vdda_min]}]]
puts [format "wake_ns = %.2f" [expr {1e9 * [dict get $wake wake]}]]
puts [format "inrush_ma = %.3f" [expr {1e3 * [dict get $wake inrush]}]]
puts [format "vdd_wake_min_mv = %.1f" [expr {1e3 * [dict get $wake vdd_min]}]]

# kick at SAE and VDDA droop
set disturbance [kick_droop $table $pairs xdut.sae xdut.vdda]
foreach {key name} {kick kick_mv read_droop vdda_droop_mv write_droop vdda_droop_write_mv} {
    if {[dict get $disturbance $key] eq ""} {
        error "no figure for $name: the run holds no [expr {$key eq "write_droop" ? "write" : "read"}]"
    }
    puts [format "%s = %.1f" $name [expr {1e3 * [dict get $disturbance $key]}]]
}
