# ==============================================================================
# trimlogic_bench.test : reading the trim logic benches' output
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root tools trimlogic_bench.tcl]
source $script
namespace import ::awahold::trimlogic::*

proc lines {args} {
    join $args "\n"
}

# ------------------------------------------------------------------------------
# Search bench
# ------------------------------------------------------------------------------
# Two columns of one search: one on its best code, one two codes off; done a
# cycle late; both port checks pass.

set search_expected [dict create column 2 done 1 port 2]

set search_output [lines \
    "port votes=5 seed=1 search=0 mode=fuse result=ok" \
    "done votes=5 seed=1 search=1 cycle=43 expected=42 result=fail" \
    "column votes=5 seed=1 search=1 column=0 offset_mv=-2.5554 code=1000111 found=7 best=7 result=ok" \
    "column votes=5 seed=1 search=1 column=1 offset_mv=2.0881 code=0000100 found=-4 best=-6 result=miss" \
    "port votes=5 seed=1 search=1 mode=code result=ok" \
    "summary votes=5 cases=1 searches=1 columns=2 failures=2"]

test search-known {a miss and a late done are two failures} -body {
    dict get [parse_run $search_output 5 $search_expected] failures
} -result 2

test search-lines {the failing lines are returned} -body {
    lmap line [dict get [parse_run $search_output 5 $search_expected] failed] {lindex $line 0}
} -result {done column}

test search-clean {no failure} -body {
    set text [string map {cycle=43 cycle=42 result=fail result=ok result=miss result=ok failures=2 failures=0} $search_output]
    dict get [parse_run $text 5 $search_expected] failures
} -result 0

test search-summary-disagrees {a summary that disagrees with its lines fails} -body {
    parse_run [string map {failures=2 failures=1} $search_output] 5 $search_expected
} -returnCodes error -match glob -result {the summary counts 1 failures*}

test search-no-summary {output cut before the summary fails} -body {
    parse_run [join [lrange [split $search_output "\n"] 0 end-1] "\n"] 5 $search_expected
} -returnCodes error -result {no summary line}

test search-short {a missing column line fails} -body {
    set kept [lsearch -all -inline -not [split $search_output "\n"] "*column=1 *"]
    parse_run [string map {failures=2 failures=1} [join $kept "\n"]] 5 $search_expected
} -returnCodes error -result {1 column lines, not 2}

test search-empty {empty output fails} -body {
    parse_run "" 5 $search_expected
} -returnCodes error -result {no summary line}

test search-garbled {a garbled line fails} -body {
    parse_run [string map {"found=7 best=7" "found=7 best 7"} $search_output] 5 $search_expected
} -returnCodes error -match glob -result {line 3 has a word that is not key=value*}

test search-stranger {a line of another kind fails} -body {
    parse_run "VCD warning: nothing\n$search_output" 5 $search_expected
} -returnCodes error -match glob -result {line 1 is not a bench line*}

test search-result-word {a result other than ok, fail or miss fails} -body {
    parse_run [string map {result=miss result=pass} $search_output] 5 $search_expected
} -returnCodes error -result {line 4 has result 'pass'}

test search-votes {a line of another vote count fails} -body {
    parse_run $search_output 1 $search_expected
} -returnCodes error -match glob -result {line 1 is not from the run with 1 votes*}

test search-after-summary {a line after the summary fails} -body {
    parse_run "$search_output\nport votes=5 seed=1 search=2 mode=fuse result=ok" 5 $search_expected
} -returnCodes error -match glob -result {line 7 follows the summary*}

test search-unexpected-kind {lines of a kind the run does not write fail} -body {
    parse_run $search_output 5 [dict create column 2 done 1]
} -returnCodes error -result {2 port lines, where none belong}

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
# Two bits unknown in one phase, one in another: three failures.

set reset_expected [dict create phase 2]

set reset_output [lines \
    "unknown votes=5 phase=low signal=code3 bit=4 time_ns=31.0" \
    "unknown votes=5 phase=low signal=done bit=0 time_ns=31.0" \
    "unknown votes=5 phase=high signal=tc6 bit=15 time_ns=95.0" \
    "phase votes=5 name=low samples=40 unknown_bits=2" \
    "phase votes=5 name=high samples=460 unknown_bits=1" \
    "summary votes=5 phases=2 bits=225 failures=3"]

test reset-known {each unknown bit is a failure} -body {
    dict get [parse_run $reset_output 5 $reset_expected] failures
} -result 3

test reset-phase-disagrees {phase counts that disagree with the listed bits fail} -body {
    parse_run [string map {unknown_bits=1 unknown_bits=0 failures=3 failures=3} $reset_output] 5 $reset_expected
} -returnCodes error -result {phases count 2 unknown bits, but 3 are listed}

test reset-no-samples {a phase that was never sampled fails} -body {
    parse_run [string map {samples=40 samples=0} $reset_output] 5 $reset_expected
} -returnCodes error -result {line 4: a phase with no samples}

test reset-garbled-count {a phase without a readable count fails} -body {
    parse_run [string map {unknown_bits=1 unknown_bits=x} $reset_output] 5 $reset_expected
} -returnCodes error -match glob -result {line 5 has no count unknown_bits*}

# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------
# The script runs in a scratch copy of the sources; a source that does not
# compile, a stray output line and a missing source must each stop it with a
# non-zero exit.

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trimlogic_test_[pid]]

proc scratch_copy {} {
    global root scratch
    set folder $scratch
    file delete -force $folder
    foreach path {rtl/awahold_trim.sv model/awahold_column.sv tests/trimlogic/trimlogic_tb.sv
                  tests/trimlogic/trimlogic_votes_tb.sv tests/trimlogic/trimlogic_reset_tb.sv} {
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $root $path] [file join $folder $path]
    }
    return $folder
}

proc run_script {folder} {
    global script
    set start [pwd]
    cd $folder
    set code [catch {exec [info nameofexecutable] $script [file join $folder out] 2>@1} output]
    cd $start
    return [list $code $output]
}

test script-compile-fails {an RTL that does not compile exits non-zero} -setup {
    set folder [scratch_copy]
    set channel [open [file join $folder rtl awahold_trim.sv] a]
    puts $channel "module broken ("
    close $channel
} -body {
    lassign [run_script $folder] code output
    list $code [string match "*bench_5: iverilog:*" $output] [string match "*failures =*" $output]
} -cleanup {
    file delete -force $scratch
} -result {1 1 0}

test script-stray-line {a stray line in a run's output exits non-zero} -setup {
    set folder [scratch_copy]
    set path [file join $folder tests trimlogic trimlogic_votes_tb.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list {$finish(0);} {$display("stray"); $finish(0);}] $text]
    close $channel
} -body {
    lassign [run_script $folder] code output
    list $code [string match "*votes_5: line 19 follows the summary: 'stray'*" $output]
} -cleanup {
    file delete -force $scratch
} -result {1 1}

test script-missing-source {a missing model exits non-zero} -setup {
    set folder [scratch_copy]
    file delete [file join $folder model awahold_column.sv]
} -body {
    lassign [run_script $folder] code output
    list $code [lindex [split $output "\n"] 0]
} -cleanup {
    file delete -force $scratch
} -result {1 {trimlogic: no file model/awahold_column.sv}}

cleanupTests
