#!/usr/bin/env tclsh
# ==============================================================================
# fused_bench.tcl : residual of codes fused at 25 C and 1.2 V
# ==============================================================================
# Runs from the project root under signoff (tools/fused_drift.toml), once for
# each corner and sample.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

source [file join [file dirname [file normalize [info script]]] bench_run.tcl]
namespace import ::awahold::bench::*
set ::awahold::bench::name fused

set root [pwd]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder [setting SIGNOFF_DIR]
set corner_vdd [setting SIGNOFF_VDD]
set corner_temp [setting SIGNOFF_TEMP]
foreach {name value} [list SIGNOFF_VDD $corner_vdd SIGNOFF_TEMP $corner_temp] {
    if {![::awahold::meas::is_decimal $value]} {
        fail "$name '$value' is not a number"
    }
}
set trim_deck [file join $root benches trim.sp]
foreach path [list $header $netlist $trim_deck] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set columns      16
set tcbits       8          ;# side bit on top of seven magnitude bits
set magnitudes   [expr {1 << ($tcbits - 1)}]
set tester_vdd   1.2
set tester_temp  25
set period       3e-9
set read_at      2.8e-9
set max_step     50e-12

# bisections: untrimmed offset to 125 uV, residuals to 31.25 uV
set pre_span     0.064
set pre_steps    10
set post_span    0.016
set post_steps   10

# cycle plan at the tester's point: warm-up, pre bisection, eight search
# decisions, post bisection; at the corner's point: warm-up, residual
set search_first [expr {1 + $pre_steps}]
set post_first   [expr {$search_first + $tcbits}]
set tester_cycles [expr {$post_first + $post_steps}]
set corner_cycles [expr {1 + $post_steps}]
set again [expr {abs($corner_vdd - $tester_vdd) > 1e-9 || abs($corner_temp - $tester_temp) > 1e-9}]

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
# The trim bench's own circuit, line for line up to its trim logic, so that
# each sample draws the same mismatch as in that bench. The fused codes come
# back as pins: a source on each bit driver's input in place of the logic.

set channel [open $trim_deck]
set text [read $channel]
close $channel
set cut [string first "* Trim logic in Icarus" $text]
if {$cut < 0} {
    fail "$trim_deck has no trim logic section"
}
set circuit [string range $text 0 [expr {$cut - 1}]]
set circuit [string range $circuit [expr {[string first \n $circuit] + 1}] end]

set lines {}
proc line {args} { lappend ::lines [join $args ""] }

proc advance {} {
    global period read_at
    line "let cycle = cycle + 1"
    line "let tnext = cycle * [format %g $period] + [format %g $read_at]"
    line "delete all"
    line "stop when time > \$&tnext"
    line "resume"
    line "if time\[length(time) - 1\] < tnext"
    line "  echo \"fused: the transient stopped before the next read\""
    line "  quit 1"
    line "end"
}

# every column's input at once, one decision a cycle; Q high moves hi down
proc bisect {steps span label} {
    global columns
    for {set c 0} {$c < $columns} {incr c} {
        line "let lo$c = -$span"
        line "let hi$c = $span"
    }
    line "repeat $steps"
    for {set c 0} {$c < $columns} {incr c} {
        line "  let dv$c = (lo$c + hi$c) / 2"
        line "  let hp$c = dv$c / 2"
        line "  let hn$c = -dv$c / 2"
        line "  alter vip$c dc = \$&hp$c"
        line "  alter vin$c dc = \$&hn$c"
    }
    advance
    line "  let last = length(time) - 1"
    for {set c 0} {$c < $columns} {incr c} {
        line "  let up = v(q$c)\[last\] gt half"
        line "  let hi$c = up * dv$c + (1 - up) * hi$c"
        line "  let lo$c = (1 - up) * dv$c + up * lo$c"
    }
    line "end"
    for {set c 0} {$c < $columns} {incr c} {
        line "let ${label}$c = (lo$c + hi$c) / 2"
        line "let ${label}_edge$c = (hi$c ge $span) + (lo$c le -$span)"
    }
}

proc inputs_zero {} {
    global columns
    for {set c 0} {$c < $columns} {incr c} {
        line "alter vip$c dc = 0"
        line "alter vin$c dc = 0"
    }
}

# the code of each column onto its pins; the inverters drive TC
proc codes_out {} {
    global columns
    for {set c 0} {$c < $columns} {incr c} {
        line "let code = side$c * $::magnitudes + magnitude$c"
        for {set k 0} {$k < $::tcbits} {incr k} {
            set weight [expr {1 << $k}]
            line "let bit = floor(code / $weight) - 2 * floor(code / [expr {2 * $weight}])"
            line "let level = supply * (1 - bit)"
            line "alter vtc${c}_$k dc = \$&level"
        }
    }
}

proc transient {cycles} {
    global period read_at max_step
    set stop [format %.4g [expr {($cycles + 1) * $period}]]
    line "delete all"
    line "stop when time > [format %g $read_at]"
    line "tran 0.1n $stop 0 [format %g $max_step]"
    line "if time\[length(time) - 1\] < [format %g $read_at]"
    line "  echo \"fused: the transient stopped before the first read\""
    line "  quit 1"
    line "end"
    line "let cycle = 0"
}

