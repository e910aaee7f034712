# ==============================================================================
# trimrange.test : trip points of every trim code
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

# ------------------------------------------------------------------------------
# Synthetic code tables
# ------------------------------------------------------------------------------
# Side 0 falls from +3 mV by 0.4 mV a step, side 1 rises from -2.8 mV by
# 0.3 mV a step. changes: {side magnitude} -> trip in volts, in place of the
# line's own value.

proc trip_lines {{changes {}}} {
    set lines {}
    foreach side {0 1} start {0.003 -0.0028} step {-0.0004 0.0003} {
        for {set magnitude 0} {$magnitude < 128} {incr magnitude} {
            set trip [expr {$start + $step * $magnitude}]
            if {[dict exists $changes "$side $magnitude"]} {
                set trip [dict get $changes "$side $magnitude"]
            }
            lappend lines [format "code %d %d %.7g 0" $side $magnitude $trip]
        }
    }
    return $lines
}

proc trips {lines} {
    set figures [code_trips [makeFile [join $lines \n] trips.txt]]
    set out {}
    foreach key {range step_max step_min side_step} {
        lappend out [format %.4f [expr {1e3 * [dict get $figures $key]}]]
    }
    foreach value [dict get $figures ranges] {
        lappend out [format %.4f [expr {1e3 * $value}]]
    }
    lappend out [dict get $figures reversals]
    return $out
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# side 0 range 127 x 0.4 = 50.8 mV; side 1 reaches -2.8 + 38.1 = 35.3 mV,
# 32.3 mV above code 0 at +3 mV; the side bit alone moves the trip point
# -5.8 mV.

test trips-known {range, steps and side step of a known table} -body {
    trips [trip_lines]
} -result {32.3000 0.4000 0.3000 -5.8000 50.8000 32.3000 0}

test trips-range-side0 {the smaller range on side 0} -body {
    trips [trip_lines {{0 127} -0.027}]
} -result {30.0000 0.4000 -20.4000 -5.8000 30.0000 32.3000 1}

test trips-step-first {the largest step at the first magnitude of side 0} -body {
    trips [trip_lines {{0 0} 0.0039}]
} -result {31.4000 1.3000 0.3000 -6.7000 51.7000 31.4000 0}

test trips-step-last {the largest step at the last magnitude of side 1} -body {
    trips [trip_lines {{1 127} 0.0363}]
} -result {33.3000 1.3000 0.3000 -5.8000 50.8000 33.3000 0}

test trips-reversal-side0 {a step of side 0 that rises is a reversal} -body {
    trips [trip_lines {{0 20} -0.0044}]
} -result {32.3000 1.0000 -0.2000 -5.8000 50.8000 32.3000 1}

test trips-reversal-side1 {a step of side 1 that falls is a reversal} -body {
    trips [trip_lines {{1 32} 0.0064}]
} -result {32.3000 0.7000 -0.1000 -5.8000 50.8000 32.3000 1}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test trips-missing {no table fails} -body {
    code_trips [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {no code trip table at *}

test trips-short {a code missing fails} -body {
    trips [lrange [trip_lines] 0 end-1]
} -returnCodes error -match glob -result {*holds 255 codes, not 256}

test trips-twice {a code given twice fails} -body {
    trips [lreplace [trip_lines] 5 5 "code 0 4 0.0014 0"]
} -returnCodes error -match glob -result {*code 0 4 given twice}

test trips-garbled {a trip point that is no number fails} -body {
    trips [lreplace [trip_lines] 5 5 "code 0 5 nan 0"]
} -returnCodes error -match glob -result {*unreadable line 'code 0 5 nan 0'}

test trips-tag {a line without its tag fails} -body {
    trips [lreplace [trip_lines] 5 5 "trip 0 5 0.001 0"]
} -returnCodes error -match glob -result {*unreadable line*}

test trips-edge {a trip point at the edge of its span fails} -body {
    trips [lreplace [trip_lines] 5 5 "code 0 5 0.064 1"]
} -returnCodes error -match glob -result {*code 0 5 lies at the edge of its span}

test trips-out-of-range {a magnitude of 128 fails} -body {
    trips [lreplace [trip_lines] 5 5 "code 0 128 0.001 0"]
} -returnCodes error -match glob -result {*code out of range*}

cleanupTests
