# ==============================================================================
# kick_droop.test : known answers for the kick and VDDA droop
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# A 10 ps grid; each signal holds its first level and steps to every later
# {time level} in a 100 ps ramp.

proc ramp_wave {times points} {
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

# Clock edges at 5, 10, 15, 20 and 25 ns: a write, two reads, a write, and an
# idle edge with CE low. SAE is high from 11 to 12.5 ns and from 16 to
# 17.5 ns. kicks: {pair read} -> volts, the dip of the line the cell does not
# pull while SAE is high; that line dips to 0.5 V after SAE falls and the
# pulled line falls to 0.6 V while SAE is high. reads: VDDA's droop after each
# SAE rise, lowest after SAE has fallen; VDDA is 10 mV down already when SAE
# rises, and falls to 1.0 V between the second clock edge of a read and its
# SAE. writes: VDDA's droop after each write edge. stop: the end of the table.
proc access_table {kicks reads writes {stop 29e-9} {sae ""}} {
    set times {}
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        lappend times [expr {$i * 10e-12}]
    }
    set clock {0 0}
    foreach edge {5e-9 10e-9 15e-9 20e-9 25e-9} {
        lappend clock $edge 1.2 [expr {$edge + 2e-9}] 0
    }
    if {$sae eq ""} {
        set sae {0 0 11e-9 1.2 12.5e-9 0 16e-9 1.2 17.5e-9 0}
    }
    lassign $reads read1 read2
    lassign $writes write1 write2
    set vdda [list 0 1.2 \
        5.5e-9 [expr {1.2 - $write1}] 6.5e-9 1.2 \
        10.5e-9 1.19 13e-9 [expr {1.19 - $read1}] 14e-9 1.2 \
        15.3e-9 1.0 15.6e-9 1.2 \
        16.5e-9 [expr {1.2 - $read2}] 17.8e-9 1.2 \
        21e-9 [expr {1.2 - $write2}] 22e-9 1.2 \
        26e-9 0.9 27e-9 1.2]
    set table [dict create time $times \
        vio [ramp_wave $times {0 1.2}] \
        clk [ramp_wave $times $clock] \
        ce  [ramp_wave $times {0 1.2 24e-9 0}] \
        we  [ramp_wave $times {0 1.2 7e-9 0 19e-9 1.2}] \
        sae [ramp_wave $times $sae] \
        vdda [ramp_wave $times $vdda]]
    foreach pair {0 1} {
        set bl {0 1.2}
        set blb {0 1.2}
        foreach read {0 1} start {10e-9 15e-9} {
            set kick [dict get $kicks "$pair $read"]
            set t [expr {$start + 0.3e-9}]
            set pulled [list $t 1.0 [expr {$start + 1.5e-9}] 0.6 [expr {$start + 3e-9}] 1.2]
            set free [list [expr {$start + 1.5e-9}] [expr {1.2 - $kick}] [expr {$start + 2.2e-9}] 1.2 \
                           [expr {$start + 2.8e-9}] 0.5 [expr {$start + 3.5e-9}] 1.2]
            # the first read pulls BL, the second BLB
            if {$read == 0} {
                lappend bl {*}$pulled
                lappend blb {*}$free
            } else {
                lappend bl {*}$free
                lappend blb {*}$pulled
            }
        }
        dict set table bl$pair [ramp_wave $times $bl]
        dict set table blb$pair [ramp_wave $times $blb]
    }
    return $table
}

proc figures {table} {
    set result [kick_droop $table {{bl0 blb0} {bl1 blb1}} sae vdda]
    set out {}
    foreach key {kick read_droop write_droop} {
        lappend out [format %.1f [expr {1e3 * [dict get $result $key]}]]
    }
    lappend out [dict get $result reads] [dict get $result writes]
    return $out
}

