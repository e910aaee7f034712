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
} -result {12 0.35 0.75 95.25 0}

test trim-worst-late {worst columns near the bottom of the table} -body {
    trim_case trim_worst_late.txt
} -result {12 0.35 0.75 95.25 0}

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
} -result "offset_pre_mv = 12.0000\noffset_post_mv = 0.3500\nlsb_mv = 0.7500\nrange_mv = 95.2500\ntc_unstable = 0"

test trim-garbled {a value that is no number fails} -body {
    trim_case trim_garbled.txt
} -returnCodes error -match glob -result {*unreadable line*}

test trim-short {a missing column fails} -body {
    trim_case trim_short.txt
} -returnCodes error -match glob -result {*holds 15 columns, not 16}

test trim-no-unstable {a table without the TC check fails} -body {
    trim_case trim_no_unstable.txt
} -returnCodes error -match glob -result {*no tc_unstable line}

test trim-code-range {a magnitude past 127 fails} -body {
    trim_case trim_code_range.txt
} -returnCodes error -match glob -result {*code out of range*}

test trim-repeated {a column listed twice fails} -body {
    trim_case trim_repeated.txt
} -returnCodes error -match glob -result {*bad or repeated column*}

test trim-missing {no table fails} -body {
    trim_case none.txt
} -returnCodes error -match glob -result {no trim table at *}

# ------------------------------------------------------------------------------
# Settling of the array ground
# ------------------------------------------------------------------------------

proc exponential_table {stop level tau {start 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i * 10e-9 <= $stop} {incr i} {
        set time [expr {$i * 10e-9}]
        lappend times $time
        lappend values [expr {$level + ($start - $level) * exp(-$time / $tau)}]
    }
    return [dict create time $times vssa $values]
}

test level-rising {a rise to 93 mV with 0.5 us left 2.6 mV short is found} -body {
    set table [exponential_table 2.0e-6 0.093 0.5e-6]
    set settle [settled_level [dict get $table time] [dict get $table vssa] 400e-9]
    list [format %.2f [expr {1e3 * [dict get $settle level]}]] \
         [format %.2f [expr {1e3 * [dict get $settle remaining]}]]
} -result {93.00 1.70}

test level-falling {a fall to 93 mV from 200 mV is found the same way} -body {
    set table [exponential_table 2.0e-6 0.093 0.5e-6 0.2]
    set settle [settled_level [dict get $table time] [dict get $table vssa] 400e-9]
    list [format %.2f [expr {1e3 * [dict get $settle level]}]] \
         [format %.2f [expr {1e3 * [dict get $settle remaining]}]]
} -result {93.00 1.96}

test level-flat {a node that no longer moves is settled at its value} -body {
    set table [exponential_table 2.0e-6 0.05 1e-9]
    dict get [settled_level [dict get $table time] [dict get $table vssa] 400e-9] remaining
} -result 0.0

test level-growing {steps that grow are not settling} -body {
    settled_level {0 0.5e-6 1e-6 1.5e-6 2e-6} {0.0 0.01 0.02 0.05 0.1} 0.5e-6
} -returnCodes error -match glob -result {not settling*}

test level-turning {steps of opposite sign are not settling} -body {
    settled_level {0 0.5e-6 1e-6 1.5e-6 2e-6} {0.0 0.01 0.02 0.1 0.09} 0.5e-6
} -returnCodes error -match glob -result {not settling*}

test level-short {a span longer than the waveform fails} -body {
    set table [exponential_table 0.5e-6 0.093 0.5e-6]
    settled_level [dict get $table time] [dict get $table vssa] 400e-9
} -returnCodes error -match glob -result {time * lies outside the waveform*}

# ------------------------------------------------------------------------------
# Reads after a wake
# ------------------------------------------------------------------------------
# Two words of two bits: word 0 holds 01 and word 1 holds 10 for pattern 0
# (bit j of word w is (w + j) mod 2), read at 5 ns and 10 ns and sampled at
# the next edge.

proc wake_table {q0 q1 {vdda {0 0.5 2e-9 1.2}} {ret {0 1.2 1e-9 0}}} {
    return [make_table 16e-9 [list \
        vio {0 1.2} \
        clk [clock_points {5e-9 10e-9 15e-9}] \
        ce  {0 1.2 14e-9 0} \
        we  {0 0} \
        a0  {0 0 8e-9 1.2} \
        q0  $q0 \
        q1  $q1 \
        ret $ret \
        vdda $vdda]]
}

