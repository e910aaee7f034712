# ==============================================================================
# awahold_meas.test : known answers for the bench measurements
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases meas]
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

# ------------------------------------------------------------------------------
# Synthetic macro waveforms
# ------------------------------------------------------------------------------
# Builds a table on a 10 ps grid from piecewise-constant levels with 100 ps
# ramps. events: {signal {time level time level ...}}; a signal starts at its
# first level.

proc ramp_wave {times points} {
    set values {}
    foreach time $times {
        set level [lindex $points 1]
        foreach {start target} $points {
            if {$time >= $start + 100e-12} {
                set level $target
            } elseif {$time > $start} {
                set share [expr {($time - $start) / 100e-12}]
                set level [expr {$level + ($target - $level) * $share}]
            }
        }
        lappend values $level
    }
    return $values
}

proc make_table {stop signals} {
    set times {}
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        lappend times [expr {$i * 10e-12}]
    }
    set table [dict create time $times]
    foreach {name points} $signals {
        dict set table $name [ramp_wave $times $points]
    }
    return $table
}

proc clock_points {edges} {
    set points {0 0}
    foreach edge $edges {
        lappend points $edge 1.2 [expr {$edge + 2e-9}] 0
    }
    return $points
}

# Two bits, one address bit: write word 0 = 10, word 1 = 01, read both.
proc two_word_table {q0 q1 {bl_split {0.1 0.2}}} {
    set edges {5e-9 10e-9 15e-9 20e-9}
    return [make_table 24e-9 [list \
        vio {0 1.2} \
        clk [clock_points $edges] \
        ce  {0 1.2} \
        we  {0 1.2 12e-9 0} \
        a0  {0 0 8e-9 1.2 12e-9 0 17e-9 1.2} \
        d0  {0 1.2 8e-9 0} \
        d1  {0 0 8e-9 1.2} \
        q0  $q0 \
        q1  $q1 \
        sae {0 0 16e-9 1.2 18e-9 0 21e-9 1.2 23e-9 0} \
        bl0 [list 0 1.2 15.5e-9 [expr {1.2 - [lindex $bl_split 0]}]] \
        blb0 {0 1.2} \
        bl1 [list 0 1.2 15.5e-9 [expr {1.2 - [lindex $bl_split 1]}]] \
        blb1 {0 1.2} \
        vdda {0 1.2 6e-9 1.15 7e-9 1.2}]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

test read-good {a table reads with v() stripped from its names} -body {
    set table [read_table [file join $cases good.dat]]
    list [dict keys $table] [column $table b]
} -result {{time a b} {1.0 1.0 0.0}}

test read-missing {a missing table fails} -body {
    read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {no waveform table*}

test read-garbled {a value that is no number fails} -body {
    read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number}

test read-ragged {a short row fails} -body {
    read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*has 1 fields, not 2}

test read-headless {a table without its header fails} -body {
    read_table [file join $cases headless.dat]
} -returnCodes error -match glob -result {*no header line*}

test read-backwards {time that runs backwards fails} -body {
    read_table [file join $cases backwards.dat]
} -returnCodes error -match glob -result {*time runs backwards*}

test column-missing {a missing column fails} -body {
    column [read_table [file join $cases good.dat]] q7
} -returnCodes error -result {the waveform table has no column q7}

# ------------------------------------------------------------------------------
# Crossings and windows
# ------------------------------------------------------------------------------

test crossing-rise {a rising ramp crosses half way at its middle} -body {
    format %.3g [lindex [crossings {0 1 2 3} {0 0 1 1} 0.5 rise] 0]
} -result 1.5

test crossing-edge {a rising ramp has no falling crossing} -body {
    list [crossings {0 1 2 3} {0 0 1 1} 0.5 fall] [crossings {0 1 2 3} {1 1 0 0} 0.25 fall]
} -result {{} 1.75}

test crossing-direction {an unknown direction fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test value-between {interpolation between points} -body {
    value_at {0 1 2} {0 2 4} 1.25
} -result 2.5

test value-outside {a time outside the waveform fails} -body {
    value_at {0 1 2} {0 2 4} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

test mean-ramp {the mean of a ramp over its length is half its end} -body {
    format %.4f [window_mean {0 1 2 3 4} {0 1 2 3 4} 0 4]
} -result 2.0000

test mean-partial {a window that cuts between points} -body {
    format %.4f [window_mean {0 1 2 3 4} {0 0 4 4 4} 0.5 2.5]
} -result 2.0000

test min-orders {the lowest point is found wherever it lies} -body {
    list [window_min {0 1 2 3} {5 1 3 5} 0 3] [window_min {0 1 2 3} {5 3 1 5} 0 3]
} -result {1 1}

# ------------------------------------------------------------------------------
# Scoreboard
# ------------------------------------------------------------------------------

test board-pass {two words written and read back give every bit} -body {
    set table [two_word_table {0 0 15.5e-9 1.2 20.5e-9 0} {0 0 20.5e-9 1.2}]
    set board [scoreboard $table bits 2 address_bits 1 splits {{bl0 blb0} {bl1 blb1}} sae sae vdda vdda]
    list [dict get $board bits_ok] [dict get $board bits_read] [dict get $board writes] \
        [format %.3f [dict get $board split_min]] [format %.3f [dict get $board vdda_min]]
} -result {4 4 2 0.100 1.150}

test board-split-order {the smaller split is found in either column} -body {
    set table [two_word_table {0 0 15.5e-9 1.2 20.5e-9 0} {0 0 20.5e-9 1.2} {0.3 0.05}]
    set board [scoreboard $table bits 2 address_bits 1 splits {{bl0 blb0} {bl1 blb1}} sae sae]
    format %.3f [dict get $board split_min]
} -result 0.050

test board-split-largest {the larger split is found in either column} -body {
    set first [scoreboard [two_word_table {0 0 15.5e-9 1.2 20.5e-9 0} {0 0 20.5e-9 1.2} {0.3 0.05}] \
        bits 2 address_bits 1 splits {{bl0 blb0} {bl1 blb1}} sae sae]
    set second [scoreboard [two_word_table {0 0 15.5e-9 1.2 20.5e-9 0} {0 0 20.5e-9 1.2} {0.05 0.3}] \
        bits 2 address_bits 1 splits {{bl0 blb0} {bl1 blb1}} sae sae]
    list [format %.3f [dict get $first split_max]] [format %.3f [dict get $second split_max]]
} -result {0.300 0.300}

test board-wrong-bit {a bit read wrong is not counted} -body {
    set table [two_word_table {0 0 15.5e-9 1.2} {0 0 20.5e-9 1.2}]
    dict get [scoreboard $table bits 2 address_bits 1] bits_ok
} -result 3

test board-stuck {Q that never moves scores only the bits it happens to hold} -body {
    set table [two_word_table {0 0} {0 0}]
    dict get [scoreboard $table bits 2 address_bits 1] bits_ok
} -result 2

test board-no-sense {a read without sense enable fails when splits are asked} -body {
    set table [two_word_table {0 0 15.5e-9 1.2 20.5e-9 0} {0 0 20.5e-9 1.2}]
    dict set table sae [lrepeat [llength [dict get $table time]] 0]
    scoreboard $table bits 2 address_bits 1 splits {{bl0 blb0}} sae sae
} -returnCodes error -match glob -result {no sense enable*}

test board-no-clock {a table without clock edges fails} -body {
    set table [make_table 5e-9 {vio {0 1.2} clk {0 0} ce {0 1.2}}]
    scoreboard $table
} -returnCodes error -match glob -result {*fewer than two rising edges}

# ------------------------------------------------------------------------------
# Retention rail
# ------------------------------------------------------------------------------

test settle-known {VDDA 3 mV above VRET before RET falls} -body {
    set table [make_table 20e-9 {vio {0 1.2} ret {0 0 2e-9 1.2 15e-9 0} vdda {0 1.2 3e-9 0.503 16e-9 1.2} vret {0 0.5}}]
    set settle [::awahold::meas::retention_settle $table vdda vret]
    list [format %.4f [dict get $settle error]] [format %.3f [dict get $settle vdda]]
} -result {0.0030 0.503}

test settle-never {a RET that never rose fails} -body {
    set table [make_table 20e-9 {vio {0 1.2} ret {0 0} vdda {0 1.2} vret {0 0.5}}]
    ::awahold::meas::retention_settle $table vdda vret
} -returnCodes error -result {RET never rose and fell}

# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------

test access-known {Q crossing 2 ns after the edge} -body {
    set table [make_table 20e-9 {vio {0 1.2} clk {0 0 5e-9 1.2 8e-9 0 15e-9 1.2 18e-9 0} q0 {0 0 7e-9 1.2}}]
    format %.3f [expr {1e9 * [lindex [access_times $table {5.05e-9} {q0}] 0]}]
} -result 2.000

test access-latest {the later of two outputs sets the time, in either order} -body {
    set late {0 0 9e-9 1.2}
    set early {0 1.2 6.95e-9 0}
    set one [make_table 20e-9 [list vio {0 1.2} clk {0 0 5e-9 1.2 15e-9 0} q0 $late q1 $early]]
    set two [make_table 20e-9 [list vio {0 1.2} clk {0 0 5e-9 1.2 15e-9 0} q0 $early q1 $late]]
    list [format %.2f [expr {1e9 * [lindex [access_times $one {5.05e-9} {q0 q1}] 0]}]] \
         [format %.2f [expr {1e9 * [lindex [access_times $two {5.05e-9} {q0 q1}] 0]}]]
} -result {4.00 4.00}

test access-stale {an output that did not move fails} -body {
    set table [make_table 20e-9 {vio {0 1.2} clk {0 0 5e-9 1.2 8e-9 0} q0 {0 1.2} q1 {0 0 7e-9 1.2}}]
    access_times $table {5.05e-9} {q0 q1}
} -returnCodes error -match glob -result {q0 did not move*}

# ------------------------------------------------------------------------------
# Cell splits
# ------------------------------------------------------------------------------

test split-orders {the smallest split is found first or later, either sign} -body {
    list [::awahold::meas::smallest_split [file join $cases splits_small_third.txt] 4] \
         [::awahold::meas::smallest_split [file join $cases splits_small_first.txt] 4]
} -result {0.02 0.03}

test split-garbled {a value that is no number fails} -body {
    ::awahold::meas::smallest_split [file join $cases splits_garbled.txt] 4
} -returnCodes error -match glob -result {*unreadable line*}

test split-short {a list that misses cells fails} -body {
    ::awahold::meas::smallest_split [file join $cases splits_short.txt] 4
} -returnCodes error -match glob -result {*holds 3 cells, not 4}

test split-missing {no list fails} -body {
    ::awahold::meas::smallest_split [file join $cases none.txt] 4
} -returnCodes error -match glob -result {no cell split list*}


# ------------------------------------------------------------------------------
# Trim search figures
# ------------------------------------------------------------------------------
# Both tables hold the same 16 trip points, in opposite column order: the
# largest before trim is 12 mV on one column, the largest after trim 0.35 mV
# on another, and every code moves its trip point by 0.75 mV a step toward
# zero (99 steps in all).

proc trim_case {name} {
    set figures [::awahold::meas::trim_figures [file join $::cases $name] 16]
    set out {}
    foreach key {offset_pre offset_post lsb range tc_unstable} {
        set value [dict get $figures $key]
        lappend out [expr {$value eq "" ? "-" : [format %.4g [expr {$key eq "tc_unstable" ? $value : 1e3 * $value}]]}]
    }
    return $out
}

test trim-worst-early {worst columns near the top of the table} -body {
    trim_case trim_worst_early.txt
} -result {12 0.35 0.75 47.25 0}

test trim-worst-late {worst columns near the bottom of the table} -body {
    trim_case trim_worst_late.txt
} -result {12 0.35 0.75 47.25 0}

test trim-pre-edge {a bisection at the edge of its span gives no offset and no step} -body {
    trim_case trim_pre_edge.txt
} -result {- 0.35 - - 0}

test trim-post-script {the post prints millivolts} -setup {
    set folder [makeDirectory trimpost]
    file copy -force [file join $cases trim_worst_late.txt] [file join $folder trim_table.txt]
} -body {
    exec [info nameofexecutable] [file join $root tools trim_post.tcl] $folder
} -cleanup {
    removeDirectory trimpost
} -result "offset_pre_mv = 12.0000\noffset_post_mv = 0.3500\nlsb_mv = 0.7500\nrange_mv = 47.2500\ntc_unstable = 0"

test trim-garbled {a value that is no number fails} -body {
    trim_case trim_garbled.txt
} -returnCodes error -match glob -result {*unreadable line*}

test trim-short {a missing column fails} -body {
    trim_case trim_short.txt
} -returnCodes error -match glob -result {*holds 15 columns, not 16}

test trim-no-unstable {a table without the TC check fails} -body {
    trim_case trim_no_unstable.txt
} -returnCodes error -match glob -result {*no tc_unstable line}

test trim-code-range {a magnitude past 63 fails} -body {
    trim_case trim_code_range.txt
} -returnCodes error -match glob -result {*code out of range*}

test trim-repeated {a column listed twice fails} -body {
    trim_case trim_repeated.txt
} -returnCodes error -match glob -result {*bad or repeated column*}

test trim-missing {no table fails} -body {
    trim_case none.txt
} -returnCodes error -match glob -result {no trim table at *}

cleanupTests