set plain {{0 0} 0.1 {0 1} 0.06 {1 0} 0.04 {1 1} 0.15}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test kick-known {kick, read and write droop of a known table} -body {
    figures [access_table $plain {0.08 0.05} {0.03 0.02}]
} -result {150.0 80.0 30.0 2 2}

test kick-worst-first {the worst kick in the first read and pair} -body {
    figures [access_table {{0 0} 0.15 {0 1} 0.06 {1 0} 0.04 {1 1} 0.1} {0.08 0.05} {0.03 0.02}]
} -result {150.0 80.0 30.0 2 2}

test kick-worst-middle {the worst kick in the second pair of the first read} -body {
    figures [access_table {{0 0} 0.02 {0 1} 0.06 {1 0} 0.12 {1 1} 0.03} {0.08 0.05} {0.03 0.02}]
} -result {120.0 80.0 30.0 2 2}

test droop-worst-last {the worst read and write droop last} -body {
    figures [access_table $plain {0.04 0.07} {0.01 0.025}]
} -result {150.0 70.0 25.0 2 2}

# SAE climbs to a quarter of the level at 11 ns and on to the whole at 11.3 ns,
# and the free line of pair 0 drops 40 mV in between: the kick counts from the
# tenth-level crossing, so it holds those 40 mV.
test kick-from-start {the kick counts from SAE's first tenth} -body {
    set table [access_table {{0 0} 0.1 {0 1} 0.06 {1 0} 0.04 {1 1} 0.05} {0.08 0.05} {0.03 0.02} \
                   29e-9 {0 0 11e-9 0.3 11.3e-9 1.2 12.5e-9 0 16e-9 1.2 17.5e-9 0}]
    set times [dict get $table time]
    dict set table blb0 [ramp_wave $times {0 1.2 11.1e-9 1.16 11.5e-9 1.1 12.2e-9 1.2 12.8e-9 0.5 13.5e-9 1.2
                                           15.3e-9 1.0 16.5e-9 0.6 18e-9 1.2}]
    figures $table
} -result {100.0 80.0 30.0 2 2}

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test kick-no-column {a table without SAE fails} -body {
    kick_droop [dict remove [access_table $plain {0.08 0.05} {0.03 0.02}] sae] {{bl0 blb0}} sae vdda
} -returnCodes error -result {the waveform table has no column sae}

test kick-no-pulse {a read without a sense enable fails} -body {
    figures [access_table $plain {0.08 0.05} {0.03 0.02} 29e-9 {0 0 11e-9 1.2 12.5e-9 0}]
} -returnCodes error -match glob -result {no sense enable after the read at 1.5*}

test kick-early-enable {a sense enable already rising at the read's clock edge fails} -body {
    figures [access_table $plain {0.08 0.05} {0.03 0.02} 29e-9 {0 0 9.9e-9 0.3 11e-9 1.2 12.5e-9 0 16e-9 1.2 17.5e-9 0}]
} -returnCodes error -match glob -result {sense enable was already up at the read at 1.00*}

test kick-stuck-high {a sense enable that never falls fails} -body {
    figures [access_table $plain {0.08 0.05} {0.03 0.02} 29e-9 {0 0 11e-9 1.2 12.5e-9 0 16e-9 1.2}]
} -returnCodes error -match glob -result {sense enable never fell*}

test kick-cut-short {an access that ends after the waveform fails} -body {
    figures [access_table $plain {0.08 0.05} {0.03 0.02} 23e-9]
} -returnCodes error -match glob -result {the access at 2.*ends after the waveform}

test kick-bad-pair {a pair of one name fails} -body {
    kick_droop [access_table $plain {0.08 0.05} {0.03 0.02}] {{bl0 blb0} {bl1}} sae vdda
} -returnCodes error -result {bitline pair 'bl1' is not two names}

test kick-no-pairs {no pair fails} -body {
    kick_droop [access_table $plain {0.08 0.05} {0.03 0.02}] {} sae vdda
} -returnCodes error -result {no bitline pair to judge}

cleanupTests
