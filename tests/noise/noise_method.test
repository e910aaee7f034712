# ==============================================================================
# noise_method.test : known answers for the noise bench method
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

# ------------------------------------------------------------------------------
# Method lines from the bench
# ------------------------------------------------------------------------------

proc method_lines {} {
    global root
    set channel [open [file join $root benches noise.sp]]
    set text [read $channel]
    close $channel
    set start [string first "* noise method" $text]
    set end [string first "* end of noise method" $text]
    if {$start < 0 || $end < 0} { error "no noise method in benches/noise.sp" }
    return [string range $text $start [expr {$end - 1}]]
}

# ------------------------------------------------------------------------------
# Known circuit
# ------------------------------------------------------------------------------
# A resistor in series with the input of a noiseless transconductor into a
# capacitor. The input-referred density is 4 k T R, flat, so an integration
# over T gives 4 k T R / (2 T), less 1.2 % for the band limits of the method.
# The two states differ only in R.

proc run_method {r_mid r_end t_int} {
    set folder [makeDirectory noise_case]
    set deck [file join $folder case.sp]
    set channel [open $deck w]
    puts $channel "noise method case"
    puts $channel "VSIG IN 0 dc 0 ac 1"
    puts $channel "RIN IN G $r_mid"
    puts $channel "GM 0 OUT G 0 1m"
    puts $channel "COUT OUT 0 100f"
    puts $channel "ROUT OUT 0 1g noisy=0"
    puts $channel ".control"
    puts $channel "tran 1p 10p"
    puts $channel "let t_int = $t_int"
    puts $channel "op"
    puts $channel "noise v(out) vsig dec 40 1e7 1e12"
    puts $channel "setplot tran1"
    puts $channel "alter rin $r_end"
    puts $channel "op"
    puts $channel "noise v(out) vsig dec 40 1e7 1e12"
    puts $channel [method_lines]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach row [split $log \n] {
        if {[regexp {^(vn_\w+) = (\S+)$} $row -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc expected_mv {r t_int} {
    set boltzmann 1.380649e-23
    set kelvin 300.15
    return [expr {1e3 * sqrt(4 * $boltzmann * $kelvin * $r / (2 * $t_int)) * sqrt(1 - 0.012)}]
}

proc close_to {value expected} {
    expr {abs($value / $expected - 1) < 0.01}
}

test method-white-mid {the larger first state is taken} -body {
    set figures [run_method 40k 10k 100e-12]
    list [close_to [dict get $figures vn_mid_mv] [expected_mv 40e3 100e-12]] \
         [close_to [dict get $figures vn_end_mv] [expected_mv 10e3 100e-12]] \
         [close_to [dict get $figures vn_mv] [expected_mv 40e3 100e-12]]
} -result {1 1 1}

test method-white-end {the larger second state is taken} -body {
    set figures [run_method 10k 40k 100e-12]
    list [close_to [dict get $figures vn_mv] [expected_mv 40e3 100e-12]] \
         [close_to [dict get $figures vn_mid_mv] [expected_mv 10e3 100e-12]]
} -result {1 1}

test method-integration-time {a four times longer integration halves the noise} -body {
    set figures [run_method 10k 10k 400e-12]
    close_to [dict get $figures vn_mv] [expected_mv 10e3 400e-12]
} -result 1

test method-no-time {no integration time gives no figure} -body {
    set figures [run_method 10k 10k -1e-12]
    dict exists $figures vn_mv
} -result 0

cleanupTests
