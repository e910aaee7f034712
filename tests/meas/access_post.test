# ==============================================================================
# access_post.test : known answers for the access bench's figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set script [file join $root tools access_post.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# ------------------------------------------------------------------------------
# Waveform of the access bench
# ------------------------------------------------------------------------------
# The bench's cycles on a grid of 50 ps steps: words 0, 15, 10, 5, 12 and 3 written in
# cycles 0 to 5, words 0 and 15 read in cycles 6 and 7, edges at 5 ns + 10 k,
# inputs moving at 10 k. Q holds 5555 and moves to each read's word first_ns
# and second_ns after the read's edge; the bits in stuck stay where they were
# at the first read. vdda dips to 0.9 V in cycle 3.

proc level {step changes} {
    set value [lindex $changes 1]
    foreach {start target} $changes {
        if {$step >= $start} {
            set value $target
        }
    }
    return $value
}

proc write_case {name first_ns second_ns {stuck {}}} {
    set words {0 15 10 5 12 3 0 15}
    set names {time vio clk ce we a0 a1 a2 a3}
    for {set bit 0} {$bit < 16} {incr bit} { lappend names d$bit }
    for {set bit 0} {$bit < 16} {incr bit} { lappend names q$bit }
    lappend names xdut.vdda
    set path [file join [temporaryDirectory] $name.dat]
    set channel [open $path w]
    puts $channel [join $names " "]
    set first_move [expr {1300 + round(20 * $first_ns)}]
    set second_move [expr {1500 + round(20 * $second_ns)}]
    for {set step 0} {$step <= 1720} {incr step} {
        set time [expr {$step * 50e-12}]
        set cycle [expr {$step / 200}]
        set word [lindex $words [expr {min($cycle, 7)}]]
        set row [list $time 1.2]
        lappend row [expr {$step % 200 >= 100 ? 1.2 : 0.0}]
        lappend row [expr {$step < 1600 ? 1.2 : 0.0}]
        lappend row [expr {$step < 1200 ? 1.2 : 0.0}]
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend row [expr {($word >> $bit) & 1 ? 1.2 : 0.0}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            lappend row [expr {$cycle < 6 && ($word + $bit) % 2 ? 1.2 : 0.0}]
        }
        for {set bit 0} {$bit < 16} {incr bit} {
            set even [expr {$bit % 2 == 0 ? 1.2 : 0.0}]
            set odd [expr {1.2 - $even}]
            if {$bit in $stuck} {
                lappend row [level $step [list 0 $even $second_move $even]]
            } else {
                lappend row [level $step [list 0 $even $first_move $odd $second_move $even]]
            }
        }
        lappend row [expr {$cycle == 3 ? 0.9 : 1.2}]
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc post {path} {
    set failed [catch {exec [info nameofexecutable] $::script $path 2>@1} output]
    set figures [dict create failed $failed]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test slower-first {the first read after the burst is the slower} -body {
    set figures [post [write_case slower_first 3.2 2.9]]
    dict with figures {}
    list $failed $access_bits_ok $t_access_first_ns $t_access_ns $vdda_min_mv
} -result {0 32 3.200 3.200 900.0}

test slower-second {the read after a read is the slower} -body {
    set figures [post [write_case slower_second 2.9 3.2]]
    dict with figures {}
    list $failed $t_access_first_ns $t_access_ns
} -result {0 2.900 3.200}

test stale-first {a first read that leaves two outputs at their old value prints no time} -body {
    set figures [post [write_case stale 3.2 2.9 {0 2}]]
    list [dict get $figures failed] [dict get $figures access_bits_ok] \
        [dict exists $figures t_access_ns]
} -result {1 30 0}

test missing-table {a missing waveform table fails} -body {
    dict get [post [file join [temporaryDirectory] none.dat]] failed
} -result 1

foreach name {slower_first slower_second stale} {
    file delete [file join [temporaryDirectory] $name.dat]
}
cleanupTests
