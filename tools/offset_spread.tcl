#!/usr/bin/env tclsh
# ==============================================================================
# offset_spread.tcl : offsets of many model columns before and after trim
# ==============================================================================
# Runs the trim logic on 63 macros of model columns (1,008 columns) in Icarus
# at the typical and the slow corner's trim step, and writes the statistics to
# runs/offset_spread.txt and each column's offsets to runs/offset_spread_*.dat.
#
#   tclsh tools/offset_spread.tcl [OUTPUT_FOLDER]

namespace eval ::awahold::spread {
    namespace export read_columns statistics
}

# column lines of the bench: index, offset before, offset after, signed code
proc ::awahold::spread::read_columns {text expected} {
    set columns {}
    set announced -1
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "*\$finish called*" $line]} {
            continue
        }
        if {[regexp {^column (\d+) (\S+) (\S+) (-?\d+)$} $line -> index before after code]} {
            if {![string is double -strict $before] || ![string is double -strict $after]} {
                error "not a number in '$line'"
            }
            lappend columns [list $index $before $after $code]
        } elseif {[regexp {^columns (\d+)$} $line -> announced]} {
        } else {
            error "unparsed line '$line'"
        }
    }
    if {$announced != $expected || [llength $columns] != $expected} {
        error "[llength $columns] column lines and a count of $announced, for $expected columns"
    }
    return $columns
}

# sigma of the offsets before and after, the largest residual, and counts
proc ::awahold::spread::statistics {columns limit range} {
    set count [llength $columns]
    if {$count < 2} {
        error "too few columns: $count"
    }
    foreach key {before after} {
        set sum($key) 0.0
        set square($key) 0.0
    }
    set worst 0.0
    set missed 0
    set outside 0
    foreach column $columns {
        lassign $column index before after code
        set sum(before) [expr {$sum(before) + $before}]
        set sum(after) [expr {$sum(after) + $after}]
        set square(before) [expr {$square(before) + $before * $before}]
        set square(after) [expr {$square(after) + $after * $after}]
        set worst [expr {max($worst, abs($after))}]
        if {abs($after) > $limit} {
            incr missed
        }
        if {abs($before) > $range} {
            incr outside
        }
    }
    foreach key {before after} {
        set mean [expr {$sum($key) / $count}]
        set sigma($key) [expr {sqrt(max(0.0, ($square($key) - $count * $mean * $mean) / ($count - 1)))}]
    }
    return [dict create sigma_before $sigma(before) sigma_after $sigma(after) worst_after $worst \
                missed $missed outside_range $outside count $count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set output [expr {[llength $argv] ? [lindex $argv 0] : "runs"}]
    set work [file join build offset_spread]
    file mkdir $work $output

    # corner, trim step, source of the step
    set corners {
        tt 0.30 "mean of the six tt samples of the trim bench, 0.25 to 0.38 mV"
        ss 0.19 "mean of the six ss samples of the trim bench, 0.16 to 0.23 mV"
    }
    set sigma 3.33
    set noise 0.20
    set votes 5
    set limit 1.5
    set macros 63

    set lines [list \
        "# made by: make offset-spread (tools/offset_spread.tcl), [clock format [clock seconds] -format %Y-%m-%d -gmt 1]" \
        "# model columns (model/awahold_column.sv) and the trim logic (rtl/awahold_trim.sv, $votes votes) in Icarus:" \
        "# $macros macros of 16 columns, offsets of $sigma mV sigma (runs/sa_offset_shares.txt, tt), $noise mV of decision" \
        "# noise, one search, fixed seed 1; a column misses when its residual is above $limit mV" \
        "corner  lsb_mv  range_mv  columns  sigma_before_mv  sigma_after_mv  worst_after_mv  outside_range  missed  lsb_from"]
    foreach {corner lsb source} $corners {
        # parameters go in at elaboration
        set corner_binary [file join $work offset_spread_$corner.vvp]
        if {[catch {exec iverilog -g2012 -o $corner_binary -s offset_spread_tb \
                        -P offset_spread_tb.LSB_MV=$lsb -P offset_spread_tb.SIGMA_MV=$sigma \
                        -P offset_spread_tb.NOISE_MV=$noise -P offset_spread_tb.VOTES=$votes \
                        -P offset_spread_tb.MACROS=$macros \
                        rtl/awahold_trim.sv model/awahold_column.sv benches/offset_spread_tb.sv 2>@1} message]} {
            puts stderr "offset_spread: compile at $corner failed: $message"
            exit 1
        }
        if {[catch {exec vvp -n $corner_binary 2>@1} text]} {
            puts stderr "offset_spread: run at $corner failed: $text"
            exit 1
        }
        if {[catch {::awahold::spread::read_columns $text [expr {16 * $macros}]} columns]} {
            puts stderr "offset_spread: $corner: $columns"
            exit 1
        }
        set range [expr {127 * $lsb}]    ;# seven magnitude bits
        set figures [::awahold::spread::statistics $columns $limit $range]
        lappend lines [format "%-7s %-7.2f %-9.2f %-8d %-16.3f %-15.3f %-15.3f %-14d %-7d %s" $corner $lsb $range \
            [dict get $figures count] [dict get $figures sigma_before] [dict get $figures sigma_after] \
            [dict get $figures worst_after] [dict get $figures outside_range] [dict get $figures missed] $source]
        set data [open [file join $output offset_spread_$corner.dat] w]
        puts $data "# made by: make offset-spread (tools/offset_spread.tcl); column offset_before_mv offset_after_mv signed_code"
        foreach column $columns {
            puts $data [join $column " "]
        }
        close $data
    }
    set channel [open [file join $output offset_spread.txt] w]
    puts $channel [join $lines "\n"]
    close $channel
    puts [join $lines "\n"]
}
