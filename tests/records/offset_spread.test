# ==============================================================================
# offset_spread.test : statistics of the model columns' offset record
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools offset_spread.tcl]
namespace import ::awahold::spread::*

set sample {
    {0 1.0 0.5 -2}
    {1 -1.0 -2.0 3}
    {2 3.0 0.1 -10}
    {3 -3.0 0.0 10}
}

test statistics-known {sigma, worst residual with its sign lost, counts} -body {
    set figures [statistics $sample 1.5 2.5]
    list [format %.4f [dict get $figures sigma_before]] [format %.4f [dict get $figures worst_after]] \
        [dict get $figures missed] [dict get $figures outside_range] [dict get $figures count]
} -result {2.5820 2.0000 1 2 4}

test statistics-order {the same figures in the other order} -body {
    set figures [statistics [lreverse $sample] 1.5 2.5]
    list [format %.4f [dict get $figures sigma_before]] [format %.4f [dict get $figures worst_after]] \
        [dict get $figures missed]
} -result {2.5820 2.0000 1}

test statistics-worst-positive {a larger positive residual is the worst} -body {
    format %.4f [dict get [statistics {{0 0 -0.4 0} {1 0 0.9 0}} 1.5 2.5] worst_after]
} -result 0.9000

test statistics-too-few {one column has no sigma} -body {
    statistics {{0 1.0 0.5 1}} 1.5 2.5
} -returnCodes error -match glob -result {too few columns*}

test read-known {column lines and their count} -body {
    read_columns "column 0 1.5 -0.25 -4\ncolumn 1 -2 0.5 7\ncolumns 2\nx.sv:9: \$finish called at 5 (1ps)\n" 2
} -result {{0 1.5 -0.25 -4} {1 -2 0.5 7}}

test read-garbled {an unknown line fails} -body {
    read_columns "column 0 1.5 -0.25 -4\nerror: done 0 after the search\ncolumns 1\n" 1
} -returnCodes error -match glob -result {unparsed line*}

test read-not-number {a garbled number fails} -body {
    read_columns "column 0 1.5x -0.25 -4\ncolumns 1\n" 1
} -returnCodes error -match glob -result {not a number*}

test read-short {fewer lines than columns fails} -body {
    read_columns "column 0 1.5 -0.25 -4\ncolumns 2\n" 2
} -returnCodes error -match glob -result {1 column lines*}

test read-empty {no output fails} -body {
    read_columns "" 16
} -returnCodes error -match glob -result {0 column lines*}

cleanupTests
