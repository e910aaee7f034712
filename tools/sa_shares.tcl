#!/usr/bin/env tclsh
# ==============================================================================
# sa_shares.tcl : sense amplifier offset share of each device group
# ==============================================================================
# Usage: tclsh tools/sa_shares.tcl ?-corners tt,ss? ?-copies 32? ?-seeds 1?
#            ?-groups all,pair,codes? ?-jobs 2? ?-out FILE? ?-cell FILE? ?-work DIR?
# The group codes runs one amplifier a trim code with no mismatch, for the
# trim step, range and code steps.

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk  $::env(PDK_ROOT)/ihp-sg13g2

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

array set option {
    -corners tt
    -copies  32
    -seeds   1
    -groups  {all pair latch_n latch_p reset tail bank outlatch}
    -jobs    2
    -out     ""
    -cell    cells/awahold_sa.spice
    -work    build/sa_shares
}
array set option $argv
foreach key {-corners -groups} { set option($key) [split $option($key) ", "] }
set option(-corners) [lsearch -all -inline -not $option(-corners) {}]
set option(-groups)  [lsearch -all -inline -not $option(-groups) {}]

# the corners of signoff/awahold.limits.toml
array set corner_of {
    tt {tt 1.20 25 typ}
    ss {ss 1.08 0  wcs}
    ff {ff 1.32 85 bcs}
    sf {sf 1.08 0  typ}
    fs {fs 1.32 85 typ}
}

# device groups by instance name
set group_of_device {
    XN1 pair  XN2 pair
    XN3 latch_n  XN4 latch_n
    XP3 latch_p  XP4 latch_p
    XPR1 reset  XPR2 reset  XPR3 reset  XPR4 reset
    XNT tail
}
set groups {pair latch_n latch_p reset tail bank outlatch}

# trim codes of the group codes, side bit at 128
set codes {}
foreach side {0 128} {
    foreach magnitude {0 1 2 3 7 8 15 16 31 32 63 64 126 127} { lappend codes [expr {$side + $magnitude}] }
}

set period    4e-9
set read_at   3.6e-9
set steps     12
set span      0.08

# ------------------------------------------------------------------------------
# Cells with mismatch switched by group
# ------------------------------------------------------------------------------
# The kit's MOS subcircuits take mm_ok, which turns every mismatch draw of the
# instance on (1) or off (0). The side select, the bit drivers, the two
# banks and the fixed loads form one group, the bank.