line "fused: trim codes found at 25 C and 1.2 V, residual at the corner"
line ".include $header"
line ".include $netlist"
line [string trimright $circuit]
line ""
line "* ------------------------------------------------------------------------------"
line "* Fused code pins"
line "* ------------------------------------------------------------------------------"
for {set c 0} {$c < $columns} {incr c} {
    for {set k 0} {$k < $tcbits} {incr k} {
        line "VTC${c}_$k TCN${c}_$k 0 dc {vdd}"
    }
}
line ".options method=gear"
line ".tran 0.1n [format %.4g [expr {($tester_cycles + 1) * $period}]] 0 [format %g $max_step]"
line ""
line "* ------------------------------------------------------------------------------"
line "* Search at the tester's point, residual at the corner's"
line "* ------------------------------------------------------------------------------"
line "* The search is awahold_trim's with one vote a decision: the side from the"
line "* sign at code 0, then magnitude bits [expr {$tcbits - 2}] to 0, each kept unless its decision"
line "* differs from the side bit. Each decision is the first one after its code"
line "* changed. The deck writes fused_table.txt, a line a column:"
line "* \"fused COLUMN PRE PRE_EDGE SIDE MAGNITUDE POST POST_EDGE TRIP TRIP_EDGE\","
line "* the untrimmed trip point and the fused code's at 25 C and 1.2 V, then the"
line "* fused code's at the corner; an edge is nonzero where its bisection ended at"
line "* the edge of its span."
line ".control"
set saves {}
for {set c 0} {$c < $columns} {incr c} {
    lappend saves v(q$c)
}
line "alterparam vdd = $tester_vdd"
line "reset"
line "save [join $saves]"
line "option temp = $tester_temp"
line "let supply = $tester_vdd"
line "let half = supply / 2"
line "* Vectors made before the first analysis live in the constant plot; those"
line "* made during it are lost when the corner's analysis starts a new plot."
foreach name {side magnitude pre pre_edge post post_edge trip trip_edge} {
    for {set c 0} {$c < $columns} {incr c} {
        line "let $name$c = 0"
    }
}
codes_out
transient $tester_cycles

bisect $pre_steps $pre_span pre
inputs_zero
advance
line "let last = length(time) - 1"
for {set c 0} {$c < $columns} {incr c} {
    line "let side$c = v(q$c)\[last\] gt half"
    line "let magnitude$c = [expr {$magnitudes / 2}]"
}
codes_out
set steps [expr {$tcbits - 1}]
for {set step 1} {$step <= $steps} {incr step} {
    advance
    line "let last = length(time) - 1"
    set tried [expr {1 << ($steps - $step)}]
    for {set c 0} {$c < $columns} {incr c} {
        line "let high = v(q$c)\[last\] gt half"
        line "let magnitude$c = magnitude$c - $tried * (high ne side$c)"
        if {$step < $steps} {
            line "let magnitude$c = magnitude$c + [expr {$tried / 2}]"
        }
    }
    codes_out
}
bisect $post_steps $post_span post

if {$again} {
    line "rusage time"
    line "alterparam vdd = $corner_vdd"
    line "reset"
    line "save [join $saves]"
    line "option temp = $corner_temp"
    line "let supply = $corner_vdd"
    line "let half = supply / 2"
    codes_out
    inputs_zero
    transient $corner_cycles
    bisect $post_steps $post_span trip
} else {
    for {set c 0} {$c < $columns} {incr c} {
        line "let trip$c = post$c"
        line "let trip_edge$c = post_edge$c"
    }
}

for {set c 0} {$c < $columns} {incr c} {
    line "echo \"fused $c \$&pre$c \$&pre_edge$c \$&side$c \$&magnitude$c \$&post$c \$&post_edge$c \$&trip$c \$&trip_edge$c\" >> fused_table.txt"
}
line "rusage time"
line "quit 0"
line ".endc"
line ".end"

set channel [open [file join $folder fused.sp] w]
puts $channel [join $lines \n]
close $channel

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

write_spiceinit $folder

cd $folder
file delete -force fused_table.txt
set log [run_ngspice fused.sp fused.log]
set temps [regexp -all -inline -line {Doing analysis at TEMP = ([-+0-9.eE]+)} $log]
set want [expr {$again ? [list $tester_temp $corner_temp] : [list $tester_temp]}]
set seen {}
foreach {match value} $temps {
    if {[lindex $seen end] eq "" || $value != [lindex $seen end]} {
        lappend seen $value
    }
}
if {[llength $seen] != [llength $want]} {
    fail "the analyses ran at TEMP [join $seen {, }], not at [join $want {, }]"
}
foreach value $seen expected $want {
    if {abs($value - $expected) > 1e-6} {
        fail "the analyses ran at TEMP [join $seen {, }], not at [join $want {, }]"
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if {[catch {fused_columns fused_table.txt $columns} table]} {
    fail $table
}
set pre_worst 0.0
set post_worst 0.0
set residual_worst 0.0
dict for {column entry} $table {
    set pre_worst [expr {max($pre_worst, abs([dict get $entry pre]))}]
    set post_worst [expr {max($post_worst, abs([dict get $entry post]))}]
    set residual_worst [expr {max($residual_worst, abs([dict get $entry trip]))}]
}
puts [format "offset_pre_mv = %.4f" [expr {1e3 * $pre_worst}]]
puts [format "offset_tester_mv = %.4f" [expr {1e3 * $post_worst}]]
puts [format "residual_mv = %.4f" [expr {1e3 * $residual_worst}]]
# each analysis reports its own time
set seconds [analysis_seconds $log]
if {$seconds eq ""} {
    fail "ngspice printed no analysis time (see fused.log)"
}
set channel [open cpu.txt w]
puts $channel $seconds
close $channel
puts [format "cpu_s = %.1f" $seconds]
