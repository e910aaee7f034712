# ==============================================================================
# trimflow.test : report parsing of the trim flow bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases trimflow]
source [file join $root tools trimflow_bench.tcl]
namespace import ::awahold::trimflow::*

proc case {name} {
    return [::awahold::trimflow::read_text [file join $::cases $name]]
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

test slack-worst-second {the worse of two path groups, listed second} -body {
    worst_slack [case setup_worst_second.rpt]
} -result 0.1024

test slack-worst-first {a violated path listed first stays negative} -body {
    worst_slack [case setup_violated_first.rpt]
} -result -0.317

test slack-hold-negative {a single violated hold path keeps its sign} -body {
    worst_slack [case hold_violated.rpt]
} -result -0.042

test slack-no-paths {a report with no timed path fails} -body {
    worst_slack [case no_paths.rpt]
} -returnCodes error -match glob -result {*no timed path*}

test slack-cut {a report cut inside a path fails} -body {
    worst_slack [case cut.rpt]
} -returnCodes error -match glob -result {*2 paths but 1 slack*}

test slack-garbled {an unreadable slack value fails} -body {
    worst_slack [case garbled_slack.rpt]
} -returnCodes error -match glob -result {*not a number*}

test slack-verdict {a negative slack marked as met fails} -body {
    worst_slack [case verdict_disagrees.rpt]
} -returnCodes error -match glob -result {*disagrees*}

test slack-empty {an empty report fails} -body {
    worst_slack ""
} -returnCodes error -match glob -result {*no slack*}

test slack-missing {a missing report fails} -body {
    case absent.rpt
} -returnCodes error -match glob -result {no report at *}

# ------------------------------------------------------------------------------
# Worse of two corners
# ------------------------------------------------------------------------------

test corners-slow-worse {slow corner worse, given first} -body {
    worse 0.1024 0.8794
} -result 0.1024

test corners-fast-worse {fast corner worse, given second} -body {
    worse 0.8794 -0.042
} -result -0.042

test corners-both-orders {the same pair in both orders} -body {
    list [worse -0.317 0.0878] [worse 0.0878 -0.317]
} -result {-0.317 -0.317}

test corners-garbled {a corner without a number fails} -body {
    worse 0.1024 nan
} -returnCodes error -match glob -result {*not a number*}

test corners-none {no corner at all fails} -body {
    worse
} -returnCodes error -result {no slack to compare}

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

test route-clean {an empty report and a log ending at zero} -body {
    route_violations [case route_clean_drc.rpt] [case route_clean.log]
} -result 0

test route-two {two listed violations} -body {
    route_violations [case route_two_drc.rpt] [case route_two.log]
} -result 2

test route-mismatch {a report that disagrees with the log fails} -body {
    route_violations [case route_two_drc.rpt] [case route_clean.log]
} -returnCodes error -match glob -result {*ends at 0 violations but its report lists 2*}

test route-no-count {a log without the router's count fails} -body {
    route_violations [case route_clean_drc.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result {*no count of violations*}

test route-garbled {an unreadable report line fails} -body {
    route_violations [case route_garbled_drc.rpt] [case route_two.log]
} -returnCodes error -match glob -result {*unreadable routing report line*}

test route-missing {a missing report fails} -body {
    case absent_drc.rpt
} -returnCodes error -match glob -result {no report at *}

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

test derate-both {early and late derates of 5 %} -body {
    derate_applied [case derate_both.sdc]
} -result 1

test derate-no-late {no late derate fails} -body {
    derate_applied [case derate_no_late.sdc]
} -returnCodes error -result {no late derate of 1.05}

test derate-half {a late derate of 2.5 % fails} -body {
    derate_applied [case derate_late_half.sdc]
} -returnCodes error -result {no late derate of 1.05}

cleanupTests
