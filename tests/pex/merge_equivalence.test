# ==============================================================================
# merge_equivalence.test : merged amplifier against its extraction as written
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

source [file join $root tools bench_run.tcl]

# ------------------------------------------------------------------------------
# One decision of two amplifiers side by side
# ------------------------------------------------------------------------------
# Each amplifier reads a split that a 10 uA cell current builds on two 14 fF
# bitlines held at 0.85 V through 20 kohm, at ss, 1.08 V and 85 C, with the
# trim code given. The kick and the slow decision of a low common mode are
# where the input pair's gate capacitance shows. Prints the time at which
# OUTP falls through half the supply and the lowest level of the bitline
# that the cell does not pull, for each.

proc subcircuit {path name} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub {\.subckt awahold_sa } $text ".subckt $name " text]} {
        error "$path holds no awahold_sa"
    }
    return $text
}

proc decide {first second code} {
    set folder [makeDirectory merge_case]
    ::awahold::bench::write_spiceinit $folder
    set channel [open [file join $folder first.spice] w]
    puts $channel $first
    close $channel
    set channel [open [file join $folder second.spice] w]
    puts $channel $second
    close $channel
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set deck [file join $folder case.sp]
    set channel [open $deck w]
    puts $channel "merge equivalence case"
    puts $channel ".lib [file join $pdk cornerMOSlv.lib] mos_ss"
    puts $channel ".include first.spice"
    puts $channel ".include second.spice"
    puts $channel ".temp 85"
    puts $channel "VDD vdd 0 1.08"
    puts $channel "VPRE pre 0 0.85"
    puts $channel "VSAE sae 0 pulse(0 1.08 1n 50p 50p 2n 10n)"
    foreach side {a b} {
        puts $channel "RP$side inp$side pre 20k"
        puts $channel "RN$side inn$side pre 20k"
        puts $channel "CP$side inp$side 0 14f"
        puts $channel "CN$side inn$side 0 14f"
        puts $channel "ICELL$side inp$side 0 pwl(0 0 0.2n 0 0.25n 10u 1n 10u 1.05n 0)"
    }
    puts $channel "XA inpa inna sae outpa outna $code vdd 0 sa_first"
    puts $channel "XB inpb innb sae outpb outnb $code vdd 0 sa_second"
    puts $channel ".tran 10p 3n"
    puts $channel ".control"
    puts $channel "run"
    foreach side {a b} {
        puts $channel "meas tran decide_$side when v(outp$side)=0.54 fall=1"
        puts $channel "meas tran low_$side min v(inn$side) from=1n to=3n"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice on $deck: $log"
    }
    set figures {}
    foreach name {decide_a low_a decide_b low_b} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value]} {
            error "no $name in the log of $deck"
        }
        dict set figures $name $value
    }
    return $figures
}

# The difference of the two amplifiers' decision times in ps and of their
# lowest free bitlines in mV.
proc difference {first second code} {
    set figures [decide $first $second $code]
    list [expr {1e12 * abs([dict get $figures decide_a] - [dict get $figures decide_b])}] \
         [expr {1e3 * abs([dict get $figures low_a] - [dict get $figures low_b])}]
}

# The merged netlist rewritten as one device of ng fingers a group, which
# the kit's model does not take as the same circuit.
proc as_fingers {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+ .*) w=(\S+) l=(\S+) ng=1 m=(\d+) (.*)$} $line -> head w l copies tail]} {
            set line [format "%s w=%.6g l=%s ng=%d m=1 %s" $head [expr {$w * $copies}] $l $copies $tail]
        }
        lappend out $line
    }
    return [join $out \n]
}

set extracted [file join $root build extracted awahold_sa.spice]
set merged [file join $root build pex awahold_sa.spice]

test equal-code-0 {the merged amplifier decides as the extraction, code 0} -body {
    lassign [difference [subcircuit $extracted sa_first] [subcircuit $merged sa_second] \
                 "0 0 0 0 0 0 0"] ps mv
    list [expr {$ps < 1.0}] [expr {$mv < 0.1}]
} -result {1 1}

test equal-code-full {the same with side 1 and every magnitude bit on} -body {
    lassign [difference [subcircuit $extracted sa_first] [subcircuit $merged sa_second] \
                 "vdd vdd vdd vdd vdd vdd vdd"] ps mv
    list [expr {$ps < 1.0}] [expr {$mv < 0.1}]
} -result {1 1}

test fingers-differ {the same groups as ng fingers decide over 100 ps earlier} -body {
    set text [subcircuit $merged sa_second]
    lassign [difference [subcircuit $extracted sa_first] [as_fingers $text] \
                 "0 0 0 0 0 0 0"] ps mv
    list [expr {$ps > 100.0}] [expr {$mv > 10.0}]
} -result {1 1}

test missing-netlist {a missing netlist fails} -body {
    subcircuit [file join $root build none awahold_sa.spice] sa_first
} -returnCodes error -match glob -result {no netlist at*}

cleanupTests