test reads-pattern0 {both words read right give every bit} -body {
    set reads [pattern_reads [wake_table {0 0 12e-9 1.2} {0 1.2 12e-9 0}] 0 2 1]
    list [dict get $reads bits_ok] [dict get $reads bits_read] [dict get $reads words]
} -result {4 4 {0 1}}

test reads-pattern1 {the same reads score nothing against the inverse} -body {
    dict get [pattern_reads [wake_table {0 0 12e-9 1.2} {0 1.2 12e-9 0}] 1 2 1] bits_ok
} -result 0

test reads-wrong-bit {one bit wrong in the second word} -body {
    dict get [pattern_reads [wake_table {0 0} {0 1.2 12e-9 0}] 0 2 1] bits_ok
} -result 3

test reads-bad-pattern {a pattern other than 0 or 1 fails} -body {
    pattern_reads [wake_table {0 0} {0 0}] 2 2 1
} -returnCodes error -match glob -result {pattern must be*}

# ------------------------------------------------------------------------------
# Reads right after a write
# ------------------------------------------------------------------------------
# Two bits, one address bit: word 0 written with first at 5 ns and read at
# 10 ns, written with second at 15 ns and read at 20 ns; CE is low at 25 ns.

proc raw_table {first second q0 q1 args} {
    set signals [list \
        vio {0 1.2} \
        clk [clock_points {5e-9 10e-9 15e-9 20e-9 25e-9}] \
        ce  {0 1.2 22e-9 0} \
        we  {0 1.2 7e-9 0 12e-9 1.2 17e-9 0} \
        a0  {0 0} \
        q0  $q0 \
        q1  $q1]
    foreach bit {0 1} {
        lappend signals d$bit [list 0 [expr {1.2 * [lindex $first $bit]}] \
                                   12e-9 [expr {1.2 * [lindex $second $bit]}]]
    }
    return [make_table 31e-9 [dict merge $signals $args]]
}

proc raw_counts {table} {
    set raw [::awahold::meas::raw_bits $table 2 1]
    return [list [dict get $raw raw_bits_ok] [dict get $raw raw_bits_read] \
                [llength [dict get $raw writes]] [llength [dict get $raw reads]]]
}

test raw-right {both reads right after their writes give every bit} -body {
    raw_counts [raw_table {1 0} {0 1} {0 0 11e-9 1.2 21e-9 0} {0 0 21e-9 1.2}]
} -result {4 4 2 2}

test raw-right-other-order {the opposite data, written in the other order} -body {
    raw_counts [raw_table {0 1} {1 0} {0 0 21e-9 1.2} {0 0 11e-9 1.2 21e-9 0}]
} -result {4 4 2 2}

test raw-stale {a read that returns the word held before scores none of its bits} -body {
    raw_counts [raw_table {1 0} {0 1} {0 0 11e-9 1.2} {0 0}]
} -result {2 4 2 2}

test raw-wrong-bit {one bit wrong in the second read} -body {
    raw_counts [raw_table {1 0} {0 1} {0 0 11e-9 1.2 21e-9 0} {0 0}]
} -result {3 4 2 2}

test raw-idle-between {an idle edge between a write and the read makes no pair} -body {
    raw_counts [raw_table {1 0} {0 1} {0 0 21e-9 0} {0 0 21e-9 1.2} \
                    ce {0 1.2 7e-9 0 12e-9 1.2 22e-9 0}]
} -result {2 2 1 1}

test raw-other-word {a read of another word makes no pair} -body {
    raw_counts [raw_table {1 0} {0 1} {0 0} {0 0 21e-9 1.2} a0 {0 0 7e-9 1.2 12e-9 0}]
} -result {2 2 1 1}

test raw-no-data {a write without its data pins fails} -body {
    set table [raw_table {1 0} {0 1} {0 0} {0 0}]
    dict unset table d1
    ::awahold::meas::raw_bits $table 2 1
} -returnCodes error -result {the waveform table has no column d1}

test raw-past-end {a read whose sample lies past the waveform fails} -body {
    set table [raw_table {1 0} {0 1} {0 0} {0 0}]
    set table [dict map {name values} $table {lrange $values 0 2400}]
    ::awahold::meas::raw_bits $table 2 1
} -returnCodes error -match glob -result {the read at 2.01e-08 s ends after the waveform}

