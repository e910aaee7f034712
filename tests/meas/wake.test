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

# RET falls at 10 ns; VDDA at 0.5 V until first_ns after that, then at 1.2 V.
# The supply pin dips and the source current peaks twice; swapped puts the
# deeper dip and the larger peak first instead of second.
proc one_wake {first_ns {swapped 0}} {
    lassign [expr {$swapped ? {1.0 1.1 -7e-3 -5e-3} : {1.1 1.0 -5e-3 -7e-3}}] dip1 dip2 peak1 peak2
    return [wake_table 40e-9 [list \
        vio  {0 1.2} \
        ret  {0 1.2 10e-9 0} \
        vdda [list 0 0.5 [expr {10e-9 + $first_ns * 1e-9}] 1.2] \
        pin  [list 0 1.2 12e-9 $dip1 13e-9 1.2 16e-9 $dip2 17e-9 1.2] \
        isup [list 0 -1e-3 12e-9 $peak1 13e-9 -1e-3 16e-9 $peak2 17e-9 -1e-3]]]
}

proc rounded {figures} {
    return [list [format %.2f [expr {1e9 * [dict get $figures wake]}]] \
                 [format %.2f [expr {1e3 * [dict get $figures inrush]}]] \
                 [format %.3f [dict get $figures vdd_min]]]
}

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
# RET crosses half of VDD at 10.05 ns; VDDA enters 2 % of 1.2 V 96.6 ps into
# its ramp at 15 ns, so the wake is 5.05 ns.

test wake-known {wake time, in-rush and supply minimum} -body {
    rounded [wake_figures [one_wake 5] vdda pin isup 30e-9]
} -result {5.05 7.00 1.000}

test wake-orders {the larger peak and deeper dip count, first or second} -body {
    rounded [wake_figures [one_wake 5 1] vdda pin isup 30e-9]
} -result {5.05 7.00 1.000}

test wake-window {a peak after the first access is not counted} -body {
    rounded [wake_figures [one_wake 5] vdda pin isup 15.5e-9]
} -result {5.05 5.00 1.100}

test wake-never {VDDA outside 2 % until the first access fails} -body {
    wake_figures [one_wake 25] vdda pin isup 30e-9
} -returnCodes error -match glob -result {VDDA never settled within tolerance*}

test wake-no-fall {a RET that never fell fails} -body {
    wake_figures [wake_table 5e-9 {vio {0 1.2} ret {0 1.2} vdda {0 0.5} pin {0 1.2} isup {0 0}}] vdda pin isup 4e-9
} -returnCodes error -result {RET fell 0 times, not once}

test wake-missing {a table without the supply current fails} -body {
    set table [one_wake 5]
    dict unset table isup
    wake_figures $table vdda pin isup 30e-9
} -returnCodes error -result {the waveform table has no column isup}

cleanupTests
