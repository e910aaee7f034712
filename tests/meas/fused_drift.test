# ==============================================================================
# fused_drift.test : fused code tables and the drift fit
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root tools awahold_meas.tcl]
namespace import ::awahold::meas::*

# ------------------------------------------------------------------------------
# Fused code tables
# ------------------------------------------------------------------------------
# Three columns; column 1 has side 1, code 37.

proc fused_text {args} {
    set rows [dict merge {
        0 "fused 0 0.0052 0 0 12 0.0003 0 0.0011 0"
        1 "fused 1 -0.0081 0 1 37 -0.0002 0 -0.0019 0"
        2 "fused 2 0.0007 0 0 1 0.0001 0 0.0002 0"
    } $args]
    return [join [dict values $rows] \n]
}

proc fused_file {text} {
    return [makeFile $text fused_table.txt]
}

test fused-known {a table's columns, codes and trip points} -body {
    set table [fused_columns [fused_file [fused_text]] 3]
    list [dict get $table 1 side] [dict get $table 1 magnitude] [dict get $table 1 pre] \
         [dict get $table 1 post] [dict get $table 1 trip] [dict get $table 0 trip]
} -result {1 37 -0.0081 -0.0002 -0.0019 0.0011}

test fused-missing {no table fails} -body {
    fused_columns [file join [temporaryDirectory] none.txt] 3
} -returnCodes error -match glob -result {no fused code table at *}

test fused-short {a column missing fails} -body {
    fused_columns [fused_file [join [lrange [split [fused_text] \n] 0 1] \n]] 3
} -returnCodes error -match glob -result {*holds 2 columns, not 3}

test fused-repeated {a column twice fails} -body {
    fused_columns [fused_file [fused_text 2 "fused 1 0.0007 0 0 1 0.0001 0 0.0002 0"]] 3
} -returnCodes error -match glob -result {*bad or repeated column*}

test fused-garbled {a field that is no number fails} -body {
    fused_columns [fused_file [fused_text 2 "fused 2 0.0007 0 0 1 nan 0 0.0002 0"]] 3
} -returnCodes error -match glob -result {*unreadable line*}

test fused-short-line {a line with a field missing fails} -body {
    fused_columns [fused_file [fused_text 2 "fused 2 0.0007 0 0 1 0.0001 0 0.0002"]] 3
} -returnCodes error -match glob -result {*unreadable line*}

test fused-edge {a residual at the edge of its span fails} -body {
    fused_columns [fused_file [fused_text 0 "fused 0 0.0052 0 0 12 0.0003 0 0.016 1"]] 3
} -returnCodes error -match glob -result {*column 0 lies at the edge of its span}

test fused-code-range {a magnitude above 127 fails} -body {
    fused_columns [fused_file [fused_text 0 "fused 0 0.0052 0 0 128 0.0003 0 0.0011 0"]] 3
} -returnCodes error -match glob -result {*code out of range*}

test fused-side-range {a side other than 0 or 1 fails} -body {
    fused_columns [fused_file [fused_text 0 "fused 0 0.0052 0 2 12 0.0003 0 0.0011 0"]] 3
} -returnCodes error -match glob -result {*code out of range*}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

proc rounded {fit keys} {
    set out {}
    foreach key $keys {
        set value [dict get $fit $key]
        lappend out [expr {abs($value) < 1e-12 ? 0 : [format %.6g $value]}]
    }
    return $out
}

test line-known {a straight line comes back exactly} -body {
    rounded [line_fit {{-2 -0.1} {0 0.3} {1 0.5} {4 1.1}}] {slope intercept rms count}
} -result {0.2 0.3 0 4}

test line-scatter {the rms of what the line leaves} -body {
    rounded [line_fit {{0 1} {1 0} {2 1} {3 0}}] {slope intercept rms}
} -result {-0.2 0.8 0.447214}

test drift-known {|residual| against |offset|, signs dropped} -body {
    rounded [drift_fit {{0.004 -0.0013} {-0.008 0.0021} {0.012 -0.0029} {-0.002 0.0009}}] \
        {slope intercept rms worst count}
} -result {0.2 0.0005 0 0.0029 4}

test drift-worst-first {the worst residual first} -body {
    dict get [drift_fit {{0.012 -0.0029} {-0.008 0.0021} {0.004 -0.0013}}] worst
} -result 0.0029

test drift-worst-last {the worst residual last} -body {
    dict get [drift_fit {{0.004 -0.0013} {-0.008 0.0021} {0.001 0.0035}}] worst
} -result 0.0035

test drift-too-few {two points fail} -body {
    drift_fit {{0.004 0.001} {0.008 0.002}}
} -returnCodes error -result {2 points are too few for a fit}

test drift-alike {offsets all of one size fail} -body {
    drift_fit {{0.004 0.001} {-0.004 0.002} {0.004 0.003}}
} -returnCodes error -result {the x values are all alike, no slope can be fitted}

test drift-garbled {a point that is no number fails} -body {
    drift_fit {{0.004 0.001} {0.008 x} {0.012 0.003}}
} -returnCodes error -result {unreadable point '0.008 x'}

test line-garbled {a point of one value fails} -body {
    line_fit {{0 1} {1} {2 1}}
} -returnCodes error -result {unreadable point '1'}

cleanupTests
