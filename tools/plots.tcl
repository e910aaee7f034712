#!/usr/bin/env tclsh
# ==============================================================================
# plots.tcl : datasheet curves from bench output and records
# ==============================================================================
# Reads a signoff output folder (the one holding spec/) and the records in
# runs/, writes the curves' data to build/plots/ and draws them with gnuplot
# into doc/plots/. A curve whose data is missing or unreadable stops the
# script with an error.
#
#   tclsh tools/plots.tcl [SIGNOFF_FOLDER] [OUTPUT_FOLDER]

namespace eval ::awahold::plots {
    namespace export named_figures table_rows histogram
}

# "name = number" lines of a bench's log
proc ::awahold::plots::named_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# rows of a whitespace table below its header line, as dicts; "-" stays "-"
proc ::awahold::plots::table_rows {text header_first} {
    set rows {}
    set columns {}
    foreach line [split $text "\n"] {
        if {[string match "#*" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$columns eq ""} {
            if {[lindex $words 0] eq $header_first} {
                set columns $words
            }
            continue
        }
        if {[llength $words] == 0} {
            break
        }
        set row [dict create]
        foreach name $columns value [lrange $words 0 [expr {[llength $columns] - 1}]] {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {$columns eq ""} {
        error "no table headed '$header_first'"
    }
    return $rows
}

# counts of VALUES in bins of WIDTH centred on multiples of WIDTH
proc ::awahold::plots::histogram {values width} {
    if {$width <= 0} {
        error "bin width $width"
    }
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(round($value / $width))}]
        dict incr counts $bin
    }
    set lines {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend lines [list [expr {$bin * $width}] [dict get $counts $bin]]
    }
    return $lines
}

if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set source [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/awahold"}]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/plots"}]
set work [file join build plots]
file mkdir $work $output

proc fail {text} {
    puts stderr "plots: $text"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc gnuplot {name script} {
    global work output
    set path [file join $work $name.gp]
    spit $path [concat [list \
        "set terminal pngcairo size 640,400 font 'sans,10'" \
        "set output '[file join $output $name.png]'" \
        "set grid lc rgb '#dddddd'" \
        "set key top right"] $script]
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot on $name: $message"
    }
    puts "wrote [file join $output $name.png]"
}

# one data block a series; returns the plot clauses
proc series_file {series path} {
    set blocks {}
    set plot {}
    set index 0
    dict for {name points} $series {
        lappend blocks {*}$points "" ""
        lappend plot "'$path' index $index using 1:2 with linespoints title '$name'"
        incr index
    }
    spit $path $blocks
    return $plot
}

namespace import ::awahold::plots::*

# ------------------------------------------------------------------------------
# Butterfly and failure boundary, hold at 0.5 V, sf 85 C
# ------------------------------------------------------------------------------

set folder [file join $source spec holdfail sf_temp_85]
set curve {}
set started 0
foreach line [split [slurp [file join $folder butterfly.dat]] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3} {
        continue
    }
    if {![string is double -strict [lindex $words 0]]} {
        continue
    }
    lassign $words drive left right
    if {$drive >= 0.0 && $drive <= 0.5} {
        lappend curve [format "%.6f %.6f %.6f" [expr {1e3 * $drive}] [expr {1e3 * $left}] [expr {1e3 * $right}]]
    }
}
if {[llength $curve] < 20} {
    fail "butterfly.dat in $folder holds [llength $curve] points on the rail"
}
spit [file join $work butterfly.dat] $curve

set bound {}
set inside 0
foreach line [split [slurp [file join $folder holdfail.txt]] "\n"] {
    if {[string match "boundary (dv1 g1 g0, mV):*" $line]} {
        set inside 1
        continue
    }
    if {$inside} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            break
        }
        lassign $words x g1 g0
        if {[string is double -strict $g1] && [string is double -strict $g0] && abs($x) <= 150.0} {
            lappend bound "$x $g1 $g0"
        }
    }
}
if {[llength $bound] < 10} {
    fail "holdfail.txt in $folder holds [llength $bound] finite boundary points"
}
spit [file join $work boundary.dat] $bound

gnuplot butterfly [list \
    "set multiplot layout 1,2" \
    "set size ratio -1" \
    "set title 'Butterfly, sf 85 C, VRET 0.5 V'" \
    "set xlabel 'V(Q), mV'" \
    "set ylabel 'V(QB), mV'" \
    "set xrange \[0:500\]" \
    "set yrange \[0:500\]" \
    "plot '[file join $work butterfly.dat]' using 1:2 with lines lw 2 title 'left half', \\" \
    "     '' using 3:1 with lines lw 2 title 'right half'" \
    "set size noratio" \
    "set title 'Failure boundary'" \
    "set xlabel 'dV1, mV'" \
    "set ylabel 'dV2, mV'" \
    "set autoscale" \
    "set key bottom right" \
    "plot '[file join $work boundary.dat]' using 1:2 with lines lw 2 title 'state 1 lost above', \\" \
    "     '' using 1:3 with lines lw 2 title 'state 0 lost below'" \
    "unset multiplot"]

# ------------------------------------------------------------------------------
# Hold failure against VRET
# ------------------------------------------------------------------------------

