# ==============================================================================
# bench_run.test : settings and ngspice log checks shared by the benches
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools bench_run.tcl]
namespace import ::awahold::bench::*

# A setting or a check that fails ends the bench with a message on stderr and
# exit status 1, so those cases run in a child tclsh.
proc bench_child {script {variables {}}} {
    set child [makeFile [join [list \
        "source [list [file join $::root tools bench_run.tcl]]" \
        "namespace import ::awahold::bench::*" \
        "set ::awahold::bench::name probe" \
        $script] \n] child.tcl]
    set assignments {}
    foreach {key value} $variables {
        lappend assignments $key=$value
    }
    set status [catch {exec env {*}$assignments [info nameofexecutable] $child} output]
    return [list $status [string trim $output]]
}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test log-error-none {a clean log has no error line} -body {
    log_error "Circuit: x\nDoing analysis at TEMP = 27.000000\nTotal analysis time (seconds) = 12.5"
} -result {}

test log-error-first {the first error line is returned} -body {
    log_error "Circuit: x\n  Error: unknown subckt awahold_sa\nerror: second"
} -result {Error: unknown subckt awahold_sa}

test seconds-one {one analysis time} -body {
    analysis_seconds "Total analysis time (seconds) = 314.6\n"
} -result 314.6

test seconds-sum {two analyses add up, in either order of size} -body {
    list [analysis_seconds "Total analysis time (seconds) = 20.5\nx\nTotal analysis time (seconds) = 3.25"] \
         [analysis_seconds "Total analysis time (seconds) = 3.25\nx\nTotal analysis time (seconds) = 20.5"]
} -result {23.75 23.75}

test seconds-none {a log without an analysis time gives nothing, not zero} -body {
    analysis_seconds "Circuit: x\nTotal elapsed time (seconds) = 1.0"
} -result {}

test setting-trimmed {a setting comes back without its blanks} -body {
    bench_child {puts [setting AWAHOLD_PROBE]} {AWAHOLD_PROBE " 1.08 "}
} -result {0 1.08}

test number-setting {a number setting comes back} -body {
    bench_child {puts [number_setting AWAHOLD_PROBE]} {AWAHOLD_PROBE -1.5e-3}
} -result {0 -1.5e-3}

test spiceinit-lines {the start-up file sets one thread and the four models} -body {
    set folder [makeDirectory spiceinit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /kit
    write_spiceinit $folder
    set ::env(PDK_ROOT) $saved
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    removeDirectory spiceinit
    string trim $text
} -result "set num_threads=1\nosdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'\nosdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'\nosdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'\nosdi '/kit/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'"

# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

test setting-missing {a missing setting fails the bench} -body {
    bench_child {puts [setting AWAHOLD_PROBE_ABSENT]}
} -result {1 {probe: AWAHOLD_PROBE_ABSENT is not set}}

test setting-empty {an empty setting fails the bench} -body {
    bench_child {puts [setting AWAHOLD_PROBE]} {AWAHOLD_PROBE "  "}
} -result {1 {probe: AWAHOLD_PROBE is not set}}

test number-garbled {a setting that is no number fails the bench} -body {
    bench_child {puts [number_setting AWAHOLD_PROBE]} {AWAHOLD_PROBE 1.2V}
} -result {1 {probe: AWAHOLD_PROBE '1.2V' is not a number}}

test run-missing-deck {a deck that ngspice cannot read fails the bench} -body {
    set folder [makeDirectory rundeck]
    lassign [bench_child "cd [list $folder]; run_ngspice none.sp none.log"] status output
    removeDirectory rundeck
    list $status [string match "probe: ngspice on none.sp:*" $output]
} -result {1 1}

cleanupTests
