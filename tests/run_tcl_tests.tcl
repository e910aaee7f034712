#!/usr/bin/env tclsh
# ==============================================================================
# run_tcl_tests.tcl : runs every tcltest file under tests
# ==============================================================================

package require tcltest

set here [file dirname [file normalize [info script]]]
set failed 0
set total 0
foreach file [lsort [glob -nocomplain -directory $here */*.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> all passed skipped failures]} {
        puts "no tcltest summary from $file"
        exit 1
    }
    incr total $all
    incr failed $failures
}
if {$total == 0} {
    puts "no Tcl tests found"
    exit 1
}
puts "[expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