set rows [table_rows [slurp runs/pfail_vret.txt] corner]
set series {}
foreach row $rows {
    set ppm [dict get $row pfail_ppm]
    if {$ppm eq "-"} {
        continue
    }
    if {![string is double -strict $ppm] || $ppm <= 0} {
        fail "runs/pfail_vret.txt: pfail_ppm '$ppm'"
    }
    dict lappend series "[dict get $row corner] [dict get $row temp_c] C" \
        "[dict get $row vret_mv] [expr {log10($ppm)}]"
}
if {[dict size $series] == 0} {
    fail "runs/pfail_vret.txt holds no point"
}
set plot [series_file $series [file join $work pfail_vret.dat]]
gnuplot pfail_vret [list \
    "set title 'Hold failure probability against VRET'" \
    "set xlabel 'VRET, mV'" \
    "set ylabel 'log10 P_{fail}, ppm'" \
    "set key outside right" \
    "set yrange \[-40:7\]" \
    "set arrow from graph 0, first 0 to graph 1, first 0 nohead dt 2 lc rgb 'red'" \
    "set label '1 ppm' at graph 0.02, first 1.5 tc rgb 'red'" \
    "plot [join $plot {, }]"]

# ------------------------------------------------------------------------------
# Access time over the corners, transistors and model
# ------------------------------------------------------------------------------

set points {}
set position 0
foreach corner {tt ss ff sf fs} {
    set log [file join $source spec model $corner command.log]
    set figures [named_figures [slurp $log]]
    foreach name {t_access_spice_ns t_access_model_ns} {
        if {![dict exists $figures $name]} {
            fail "$log prints no $name"
        }
    }
    lappend points "$position $corner [dict get $figures t_access_spice_ns] [dict get $figures t_access_model_ns]"
    incr position
}
spit [file join $work access.dat] $points
gnuplot access_corners [list \
    "set title 'Access time over the corners'" \
    "set ylabel 't_{access}, ns'" \
    "set yrange \[0:4.5\]" \
    "set xrange \[-0.5:4.5\]" \
    "set style data histogram" \
    "set boxwidth 0.35" \
    "set style fill solid 0.6" \
    "set arrow from graph 0, first 4 to graph 1, first 4 nohead dt 2 lc rgb 'red'" \
    "plot '[file join $work access.dat]' using (\$1-0.18):3:xtic(2) with boxes title 'transistors', \\" \
    "     '' using (\$1+0.18):4 with boxes title 'model'"]

# ------------------------------------------------------------------------------
# Offset before and after trim, extracted amplifiers
# ------------------------------------------------------------------------------

set before {}
set after {}
set tables [lsort [glob -nocomplain [file join $source spec trim * trim_table.txt]]]
if {[llength $tables] == 0} {
    fail "no trim_table.txt under [file join $source spec trim]"
}
foreach path $tables {
    foreach line [split [slurp $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [string is integer -strict [lindex $words 0]]} {
            lassign $words column pre post
            if {![string is double -strict $pre] || ![string is double -strict $post]} {
                fail "$path: '$line'"
            }
            lappend before [expr {1e3 * $pre}]
            lappend after [expr {1e3 * $post}]
        }
    }
}
set lines {}
foreach pair [histogram $before 1.0] {
    lappend lines [join $pair " "]
}
lappend lines "" ""
foreach pair [histogram $after 0.125] {
    lappend lines [join $pair " "]
}
spit [file join $work offset.dat] $lines
gnuplot offset_trim [list \
    "set multiplot layout 1,2" \
    "set title 'Before trim ([llength $before] columns)'" \
    "set xlabel 'offset, mV'" \
    "set ylabel 'columns'" \
    "set style fill solid 0.6" \
    "set boxwidth 0.9" \
    "plot '[file join $work offset.dat]' index 0 using 1:2 with boxes notitle" \
    "set title 'After trim'" \
    "set boxwidth 0.11" \
    "set xrange \[-1.6:1.6\]" \
    "set arrow from -1.5, graph 0 to -1.5, graph 1 nohead dt 2 lc rgb 'red'" \
    "set arrow from 1.5, graph 0 to 1.5, graph 1 nohead dt 2 lc rgb 'red'" \
    "plot '[file join $work offset.dat]' index 1 using 1:2 with boxes notitle" \
    "unset multiplot"]

# ------------------------------------------------------------------------------
# Held array current against temperature
# ------------------------------------------------------------------------------

set rows [table_rows [slurp runs/hold_leakage_temp.txt] corner]
set series {}
foreach row $rows {
    set current [dict get $row i_array_na]
    if {![string is double -strict $current] || $current <= 0} {
        fail "runs/hold_leakage_temp.txt: i_array_na '$current'"
    }
    dict lappend series [dict get $row corner] "[dict get $row temp_c] $current"
}
set plot [series_file $series [file join $work leakage.dat]]
gnuplot leakage_temp [list \
    "set title 'Held array current at VRET 0.5 V'" \
    "set xlabel 'temperature, C'" \
    "set ylabel 'current, nA'" \
    "set logscale y" \
    "set key bottom right" \
    "set yrange \[0.005:400\]" \
    "set arrow from graph 0, first 150 to graph 1, first 150 nohead dt 2 lc rgb 'red'" \
    "set label 'hold leakage limit, whole macro at ff 85 C' at graph 0.35, first 210 tc rgb 'red'" \
    "plot [join $plot {, }]"]