test raw-garbled {a table with a broken value fails} -body {
    set path [makeFile "time v(clk)\n0 0\n1e-9 x\n" raw_garbled.dat]
    ::awahold::meas::raw_bits [read_table $path] 2 1
} -returnCodes error -match glob -result {*'x' is not a number}

test raw-before-cut {the table before the pair ends midway between its write and its read} -body {
    set table [raw_table {1 0} {0 1} {0 0 11e-9 1.2 21e-9 0} {0 0 21e-9 1.2}]
    set head [::awahold::meas::raw_bits_before $table [::awahold::meas::raw_bits $table 2 1]]
    set end [lindex [dict get $head time] end]
    list [expr {$end > 7.5e-9 && $end <= 7.55e-9}] \
        [lsort -unique [lmap {name values} $head {llength $values}]]
} -result {1 756}

test raw-before-none {a table without a pair has no part before it} -body {
    set table [raw_table {1 0} {0 1} {0 0} {0 0} ce {0 1.2 7e-9 0 12e-9 1.2 17e-9 0}]
    ::awahold::meas::raw_bits_before $table [::awahold::meas::raw_bits $table 2 1]
} -returnCodes error -result {no read right after a write}

# Words 0 and 1 read at 5 and 10 ns, word 0 written with the inverse of its
# pattern-0 value at 15 ns and read at 20 ns, as in the wake bench.
test raw-wake {the held pattern and the pair are scored apart} -body {
    set table [make_table 26e-9 [list \
        vio {0 1.2} \
        clk [clock_points {5e-9 10e-9 15e-9 20e-9}] \
        ce  {0 1.2} \
        we  {0 0 12e-9 1.2 17e-9 0} \
        a0  {0 0 8e-9 1.2 12e-9 0} \
        d0  {0 0 12e-9 1.2 17e-9 0} \
        d1  {0 0} \
        q0  {0 0 12e-9 1.2 21e-9 1.2} \
        q1  {0 1.2 12e-9 0}]]
    set raw [::awahold::meas::raw_bits $table 2 1]
    set reads [pattern_reads [::awahold::meas::raw_bits_before $table $raw] 0 2 1]
    list [dict get $reads bits_ok] [dict get $reads bits_read] [dict get $reads words] \
        [dict get $raw raw_bits_ok] [dict get $raw raw_bits_read]
} -result {4 4 {0 1} 2 2}

# ------------------------------------------------------------------------------
# Wake time
# ------------------------------------------------------------------------------

test wake-known {VDDA reaches 98 % of 1.2 V 3 ns after RET falls} -body {
    # RET crosses 0.6 V at 1.05 ns; VDDA ramps 0.5 to 1.2 V from 2 to 4.1 ns
    set times {}
    for {set i 0} {$i <= 1000} {incr i} { lappend times [expr {$i * 10e-12}] }
    set vdda [lmap t $times {expr {$t < 2e-9 ? 0.5 : ($t > 4.1e-9 ? 1.2 : 0.5 + 0.7 * ($t - 2e-9) / 2.1e-9)}}]
    set table [dict create time $times vio [lrepeat 1001 1.2] \
        ret [lmap t $times {expr {$t < 1e-9 ? 1.2 : ($t > 1.1e-9 ? 0 : 1.2 - 1.2 * ($t - 1e-9) / 0.1e-9)}}] \
        vdda $vdda]
    format %.3f [expr {1e9 * [wake_time $table vdda vio 9e-9]}]
} -result 2.978

test wake-overshoot {a rail that rings out of tolerance counts until it stays in} -body {
    set table [wake_table {0 0} {0 0} {0 0.5 2e-9 1.2 5e-9 1.3 6e-9 1.2}]
    format %.2f [expr {1e9 * [wake_time $table vdda vio 9e-9]}]
} -result 5.03

test wake-never {a rail that never comes back fails} -body {
    wake_time [wake_table {0 0} {0 0} {0 0.5 2e-9 1.0}] vdda vio 5e-9
} -returnCodes error -match glob -result {VDDA never settled*}

test wake-droop-after-access {a droop after the first access is not counted} -body {
    set table [wake_table {0 0} {0 0} {0 0.5 2e-9 1.2 6e-9 1.1 7e-9 1.2}]
    list [format %.3f [expr {1e9 * [first_access $table]}]] \
         [format %.2f [expr {1e9 * [wake_time $table vdda vio [first_access $table]]}]]
} -result {5.050 1.05}

test wake-droop-before-access {the same droop before the first access is counted} -body {
    set table [wake_table {0 0} {0 0} {0 0.5 2e-9 1.2 3e-9 1.1 4e-9 1.2}]
    format %.2f [expr {1e9 * [wake_time $table vdda vio [first_access $table]]}]
} -result 3.03

