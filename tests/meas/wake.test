# ==============================================================================
# wake.test : known answers for the wake measurement
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

# ------------------------------------------------------------------------------
# Synthetic wake waveforms
# ------------------------------------------------------------------------------
# A table on a 10 ps grid; each signal is {time level ...}, held between the
# listed times and ramped over 100 ps after each.

proc wave {times points} {
    set values {}
    foreach time $times {
        set level [lindex $points 1]
        foreach {start target} $points {
            if {$time >= $start + 100e-12} {
                set level $target
            } elseif {$time > $start} {
                set level [expr {$level + ($target - $level) * ($time - $start) / 100e-12}]
            }
        }
        lappend values $level
    }
    return $values
}

proc wake_table {stop signals} {
    set times {}
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        lappend times [expr {$i * 10e-12}]
    }
    set table [dict create time $times]
    foreach {name points} $signals {
        dict set table $name [wave $times $points]
    }
    return $table
}

# RET high until 10 ns (and again from 30 to 40 ns in two-wake tables); VDDA
# at 0.5 V while RET is high and back at 1.2 V first_ns and second_ns after
# RET starts to fall.
proc one_wake {first_ns} {
    return [wake_table 30e-9 [list \
        vio  {0 1.2} \
        ret  {0 1.2 10e-9 0} \
        vdda [list 0 0.5 [expr {10e-9 + $first_ns * 1e-9}] 1.2] \
        pin  {0 1.2 12e-9 1.1 13e-9 1.2} \
        isup {0 -1e-3 12e-9 -5e-3 13e-9 -1e-3}]]
}

# swapped: the larger in-rush and the deeper supply dip come with the first
# wake instead of the second.
proc two_wakes {first_ns second_ns {swapped 0}} {
    lassign [expr {$swapped ? {1.0 1.1 -7e-3 -5e-3} : {1.1 1.0 -5e-3 -7e-3}}] dip1 dip2 peak1 peak2
    return [wake_table 60e-9 [list \
        vio  {0 1.2} \
        ret  {0 1.2 10e-9 0 30e-9 1.2 40e-9 0} \
        vdda [list 0 0.5 [expr {10e-9 + $first_ns * 1e-9}] 1.2 30e-9 0.5 \
                  [expr {40e-9 + $second_ns * 1e-9}] 1.2] \
        pin  [list 0 1.2 12e-9 $dip1 13e-9 1.2 42e-9 $dip2 43e-9 1.2] \
        isup [list 0 -1e-3 12e-9 $peak1 13e-9 -1e-3 42e-9 $peak2 43e-9 -1e-3]]]
}

proc rounded {figures} {
    return [list [format %.2f [expr {1e9 * [dict get $figures wake]}]] \
                 [format %.2f [expr {1e3 * [dict get $figures inrush]}]] \
                 [format %.3f [dict get $figures vdd_min]]]
}

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
# RET crosses half of VDD at 10.05 ns; VDDA passes 98 % of 1.2 V 96.6 ps into
# its ramp, at the 10.10 ns grid point after 5 ns, so the wake is 5.05 ns.

test wake-known {wake time, in-rush and supply minimum of one wake} -body {
    rounded [wake_figures [one_wake 5] vdda pin isup]
} -result {5.05 5.00 1.100}

test wake-orders {the worst wake sets each figure, first or second} -body {
    list [rounded [wake_figures [two_wakes 5 8] vdda pin isup]] \
         [rounded [wake_figures [two_wakes 8 5 1] vdda pin isup]]
} -result {{8.05 7.00 1.000} {8.05 7.00 1.000}}

test wake-never {VDDA short of 98 % within the window fails} -body {
    wake_figures [one_wake 25] vdda pin isup 10e-9
} -returnCodes error -match glob -result {VDDA did not reach 98 % of VDD*}

test wake-no-fall {a RET that never fell fails} -body {
    wake_figures [wake_table 5e-9 {vio {0 1.2} ret {0 1.2} vdda {0 0.5} pin {0 1.2} isup {0 0}}] vdda pin isup
} -returnCodes error -result {RET never fell}

test wake-missing {a table without the supply current fails} -body {
    set table [one_wake 5]
    dict unset table isup
    wake_figures $table vdda pin isup
} -returnCodes error -result {the waveform table has no column isup}

cleanupTests
