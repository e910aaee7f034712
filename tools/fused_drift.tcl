#!/usr/bin/env tclsh
# ==============================================================================
# fused_drift.tcl : residual of fused trim codes over the corners
# ==============================================================================
# Usage: tclsh tools/fused_drift.tcl ?-corners tt,ss,ff,sf,fs? ?-samples 6?
#            ?-jobs 1? ?-out runs/fused_drift.txt? ?-noise_mv 0.2131?
#            ?-work build/fused_drift? ?-run 1? ?-tree COMMIT?
# With -run 0 the record is written from the runs already in -work, and -tree
# names the tree they were run from.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

array set option {
    -corners  tt,ss,ff,sf,fs
    -samples  6
    -jobs     1
    -out      runs/fused_drift.txt
    -noise_mv 0.2131
    -work     build/fused_drift
    -run      1
    -tree     ""
}
array set option $argv
set corners [lsearch -all -inline -not [split $option(-corners) ", "] {}]
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set work $option(-work)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set command [list $signoff sim tools/fused_drift.toml fused --corner [join $corners ,] \
                 --samples $option(-samples) -j $option(-jobs) --out $work]
set tree [expr {$option(-tree) ne "" ? $option(-tree) : [string trim [exec git describe --always --dirty]]}]
set status 0
set wall ""
if {$option(-run)} {
    set start [clock seconds]
    set status [catch {exec {*}$command 2>@1} output]
    set wall [expr {[clock seconds] - $start}]
    puts $output
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set rows {}
set failures {}
set cpu 0.0
set runs 0
array set points {}
array set worst {}
foreach corner $corners {
    set points($corner) {}
    set signed($corner) {}
    set worst($corner) {0 - -}
    for {set sample 1} {$sample <= $option(-samples)} {incr sample} {
        set folder [file join $work spec fused ${corner}_sample_$sample]
        incr runs
        if {[catch {fused_columns [file join $folder fused_table.txt] 16} table]} {
            lappend failures "$corner sample $sample: $table"
            continue
        }
        # analysis time of the run where the bench recorded it, else its wall
        # time from the deck's and the log's file times (one run at a time)
        set timing [file join $folder cpu.txt]
        if {[file readable $timing]} {
            set seconds 0.0
            foreach value [string trim [read [set channel [open $timing]]]] {
                set seconds [expr {$seconds + $value}]
            }
            close $channel
        } else {
            set seconds [expr {[file mtime [file join $folder fused.log]] - [file mtime [file join $folder fused.sp]]}]
            set timed_by_wall 1
        }
        set cpu [expr {$cpu + $seconds}]
        dict for {column entry} $table {
            dict with entry {}
            lappend points($corner) [list $pre $trip]
            lappend signed($corner) [list [expr {$post - $pre}] [expr {$trip - $post}]]
            if {abs($trip) > [lindex $worst($corner) 0]} {
                set worst($corner) [list [expr {abs($trip)}] $sample $column]
            }
            lappend rows [format "%-6s %6d %6d %9.4f %4d %9d %9.4f %9.4f" $corner $sample $column \
                [expr {1e3 * $pre}] $side $magnitude [expr {1e3 * $post}] [expr {1e3 * $trip}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Drift law
# ------------------------------------------------------------------------------

proc summary {name list signed_list} {
    set fit [drift_fit $list]
    set gain [line_fit $signed_list]
    set pre_max 0.0
    foreach pair $list {
        set pre_max [expr {max($pre_max, abs([lindex $pair 0]))}]
    }
    return [format "%-6s %4d %9.4f %9.4f %8.4f %9.4f %8.4f %8.4f %9.4f %8.4f" $name [dict get $fit count] \
        [expr {1e3 * $pre_max}] [expr {1e3 * [dict get $fit worst]}] [dict get $fit slope] \
        [expr {1e3 * [dict get $fit intercept]}] [expr {1e3 * [dict get $fit rms]}] [dict get $gain slope] \
        [expr {1e3 * [dict get $gain intercept]}] [expr {1e3 * [dict get $gain rms]}]]
}

set laws {}
set everything {}
set everything_signed {}
set overall {0 - - -}
foreach corner $corners {
    if {[llength $points($corner)] < 3} {
        lappend failures "$corner: too few columns for a fit"
        continue
    }
    if {[catch {summary $corner $points($corner) $signed($corner)} line]} {
        lappend failures "$corner: $line"
        continue
    }
    lappend laws $line
    lappend everything {*}$points($corner)
    lappend everything_signed {*}$signed($corner)
    if {[lindex $worst($corner) 0] > [lindex $overall 0]} {
        set overall [list {*}$worst($corner) $corner]
    }
}
if {[llength $everything] >= 3} {
    lappend laws [summary all $everything $everything_signed]
}

set split_bar [expr {2e3 * [lindex $overall 0] + 5 * $option(-noise_mv)}]

# The run folder is written as WORK, so the record names no path of the machine.
set folder_name [list $work WORK]
set lines [list \
    "# fused trim residuals, generated by tools/fused_drift.tcl (make fused-drift)" \
    "# tclsh tools/fused_drift.tcl [string map $folder_name $argv]" \
    "# [string map $folder_name $command]" \
    "# WORK is the run folder given with -work" \
    "# tree $tree: the trim bench's circuit (benches/trim.sp) and its samples (seeds 1 to $option(-samples), 16 columns each)" \
    "# with the sense amplifier as signoff/awahold.toml sets it (extracted, build/pex/awahold_sa.spice)" \
    "# codes found by awahold_trim's search with one vote at 25 C and 1.2 V on each corner's process;" \
    "# residual = trip point with that code at the corner's own temperature and supply;" \
    "# bisections: pre to 125 uV over +-64 mV, tester and residual to 31.25 uV over +-16 mV" \
    "" \
    "## Drift law: |residual| = slope |pre| + intercept, least squares over the columns" \
    "## gain: (residual - tester) = gain (tester - pre) + offset, signed, against the shift of the code" \
    [format "%-6s %4s %9s %9s %8s %9s %8s %8s %9s %8s" corner n pre_max residual slope intercept rms gain offset rms] \
    [format "%-6s %4s %9s %9s %8s %9s %8s %8s %9s %8s" "" "" mV mV "" mV mV "" mV mV] \
    {*}$laws \
    "" \
    [format "worst fused residual: %.4f mV (%s sample %s column %s)" \
        [expr {1e3 * [lindex $overall 0]}] [lindex $overall 3] [lindex $overall 1] [lindex $overall 2]] \
    [format "split needed at SAE: 2 x %.4f + 5 x %.4f mV noise = %.3f mV" \
        [expr {1e3 * [lindex $overall 0]}] $option(-noise_mv) $split_bar] \
    [format "runs: %d ngspice runs, %d at a time, one thread each, %.0f s of %s in all%s" $runs $option(-jobs) $cpu \
        [expr {[info exists timed_by_wall] ? "wall time (file times)" : "ngspice analysis time"}] \
        [expr {$wall eq "" ? "" : ", $wall s of wall time for the whole"}]] \
    "" \
    "## Columns: pre and tester at 25 C and 1.2 V, residual at the corner, mV" \
    [format "%-6s %6s %6s %9s %4s %9s %9s %9s" corner sample column pre side magnitude tester residual] \
    {*}$rows]
if {$status} {
    lappend lines "" "signoff sim failed"
}
foreach failure $failures {
    lappend lines "failed: [string map $folder_name $failure]"
}

set channel [open $option(-out) w]
puts $channel [join $lines \n]
close $channel
puts [join [lrange $lines 0 [expr {[lsearch $lines "## Columns*"] - 1}]] \n]
exit [expr {$status || [llength $failures] > 0}]