test wake-no-fall {RET that never falls fails} -body {
    wake_time [wake_table {0 0} {0 0} {0 0.5} {0 1.2}] vdda vio 9e-9
} -returnCodes error -match glob -result {RET fell 0 times*}

# ------------------------------------------------------------------------------
# Leakage post
# ------------------------------------------------------------------------------
# A hold from 0 to 2.5 us: VSSA rising to 93 mV with time constant tau, VDDA
# at VRET, and fixed currents (source currents negative when delivering).

proc leakage_folder {name tau} {
    set folder [makeDirectory $name]
    set channel [open [file join $folder leakage.dat] w]
    puts $channel "time v(clk) v(ret) v(vio) v(vret_pin) v(xdut.vdda) v(xdut.vssa) ivret ivdd impv impr ireplica iwrite iclamp ifooter v(xdut.retv) v(xdut.xhdr.retv2) v(xdut.retr)"
    for {set i 0} {$i <= 250} {incr i} {
        set time [expr {$i * 10e-9}]
        set vssa [expr {0.093 * (1 - exp(-$time / $tau))}]
        # MPV stage 2 off at 15 ns and MPR on at 35 ns, half way through each step
        set retv2 [expr {$time >= 20e-9 ? 1.2 : 0}]
        set retr [expr {$time >= 40e-9 ? 0 : ($time >= 30e-9 ? 1.2 - 1.2 * ($time - 30e-9) / 10e-9 : 1.2)}]
        puts $channel [format "%.7e 0 1.2 1.2 0.5 0.5 %.7e -76e-9 -1.5e-6 0.4e-9 76e-9 0 6.5e-9 43e-9 27e-9 1.2 %g %g" \
            $time $vssa $retv2 $retr]
    }
    close $channel
    set channel [open [file join $folder splits.txt] w]
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            puts $channel "$r $c [expr {($r + $c) % 2 ? -0.41 : 0.42}]"
        }
    }
    close $channel
    return $folder
}

test leakage-post-settled {currents read once VSSA has settled} -setup {
    set folder [leakage_folder leaksettled 0.3e-6]
} -body {
    set output [exec [info nameofexecutable] [file join $root tools leakage_post.tcl] $folder]
    set figures [dict create]
    foreach line [split $output "\n"] {
        lassign $line name equals value
        dict set figures $name $value
    }
    dict with figures {
        list $gap_sleep_ns $vssa_settled_mv $i_vret_na $i_cells_na $i_write_na $i_mpv_na $i_clamp_na $i_footer_na \
            $i_vdd_ret_ua $min_split_mv
    }
} -cleanup {
    removeDirectory leaksettled
} -result {20.000 93.00 76.00 69.90 6.500 0.400 43.00 27.00 1.5000 410.0}

test leakage-post-unsettled {VSSA still rising more than 2 mV short fails} -setup {
    set folder [leakage_folder leakslow 1.0e-6]
} -body {
    exec [info nameofexecutable] [file join $root tools leakage_post.tcl] $folder
} -cleanup {
    removeDirectory leakslow
} -returnCodes error -match glob -result {*VSSA still * mV from its settled level*}

# ------------------------------------------------------------------------------
# Trim mode
# ------------------------------------------------------------------------------
# Two bits in trim mode from 1 ns to 12 ns: decisions at 5 ns (side 0) and
# 10 ns (side 1, moved at 7.5 ns), sampled at the next edge. The decision
# lands 1 ns after its edge, so a sample at the deciding edge would read the
# level before it.

proc trim_table {q0 q1 {side {0 0 7.5e-9 1.2}}} {
    return [make_table 16e-9 [list \
        vio {0 1.2} \
        clk [clock_points {5e-9 10e-9 15e-9}] \
        trim_en {0 0 1e-9 1.2 12e-9 0} \
        tc_s $side \
        q0  $q0 \
        q1  $q1]]
}

test window-max-orders {the highest point is found wherever it lies} -body {
    list [window_max {0 1 2 3} {0 4 2 0} 0 3] [window_max {0 1 2 3} {0 2 4 0} 0 3]
} -result {4 4}

test trim-decisions-known {Q the inverse of the side bit at every edge} -body {
    set decided [trim_decisions [trim_table {0 0 6e-9 1.2 11e-9 0} {0 0 6e-9 1.2 11e-9 0}] tc_s 2]
    list [dict get $decided decisions_ok] [dict get $decided decisions]
} -result {4 4}

