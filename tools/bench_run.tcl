# ==============================================================================
# bench_run.tcl : settings, ngspice start-up and run checks shared by the benches
# ==============================================================================
# The command benches (wake, trimrange, fused, model, trimflow) source this file, set
# ::awahold::bench::name to the word that starts their messages, and import
# its procedures.

namespace eval ::awahold::bench {
    namespace export fail setting number_setting write_spiceinit run_ngspice \
        log_error analysis_seconds
    variable name bench
}

proc ::awahold::bench::fail {text} {
    variable name
    puts stderr "$name: $text"
    exit 1
}

# A setting that signoff passes in the environment; an empty one is missing.
proc ::awahold::bench::setting {variable} {
    if {![info exists ::env($variable)] || [string trim $::env($variable)] eq ""} {
        fail "$variable is not set"
    }
    return [string trim $::env($variable)]
}

proc ::awahold::bench::number_setting {variable} {
    set value [setting $variable]
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$variable '$value' is not a number"
    }
    return $value
}

# One thread a run, and the kit's compact models through OSDI.
proc ::awahold::bench::write_spiceinit {folder} {
    set osdi [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi '[file join $osdi $model]'"
    }
    close $channel
}

# The first line of an ngspice log that reports an error, or "" for none.
proc ::awahold::bench::log_error {text} {
    if {[regexp -line {^\s*[Ee]rror.*$} $text line]} {
        return [string trim $line]
    }
    return ""
}

# ngspice's analysis time in seconds, summed over the analyses of a log;
# "" where the log prints none.
proc ::awahold::bench::analysis_seconds {text} {
    set total ""
    foreach {match seconds} [regexp -all -inline -line \
                                 {Total analysis time \(seconds\) = ([0-9.]+)} $text] {
        set total [expr {($total eq "" ? 0.0 : $total) + $seconds}]
    }
    return $total
}

# Runs ngspice in batch on a deck in the current folder, writes its log and
# returns the log's text. A failed run or an error line in the log fails the
# bench.
proc ::awahold::bench::run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice on $deck: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set line [log_error $text]
    if {$line ne ""} {
        fail "ngspice on $deck: $line"
    }
    return $text
}
