# ==============================================================================
# plots.test : readers and bins of the datasheet curves
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools plots.tcl]
namespace import ::awahold::plots::*

test figures-known {named numbers, other lines ignored} -body {
    set figures [named_figures "x = 1.5\nnote: y = 2\nt_access_ns = -0.25\nname = abc\n"]
    list [dict get $figures x] [dict get $figures t_access_ns] [dict exists $figures name]
} -result {1.5 -0.25 0}

test rows-known {rows below the header, dash kept} -body {
    set rows [table_rows "# made by\ncorner  temp_c  pfail_ppm\ntt 0 1e-3\nss 85 -\n\nworst: x\n" corner]
    list [llength $rows] [dict get [lindex $rows 0] pfail_ppm] [dict get [lindex $rows 1] pfail_ppm]
} -result {2 1e-3 -}

test rows-no-header {a table without its header fails} -body {
    table_rows "tt 0 1e-3\n" corner
} -returnCodes error -result {no table headed 'corner'}

test histogram-known {bins centred on multiples of the width, both signs} -body {
    histogram {0.1 -0.1 0.9 -1.2 1.4 2.6} 1.0
} -result {{-1.0 1} {0.0 2} {1.0 2} {3.0 1}}

test histogram-order {the same bins in the other order} -body {
    histogram [lreverse {0.1 -0.1 0.9 -1.2 1.4 2.6}] 1.0
} -result {{-1.0 1} {0.0 2} {1.0 2} {3.0 1}}

test histogram-width {a zero width fails} -body {
    histogram {1 2} 0
} -returnCodes error -result {bin width 0}

cleanupTests