test trim-decisions-swapped {Q that follows the side bit scores nothing} -body {
    dict get [trim_decisions [trim_table {0 1.2 6e-9 0 11e-9 1.2} {0 1.2 6e-9 0 11e-9 1.2}] tc_s 2] decisions_ok
} -result 0

test trim-decisions-one-wrong {a column that stays at 1 misses the side-1 decision} -body {
    dict get [trim_decisions [trim_table {0 0 6e-9 1.2 11e-9 0} {0 0 6e-9 1.2}] tc_s 2] decisions_ok
} -result 3

test trim-decisions-early-sample {a decision that lands only after the next edge is missed} -body {
    dict get [trim_decisions [trim_table {0 0 6e-9 1.2 11e-9 0} {0 0 10.5e-9 1.2 15.5e-9 0}] tc_s 2] decisions_ok
} -result 2

test trim-decisions-none {no edge in trim mode gives no decision} -body {
    set table [trim_table {0 0} {0 0}]
    dict set table trim_en [lrepeat [llength [dict get $table time]] 0]
    dict get [trim_decisions $table tc_s 2] decisions
} -result 0

test trim-decisions-no-side {a missing side column fails} -body {
    trim_decisions [trim_table {0 0} {0 0}] tc_x 2
} -returnCodes error -match glob -result {*no column tc_x}

# The post script on a whole bench table: 16 columns decide at 5 ns (side 0)
# and 15 ns (side 1), trim mode ends at 20 ns, word 0 is read at 25 ns and
# sampled at 35 ns. Wordlines 3 and 12 lift by the two levels given and the
# replica wordline by 10 mV in trim mode; wordline 0 and the replica wordline
# rise in the read.

proc trimmode_table {lift3 lift12} {
    set signals [list \
        vio {0 1.2} \
        clk [clock_points {5e-9 15e-9 25e-9 35e-9}] \
        ce {0 0 20e-9 1.2 32e-9 0} \
        we {0 0} \
        trim_en {0 0 1e-9 1.2 20e-9 0} \
        tc_s {0 0 10e-9 1.2 20e-9 0} \
        xdut.rwl {0 0 8e-9 0.01 9e-9 0 26e-9 1.2 28e-9 0}]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend signals a$bit {0 0}
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend signals q$bit [list 0 0 6e-9 1.2 16e-9 0 26e-9 [expr {1.2 * ($bit % 2)}]]
    }
    for {set row 0} {$row < 16} {incr row} {
        switch $row {
            0 { set points {0 0 26e-9 1.2 28e-9 0} }
            3 { set points [list 0 0 12e-9 $lift3 13e-9 0] }
            12 { set points [list 0 0 4e-9 $lift12 5e-9 0] }
            default { set points {0 0} }
        }
        lappend signals xdut.wl$row $points
    }
    set table [make_table 36e-9 $signals]
    set names [dict keys $table]
    set lines [list [join $names " "]]
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach name $names {
            lappend row [format %.6e [lindex [dict get $table $name] $i]]
        }
        lappend lines [join $row " "]
    }
    return [join $lines "\n"]
}

proc trimmode_post {lift3 lift12} {
    set folder [makeDirectory trimmodepost]
    set channel [open [file join $folder trimmode.dat] w]
    puts $channel [trimmode_table $lift3 $lift12]
    close $channel
    try {
        return [exec [info nameofexecutable] [file join $::root tools trimmode_post.tcl] \
                    [file join $folder trimmode.dat]]
    } finally {
        removeDirectory trimmodepost
    }
}

test trimmode-post-script {the post prints decisions, wordlines and reads} -body {
    trimmode_post 0.02 0.015
} -result "decisions_ok = 32\ndecisions = 32\nwl_max_mv = 20.00\nrwl_max_mv = 10.00\nbits_ok = 16\nbits_read = 16"

test trimmode-post-later-row {the higher wordline is found in a later row too} -body {
    lindex [split [trimmode_post 0.015 0.02] "\n"] 2
} -result "wl_max_mv = 20.00"

test trimmode-post-missing {no table fails} -body {
    exec [info nameofexecutable] [file join $root tools trimmode_post.tcl] [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no waveform table*}

test trimmode-post-garbled {a garbled table fails} -body {
    exec [info nameofexecutable] [file join $root tools trimmode_post.tcl] [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

cleanupTests
