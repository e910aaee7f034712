#!/usr/bin/env tclsh
# ==============================================================================
# trimlogic_bench.tcl : trim logic benches and reset test in Icarus
# ==============================================================================
# Runs once from the project root under signoff, in SIGNOFF_DIR or FOLDER.
#
#   tclsh tools/trimlogic_bench.tcl [FOLDER]

namespace eval ::awahold::trimlogic {
    namespace export parse_run
    variable checks {column done port votes}
    variable kinds  {column done port votes unknown phase summary}
}

# ------------------------------------------------------------------------------
# Output of one run
# ------------------------------------------------------------------------------
# Every line is a kind followed by key=value words. A check line carries a
# result, and each unknown line of the reset test is a failure of its own.
# expected holds the number of lines of each kind. The summary line comes last
# and must agree with the lines above it.

proc ::awahold::trimlogic::parse_run {text votes expected} {
    variable checks
    variable kinds
    set counts [dict create]
    set failed {}
    set unknown_bits 0
    set summary ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$summary ne ""} {
            error "line $number follows the summary: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {$kind ni $kinds} {
            error "line $number is not a bench line: '$line'"
        }
        set fields [dict create]
        foreach word [lrange $words 1 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                error "line $number has a word that is not key=value: '$line'"
            }
            dict set fields $key $value
        }
        if {![dict exists $fields votes] || [dict get $fields votes] ne $votes} {
            error "line $number is not from the run with $votes votes: '$line'"
        }
        dict incr counts $kind

        if {$kind in $checks} {
            if {![dict exists $fields result]} {
                error "line $number has no result: '$line'"
            }
            set result [dict get $fields result]
            if {$result ni {ok fail miss}} {
                error "line $number has result '$result'"
            }
            if {$result ne "ok"} {
                lappend failed $line
            }
        } elseif {$kind eq "unknown"} {
            lappend failed $line
        } elseif {$kind eq "phase"} {
            foreach key {samples unknown_bits} {
                if {![dict exists $fields $key] || ![string is digit -strict [dict get $fields $key]]} {
                    error "line $number has no count $key: '$line'"
                }
            }
            if {[dict get $fields samples] == 0} {
                error "line $number: a phase with no samples"
            }
            incr unknown_bits [dict get $fields unknown_bits]
        } else {
            if {![dict exists $fields failures] || ![string is digit -strict [dict get $fields failures]]} {
                error "line $number: a summary with no failure count"
            }
            set summary [dict get $fields failures]
        }
    }

    if {$summary eq ""} {
        error "no summary line"
    }
    dict for {kind count} $expected {
        set found [expr {[dict exists $counts $kind] ? [dict get $counts $kind] : 0}]
        if {$found != $count} {
            error "$found $kind lines, not $count"
        }
    }
    dict for {kind count} $counts {
        if {$kind ni {unknown summary} && ![dict exists $expected $kind]} {
            error "$count $kind lines, where none belong"
        }
    }
    set unknown_lines [expr {[dict exists $counts unknown] ? [dict get $counts unknown] : 0}]
    if {[dict exists $counts phase] && $unknown_bits != $unknown_lines} {
        error "phases count $unknown_bits unknown bits, but $unknown_lines are listed"
    }
    if {$summary != [llength $failed]} {
        error "the summary counts $summary failures, the lines [llength $failed]"
    }
    return [dict create failures [llength $failed] failed $failed counts $counts]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run is a name, a top module, its parameters and the lines it must
# write. Five votes is the product value and one is the transistor trim
# bench's. Three votes fill the vote counter, and four can tie. The decision
# noise of 0.1 mV (0.29 LSB) makes a vote one LSB from the trip point wrong
# with a probability of 2e-4. The single vote runs without noise, as it does in
# the transistor bench.

proc ::awahold::trimlogic::runs {} {
    set runs {}
    foreach {votes noise cases} {5 0.1 8  1 0.0 4  3 0.1 4  4 0.1 4} {
        set searches 2
        lappend runs [list bench_$votes trimlogic_tb $votes \
            [list VOTES $votes NOISE_MV $noise CASES $cases SEARCHES $searches] \
            [dict create column [expr {16 * $cases * $searches}] \
                         done [expr {$cases * $searches}] \
                         port [expr {$cases * (2 * $searches + 1)}]]]
    }
    foreach votes {5 1 3 4} {
        lappend runs [list votes_$votes trimlogic_votes_tb $votes [list VOTES $votes] \
            [dict create votes 16 done 1]]
    }
    foreach votes {5 1} {
        lappend runs [list reset_$votes trimlogic_reset_tb $votes [list VOTES $votes] \
            [dict create phase 7]]
    }
    return $runs
}

proc ::awahold::trimlogic::fail {text} {
    puts stderr "trimlogic: $text"
    exit 1
}

proc ::awahold::trimlogic::main {folder} {
    set sources {
        rtl/awahold_trim.sv
        model/awahold_column.sv
        tests/trimlogic/trimlogic_tb.sv
        tests/trimlogic/trimlogic_votes_tb.sv
        tests/trimlogic/trimlogic_reset_tb.sv
    }
    foreach path $sources {
        if {![file readable $path]} {
            fail "no file $path"
        }
    }
    file mkdir $folder

    set totals [dict create bench 0 reset 0]
    foreach run [runs] {
        lassign $run name top votes parameters expected

        set vvp [file join $folder $name.vvp]
        set command [list iverilog -g2012 -s $top -o $vvp]
        dict for {key value} $parameters {
            lappend command -P $top.$key=$value
        }
        if {[catch {exec {*}$command {*}$sources 2>@1} message]} {
            fail "$name: iverilog: $message"
        }

        set log [file join $folder $name.log]
        if {[catch {exec vvp -n $vvp > $log 2>@1} message]} {
            fail "$name: vvp: $message (see $log)"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[catch {parse_run $text $votes $expected} result]} {
            fail "$name: $result (see $log)"
        }

        set group [expr {$top eq "trimlogic_reset_tb" ? "reset" : "bench"}]
        dict incr totals $group [dict get $result failures]
        foreach line [dict get $result failed] {
            puts stderr "trimlogic: $name: $line"
        }
    }

    set bench [dict get $totals bench]
    set reset [dict get $totals reset]
    puts [format "bench_failures = %d" $bench]
    puts [format "reset_failures = %d" $reset]
    puts [format "failures = %d" [expr {$bench + $reset}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/trimlogic_bench.tcl \[FOLDER\]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        ::awahold::trimlogic::fail "SIGNOFF_DIR is not set and no folder was given"
    }
    ::awahold::trimlogic::main $folder
}
