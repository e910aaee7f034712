#!/usr/bin/env tclsh
# ==============================================================================
# trimflow_bench.tcl : trim logic through ORFS, slack and routing
# ==============================================================================
# Runs from the project root under signoff, once.

source [file join [file dirname [file normalize [info script]]] bench_run.tcl]
set ::awahold::bench::name trimflow

namespace eval ::awahold::trimflow {
    namespace export worst_slack worse route_violations derate_applied
    namespace import ::awahold::bench::fail ::awahold::bench::setting
}

# Decimal numbers only: Tcl's own test takes NaN and Inf.
proc ::awahold::trimflow::is_decimal {value} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::awahold::trimflow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

# Worst slack of an OpenSTA report_checks report, one path or more. Every path
# must end in a slack line whose verdict agrees with its sign, so a cut or
# garbled report fails rather than reading as met.
proc ::awahold::trimflow::worst_slack {text} {
    if {[regexp -line {^\s*No paths found\.?\s*$} $text]} {
        error "the report holds no timed path"
    }
    set paths [regexp -all -line {^Startpoint: } $text]
    set worst {}
    set count 0
    foreach line [split $text "\n"] {
        if {![regexp {slack \(} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unreadable slack line '[string trim $line]'"
        }
        if {![is_decimal $value]} {
            error "slack '$value' is not a number"
        }
        if {($verdict eq "MET" && $value < 0) || ($verdict eq "VIOLATED" && $value >= 0)} {
            error "slack $value disagrees with its verdict $verdict"
        }
        incr count
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$count == 0} {
        error "the report holds no slack"
    }
    if {$paths != $count} {
        error "the report has $paths paths but $count slack lines"
    }
    return [expr {double($worst)}]
}

proc ::awahold::trimflow::worse {args} {
    if {[llength $args] == 0} {
        error "no slack to compare"
    }
    set worst [lindex $args 0]
    foreach value $args {
        if {![is_decimal $value]} {
            error "slack '$value' is not a number"
        }
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Violations left by the detailed router: the entries of its DRC report (empty
# when clean), which must match the count of the last iteration in its log.
proc ::awahold::trimflow::route_violations {report log} {
    set entries 0
    set lines [split [string trim $report] "\n"]
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {![regexp {^violation type: \S} $line]} {
            error "unreadable routing report line '$line'"
        }
        set bbox 0
        incr index
        while {$index < [llength $lines] && ![regexp {^violation type:} [lindex $lines $index]]} {
            set detail [lindex $lines $index]
            if {[regexp {^\s+bbox = \(} $detail]} {
                incr bbox
            } elseif {![regexp {^\s+(srcs|congestion information|comment):} $detail]} {
                error "unreadable routing report line '$detail'"
            }
            incr index
        }
        if {$bbox != 1} {
            error "routing violation [expr {$entries + 1}] has $bbox boxes"
        }
        incr entries
    }
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "the routing log gives no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $entries} {
        error "the routing log ends at $last violations but its report lists $entries"
    }
    return $entries
}

# The constraints as read back must carry the 5 % derate, early and late.
proc ::awahold::trimflow::derate_applied {sdc} {
    set found {}
    foreach line [split $sdc "\n"] {
        if {[regexp {^set_timing_derate\s+(.*)$} [string trim $line] -> options]} {
            if {[regexp {^-(early|late)\s+(\S+)$} $options -> side value] && [is_decimal $value]} {
                dict set found $side $value
            } else {
                error "unexpected derate '$options'"
            }
        }
    }
    foreach {side value} {early 0.95 late 1.05} {
        if {![dict exists $found $side] || abs([dict get $found $side] - $value) > 1e-6} {
            error "no $side derate of $value"
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc ::awahold::trimflow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        fail "[lindex $command 0] failed, see $log: [lindex [split $message \n] 0]"
    }
}

proc ::awahold::trimflow::main {} {
    set root [pwd]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set flow [setting FLOW_HOME]
    set pdk [setting PDK_ROOT]
    set config [file join $root flow trim config.mk]
    set constraints [file join $root flow trim awahold_trim.sdc]
    set sta [file join $root flow trim sta.tcl]
    foreach path [list $config $constraints $sta [file join $flow Makefile]] {
        if {![file readable $path]} {
            fail "no file $path"
        }
    }

    # The flow's make must not join the jobserver of a make that called signoff.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    # flow, two threads
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work
    set start [clock milliseconds]
    run [list make -C $flow DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2] \
        [file join $folder flow.log]
    puts [format "flow wall time %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    set design ihp-sg13g2/awahold_trim/base
    set results [file join $work results $design]
    set odb [file join $results 6_final.odb]
    if {![file readable $odb]} {
        fail "the flow left no $odb"
    }
    if {[catch {route_violations \
            [read_text [file join $work reports $design 5_route_drc.rpt]] \
            [read_text [file join $work logs $design 5_2_route.log]]} violations]} {
        fail "routing: $violations"
    }

    # The kit's reference extraction rules are nominal. Its open rule sets
    # spread by about 12 % each way (total capacitance of this block: +11.4 %
    # at max and -12.0 % at min), so wires are scaled by that at each corner.
    set libs [file join $flow platforms ihp-sg13g2 lib]
    set rules [file join $pdk ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules]
    set corners [list \
        slow [file join $libs sg13g2_stdcell_slow_1p08V_125C.lib] 1.12 \
        fast [file join $libs sg13g2_stdcell_fast_1p32V_m40C.lib] 0.88]
    set setup {}
    set hold {}
    foreach {corner lib scale} $corners {
        foreach path [list $lib $rules] {
            if {![file readable $path]} {
                fail "no file $path"
            }
        }
        set out [file join $folder sta_$corner]
        set ::env(TRIM_ODB) $odb
        set ::env(TRIM_LIB) $lib
        set ::env(TRIM_RULES) $rules
        set ::env(TRIM_RC_SCALE) $scale
        set ::env(TRIM_SDC) $constraints
        set ::env(TRIM_OUT) $out
        run [list openroad -no_init -threads 2 -exit $sta] $out.log
        if {[catch {
            derate_applied [read_text $out.sdc]
            set check [string trim [read_text $out.check.rpt]]
            if {$check ne ""} {
                error "check_setup: [lindex [split $check \n] 0]"
            }
            set corner_setup [worst_slack [read_text $out.setup.rpt]]
            set corner_hold [worst_slack [read_text $out.hold.rpt]]
        } message]} {
            fail "$corner corner: $message"
        }
        puts [format "%s corner: setup %.4f ns, hold %.4f ns" $corner $corner_setup $corner_hold]
        lappend setup $corner_setup
        lappend hold $corner_hold
    }

    puts [format "setup_slack_ns = %.4f" [worse {*}$setup]]
    puts [format "hold_slack_ns = %.4f" [worse {*}$hold]]
    puts "route_violations = $violations"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::awahold::trimflow::main
}
