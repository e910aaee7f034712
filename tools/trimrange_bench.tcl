#!/usr/bin/env tclsh
# ==============================================================================
# trimrange_bench.tcl : trip point of one amplifier at every trim code
# ==============================================================================
# Runs from the project root under signoff, once for each corner.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
namespace import ::awahold::meas::*

source [file join [file dirname [file normalize [info script]]] bench_run.tcl]
namespace import ::awahold::bench::*
set ::awahold::bench::name trimrange

set root [pwd]
set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder [setting SIGNOFF_DIR]
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "no file $path"
    }
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set period       3e-9
set clock_rise   0.4e-9
set clock_high   1.7e-9
set edge         100e-12
set read_at      2.8e-9
set max_step     50e-12

# Each code's trip point is bisected in a window around the one predicted
# from the two codes before it; a trip point found at the window's edge is
# bisected again over the whole span. Both end at 31.25 uV. Cycles: 1 + 7 for
# each code, 1 + 13 for the two at magnitude 0, and 13 more for each code that
# leaves its window. The span holds the whole bank's shift at the fast corner.
set window_half  2e-3
set window_steps 7
set span         0.128
set span_steps   13

# trim code: side bit on top of seven magnitude bits
set tcbits       8
set magnitudes   [expr {1 << ($tcbits - 1)}]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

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
    line "  echo \"trimrange: the transient stopped before the next read\""
    line "  quit 1"
    line "end"
}

# one decision a cycle at dv = (lo + hi) / 2, Q high moves hi down
proc bisect {steps} {
    line "repeat $steps"
    line "  let dv = (lo + hi) / 2"
    line "  let hp = dv / 2"
    line "  let hn = -dv / 2"
    line "  alter vip dc = \$&hp"
    line "  alter vin dc = \$&hn"
    advance
    line "  let up = v(q)\[length(time) - 1\] gt half"
    line "  let hi = up * dv + (1 - up) * hi"
    line "  let lo = (1 - up) * dv + up * lo"
    line "end"
}

line "trimrange: trip point of one sense amplifier at every trim code"
line ".include $header"
line ".include $netlist"
line ""
line "VSUP VDD 0 dc {vdd}"
line "VGND VSS 0 0"
line "VCLK CLKI 0 pulse(0 {vdd} [format %g $clock_rise] [format %g $edge] [format %g $edge]\
      [format %g [expr {$clock_high - $edge}]] [format %g $period])"
line "XBC  CLK  CLKI VDD VSS sg13g2_buf_4"
line "XBS  SAE  CLK  VDD VSS sg13g2_buf_4"
line ""
line "* column: precharge on and write driver off, the input in series"
line "XCP  BL BLB VSS VSS VSS VSS VDD VDD VSS awahold_colperi"
line "XCWA BL  VSS cparasitic c=8f    \$ 40 um of bitline"
line "XCWB BLB VSS cparasitic c=8f"
line "VIP  INP BL  dc 0"
line "VIN  INN BLB dc 0"
set pins {}
for {set k 0} {$k < $tcbits} {incr k} {
    lappend pins TC$k
    line "VTC$k TCN$k 0 dc {vdd}"
    line "XTD$k TC$k TCN$k VDD VSS sg13g2_inv_1"
}
line "XSA  INP INN SAE OUTP OUTN [join $pins] VDD VSS awahold_sa"
line "XOL  OUTP OUTN Q VDD VSS awahold_outlatch"
line "XLQ  QL Q VDD VSS sg13g2_inv_1    \$ heavier than a flip-flop D input"
line "XCWQ Q VSS cparasitic c=10f"
line ""
line ".options method=gear"
line ".csparam vdd_level = {vdd}"
set longest [expr {2 * $magnitudes * (2 + $window_steps + $span_steps) * $period}]
line ".tran 0.1n [format %.4g $longest] 0 [format %g $max_step]"
line ""
line "* Codes side 0 then side 1, magnitude 0 to [expr {$magnitudes - 1}] each. A code is set while the"
line "* clock is low and held one cycle before its first decision, so the bank"
line "* has settled. The deck writes trips.txt, a line"
line "* \"code SIDE MAGNITUDE TRIP EDGE\" for each code; EDGE is nonzero where the"
line "* bisection over the whole span ended at its edge."
line ".control"
line "save v(q)"
line "stop when time > [format %g $read_at]"
line "tran 0.1n [format %.4g $longest] 0 [format %g $max_step]"
line "let cycle = 0"
line "let half = vdd_level / 2"
foreach side {0 1} {
    for {set magnitude 0} {$magnitude < $magnitudes} {incr magnitude} {
        set code [expr {$magnitudes * $side + $magnitude}]
        line "* side $side magnitude $magnitude"
        for {set k 0} {$k < $tcbits} {incr k} {
            # the inverters drive TC, so the sources take the inverse
            line "alter vtc$k dc = [expr {(($code >> $k) & 1) ? "0" : "\$&vdd_level"}]"
        }
        advance
        if {$magnitude == 0} {
            line "let wide = 1"
        } else {
            if {$magnitude == 1} {
                line "let center = last1"
            } else {
                line "let center = 2 * last1 - last2"
            }
            line "let lo = center - $window_half"
            line "let hi = center + $window_half"
            bisect $window_steps
            line "let wide = (hi ge center + $window_half) + (lo le center - $window_half)"
        }
        line "if wide gt 0"
        line "  let lo = -$span"
        line "  let hi = $span"
        bisect $span_steps
        line "end"
        line "let trip = (lo + hi) / 2"
        line "let edge = (hi ge $span) + (lo le -$span)"
        line "echo \"code $side $magnitude \$&trip \$&edge\" >> trips.txt"
        if {$magnitude > 0} {
            line "let last2 = last1"
        }
        line "let last1 = trip"
    }
}
line "rusage time"
line "quit 0"
line ".endc"
line ".end"

set channel [open [file join $folder trimrange.sp] w]
puts $channel [join $lines \n]
close $channel

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

write_spiceinit $folder

cd $folder
file delete -force trips.txt
set log [run_ngspice trimrange.sp trimrange.log]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if {[catch {code_trips trips.txt} figures]} {
    fail $figures
}
foreach name {range_mv step_max_mv step_min_mv side_step_mv} key {range step_max step_min side_step} {
    puts [format "%s = %.4f" $name [expr {1e3 * [dict get $figures $key]}]]
}
puts [format "reversals = %d" [dict get $figures reversals]]
foreach side {0 1} {
    puts [format "range_side%d_mv = %.4f" $side [expr {1e3 * [lindex [dict get $figures ranges] $side]}]]
}
set seconds [analysis_seconds $log]
if {$seconds ne ""} {
    puts [format "cpu_s = %.1f" $seconds]
}
