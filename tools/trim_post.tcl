#!/usr/bin/env tclsh
# ==============================================================================
# trim_post.tcl : sense amplifier offsets before and after the trim search
# ==============================================================================
# Reads trim_table.txt, written by the trim bench, and prints its figures. An
# offset whose bisection ran into the edge of its span is left unprinted.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set figures [trim_figures [file join $folder trim_table.txt] 16]

foreach {key name} {offset_pre offset_pre_mv offset_post offset_post_mv lsb lsb_mv range range_mv} {
    set value [dict get $figures $key]
    if {$value eq ""} {
        puts stderr "trim: no $name, a bisection ended at the edge of its span or no code was set"
    } else {
        puts [format "%s = %.4f" $name [expr {1e3 * $value}]]
    }
}
puts [format "tc_unstable = %d" [dict get $figures tc_unstable]]