proc switched_cell {path} {
    global group_of_device
    set text {}
    set inside 0
    set channel [open $path]
    set rows [split [read $channel] \n]
    close $channel
    foreach row $rows {
        if {[regexp {^\.subckt\s+(\S+)} $row -> name]} { set inside $name }
        if {[regexp {^(X\w+)\s} $row -> device] && $inside ne 0} {
            if {$inside eq "awahold_outlatch"} {
                set group outlatch
            } elseif {[dict exists $group_of_device $device]} {
                set group [dict get $group_of_device $device]
            } else {
                set group bank
            }
            regexp {^([^$]*?)\s*(\$.*)?$} $row -> body
            set row "$body mm_ok={mm_$group}"
        }
        lappend text $row
    }
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc deck {corner group seed copies} {
    global corner_of pdk root groups period read_at steps span codes
    if {$group eq "codes"} { set copies [llength $codes] }
    lassign $corner_of($corner) process vdd temp rc
    set models $pdk/libs.tech/ngspice/models
    set out {}
    lappend out "sa_shares: trip points of $copies amplifiers, $group mismatch at $corner"
    lappend out ".lib $models/cornerMOSlv.lib mos_${process}_mismatch"
    lappend out ".lib $models/cornerRES.lib res_$rc"
    lappend out ".lib $models/cornerCAP.lib cap_$rc"
    lappend out ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lappend out ".option seed=$seed"
    lappend out ".temp $temp"
    lappend out ".param vdd=$vdd"
    foreach name $groups {
        lappend out ".param mm_$name=[expr {$group eq "all" || $group eq $name}]"
    }
    lappend out [switched_cell [file join $root $::option(-cell)]]
    lappend out [switched_cell $root/cells/awahold_outlatch.spice]
    lappend out ""
    lappend out "VSUP VDD 0 dc {vdd}"
    lappend out "VGND VSS 0 0"
    lappend out "VCLK CLKI 0 pulse(0 {vdd} 0.4n 100p 100p 2.4n [format %g $period])"
    lappend out "VCM  CM 0 dc {vdd}"
    for {set c 0} {$c < $copies} {incr c} {
        lappend out "RBL$c  CM BL$c  2k    \$ precharge device"
        lappend out "RBLB$c CM BLB$c 2k"
        lappend out "XCWA$c BL$c  VSS cparasitic c=8f"
        lappend out "XCWB$c BLB$c VSS cparasitic c=8f"
        lappend out "VIP$c INP$c BL$c  dc 0"
        lappend out "VIN$c INN$c BLB$c dc 0"
        lappend out "XBS$c SAE$c CLKI VDD VSS sg13g2_buf_4"
        set pins {}
        for {set k 0} {$k < 8} {incr k} {
            if {$group eq "codes" && ([lindex $codes $c] >> $k) & 1} { lappend pins VDD } else { lappend pins VSS }
        }
        lappend out "XSA$c INP$c INN$c SAE$c OUTP$c OUTN$c [join $pins] VDD VSS awahold_sa"
        lappend out "XOL$c OUTP$c OUTN$c Q$c VDD VSS awahold_outlatch"
        lappend out "XCWQ$c Q$c VSS cparasitic c=10f"
    }
    lappend out ".options method=gear"
    lappend out ".csparam vdd_level = {vdd}"
    lappend out ".control"
    set saves {}
    for {set c 0} {$c < $copies} {incr c} { lappend saves v(q$c) }
    lappend out "save [join $saves]"
    lappend out "stop when time > [format %g $read_at]"
    lappend out "tran 0.1n [format %g [expr {($steps + 1) * $period}]] 0 25p"
    lappend out "let half = vdd_level / 2"
    for {set c 0} {$c < $copies} {incr c} {
        lappend out "let lo$c = -$span" "let hi$c = $span"
    }
    lappend out "let cycle = 1"
    lappend out "repeat $steps"
    for {set c 0} {$c < $copies} {incr c} {
        lappend out "  let dv$c = (lo$c + hi$c) / 2" "  let hp$c = dv$c / 2" "  let hn$c = -dv$c / 2"
        lappend out "  alter vip$c dc = \$&hp$c" "  alter vin$c dc = \$&hn$c"
    }
    lappend out "  let tnext = cycle * [format %g $period] + [format %g $read_at]"
    lappend out "  delete all" "  stop when time > \$&tnext" "  resume"
    lappend out "  let last = length(time) - 1"
    lappend out "  if time\[last\] < tnext" "    echo \"sa_shares: the transient stopped early\"" "    quit 1" "  end"
    for {set c 0} {$c < $copies} {incr c} {
        lappend out "  let up = v(q$c)\[last\] gt half"
        lappend out "  let hi$c = up * dv$c + (1 - up) * hi$c"
        lappend out "  let lo$c = (1 - up) * dv$c + up * lo$c"
    }
    lappend out "  let cycle = cycle + 1"
    lappend out "end"
    for {set c 0} {$c < $copies} {incr c} {
        lappend out "let trip = (lo$c + hi$c) / 2"
        lappend out "let edge = (hi$c ge $span) + (lo$c le -$span)"
        lappend out "echo \"trip $c \$&trip \$&edge\" >> trips.txt"
    }
    lappend out ".endc" ".end"
    return [join $out \n]
}

# ------------------------------------------------------------------------------
# Runs, at most -jobs at once
# ------------------------------------------------------------------------------

set work [file join $root $option(-work)]
set queue {}
foreach corner $option(-corners) {
    foreach group $option(-groups) {
        for {set seed 1} {$seed <= $option(-seeds)} {incr seed} {
            set folder $work/${corner}_${group}_$seed
            file delete -force $folder
            file mkdir $folder
            set channel [open $folder/run.sp w]
            puts $channel [deck $corner $group $seed $option(-copies)]
            close $channel
            set channel [open $folder/.spiceinit w]
            puts $channel "set num_threads=1"
            foreach library [lsort [glob $pdk/libs.tech/ngspice/osdi/*.osdi]] {
                puts $channel "osdi $library"
            }
            close $channel
            lappend queue [list $corner $group $seed $folder]
        }
    }
}

set running {}
set finished 0
proc launch {job} {
    global running
    set folder [lindex $job 3]
    set pipe [open "|sh -c {cd $folder && exec /usr/bin/time -f %U ngspice -b run.sp > run.log 2> time.log}" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list reap $pipe]
    dict set running $pipe $job
}
proc reap {pipe} {
    global running finished
    if {![eof $pipe]} { read $pipe; return }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} { puts stderr "ngspice failed: $message" }
    set running [dict remove $running $pipe]
    incr finished
}
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $option(-jobs)} {
        launch [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}

# ------------------------------------------------------------------------------
# Spread of each group
# ------------------------------------------------------------------------------

proc spread {values} {
    set n [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $n}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($square / ($n - 1))}]]
}

set report {}
set status 0
foreach corner $option(-corners) {
    if {"codes" in $option(-groups)} {
        set folder $work/${corner}_codes_1
        set trip {}
        if {[catch {
            set channel [open $folder/trips.txt]
            foreach row [split [string trim [read $channel]] \n] {
                lassign $row tag column value edge
                if {$tag ne "trip" || ![string is double -strict $value] || $edge != 0} { error "bad line '$row'" }
                dict set trip [lindex $codes $column] $value
            }
            close $channel
        } message]} {
            puts stderr "$corner codes: $message"
            set status 1
        } else {
            foreach side {0 128} {
                set lsb [expr {([dict get $trip [expr {$side + 127}]] - [dict get $trip $side]) / 127.0}]
                set steps {}
                foreach magnitude {0 1 2 7 15 31 63 126} {
                    set step [expr {([dict get $trip [expr {$side + $magnitude + 1}]] - [dict get $trip [expr {$side + $magnitude}]])}]
                    lappend steps [format "%d:%.3f" $magnitude [expr {1e3 * ($step - $lsb)}]]
                }
                lappend report [format "%-3s codes side %d: trip0 %.3f mV, lsb %.4f mV, range %.2f mV, dnl mV %s" \
                    $corner [expr {$side > 0}] [expr {1e3 * [dict get $trip $side]}] [expr {1e3 * $lsb}] \
                    [expr {127e3 * $lsb}] $steps]
            }
        }
    }
    foreach group $option(-groups) {
        if {$group eq "codes"} continue
        set trips {}
        set edges 0
        set cpu 0.0
        for {set seed 1} {$seed <= $option(-seeds)} {incr seed} {
            set folder $work/${corner}_${group}_$seed
            if {![file exists $folder/trips.txt]} {
                puts stderr "$corner $group seed $seed: no trip points, see $folder/run.log"
                set status 1
                continue
            }
            foreach row [split [string trim [read [set channel [open $folder/trips.txt]]]] \n] {
                lassign $row tag column trip edge
                if {$tag ne "trip" || ![string is double -strict $trip]} {
                    puts stderr "$corner $group: unparsed line '$row'"
                    set status 1
                    continue
                }
                if {$edge != 0} { incr edges } else { lappend trips $trip }
            }
            close $channel
            set cpu [expr {$cpu + [lindex [split [string trim [read [set channel [open $folder/time.log]]]] \n] end]}]
            close $channel
        }
        if {[llength $trips] < 2} {
            puts stderr "$corner $group: too few trip points"
            set status 1
            continue
        }
        lassign [spread $trips] mean sigma
        lappend report [format "%-3s %-9s %4d %9.3f %9.3f %4d %7.2f" $corner $group [llength $trips] \
            [expr {1e3 * $mean}] [expr {1e3 * $sigma}] $edges [expr {$cpu / 60.0}]]
    }
}

set header [format "%-3s %-9s %4s %9s %9s %4s %7s" corner group n mean_mv sigma_mv edge cpu_min]
puts $header
puts [join $report \n]
if {$option(-out) ne ""} {
    set channel [open $option(-out) w]
    puts $channel "# sense amplifier offset by device group, generated by tools/sa_shares.tcl"
    puts $channel "# tclsh tools/sa_shares.tcl $argv"
    puts $channel "# schematic, code 0, $option(-copies) amplifiers a run, seeds 1 to $option(-seeds)"
    puts $channel $header
    puts $channel [join $report \n]
    close $channel
}
exit $status
