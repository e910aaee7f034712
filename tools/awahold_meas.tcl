# ==============================================================================
# awahold_meas.tcl : waveform measurements for the macro benches
# ==============================================================================

namespace eval ::awahold::meas {
    namespace export read_table column crossings value_at window_mean window_min \
        scoreboard access_times retention_settle wake_figures smallest_split trim_figures \
        settled_level pattern_reads wake_time first_access window_max trim_decisions

    # The trim code is a side bit and seven magnitude bits, so the largest
    # magnitude is 127.
    variable magnitude_max 127
}

# Decimal numbers only: Tcl's own test takes NaN and Inf.
proc ::awahold::meas::is_decimal {value} {
    return [regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# ------------------------------------------------------------------------------
# Tables written by ngspice wrdata (wr_singlescale, wr_vecnames)
# ------------------------------------------------------------------------------

proc ::awahold::meas::read_table {path} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows of data"
    }
    set names {}
    foreach name [string tolower [string trim [lindex $lines 0]]] {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path has no header line starting with time"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [string trim $line]
        if {[llength $values] != $width} {
            error "$path line $row has [llength $values] fields, not $width"
        }
        set index 0
        foreach value $values {
            if {![is_decimal $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    set times [dict get $table time]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] < [lindex $times [expr {$i - 1}]]} {
            error "$path: time runs backwards at row [expr {$i + 1}]"
        }
    }
    return $table
}

proc ::awahold::meas::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "the waveform table has no column $name"
    }
    return [dict get $table $key]
}

# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

# Times at which values cross level in direction rise or fall, interpolated.
proc ::awahold::meas::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up   [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set share [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc ::awahold::meas::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time $time lies outside the waveform ($first to $last)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean of a waveform over [from, to], by the trapezoid rule on its own points.
proc ::awahold::meas::window_mean {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set edges [list $from [value_at $times $values $from]]
    set area 0.0
    set last_time $from
    set last_value [lindex $edges 1]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set end_value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($end_value + $last_value) * ($to - $last_time)}]
    return [expr {$area / ($to - $from)}]
}

proc ::awahold::meas::window_min {times values from to} {
    set lowest [value_at $times $values $from]
    foreach time $times value $values {
        if {$time > $from && $time < $to && $value < $lowest} {
            set lowest $value
        }
    }
    return [expr {min($lowest, [value_at $times $values $to])}]
}

proc ::awahold::meas::window_max {times values from to} {
    set negated {}
    foreach value $values {
        lappend negated [expr {-$value}]
    }
    return [expr {-[window_min $times $negated $from $to]}]
}

# ------------------------------------------------------------------------------
# Clock edges and their samples
# ------------------------------------------------------------------------------
# Every rising CLK edge through half the logic level, each with the time its
# result is sampled: the next rising edge, or one period later for the last.

proc ::awahold::meas::clock_samples {table} {
    set times [column $table time]
    set level [expr {0.5 * [lindex [column $table vio] end]}]
    set edges [crossings $times [column $table clk] $level rise]
    if {[llength $edges] < 2} {
        error "the clock has fewer than two rising edges"
    }
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    set pairs {}
    foreach edge $edges next [lrange $edges 1 end] {
        lappend pairs $edge [expr {$next eq "" ? $edge + $period : $next}]
    }
    return [dict create times $times level $level pairs $pairs]
}

# Logic values of pins prefix0 to prefix(count - 1) at a time, bit 0 first,
# and the word they spell.
proc ::awahold::meas::pin_levels {table times level prefix count time} {
    set values {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend values [expr {[value_at $times [column $table $prefix$bit] $time] > $level}]
    }
    return $values
}

proc ::awahold::meas::pin_word {table times level prefix count time} {
    set word 0
    set bit 0
    foreach value [pin_levels $table $times $level $prefix $count $time] {
        incr word [expr {$value << $bit}]
        incr bit
    }
    return $word
}

# ------------------------------------------------------------------------------
# Trim mode
# ------------------------------------------------------------------------------
# Every rising CLK edge with TRIM_EN high is a decision of all columns on
# shorted bitlines. With the whole magnitude of the trim bank on one side, Q
# must read the inverse of the side bit (side 0 moves the trip point below
# zero, so Q reads 1), sampled at the next rising edge (or one period later
# for the last edge). side names the column of the side bit.

proc ::awahold::meas::trim_decisions {table side {bits 16}} {
    set clock [clock_samples $table]
    set times [dict get $clock times]
    set level [dict get $clock level]
    set decisions_ok 0
    set decisions 0
    foreach {edge sample} [dict get $clock pairs] {
        if {[value_at $times [column $table trim_en] $edge] < $level} {
            continue
        }
        if {$sample > [lindex $times end]} {
            error "the decision at [format %.3g $edge] s ends after the waveform"
        }
        set side_bit [expr {[value_at $times [column $table $side] $edge] > $level}]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set read [expr {[value_at $times [column $table q$bit] $sample] > $level}]
            incr decisions
            if {$read != $side_bit} {
                incr decisions_ok
            }
        }
    }
    return [dict create decisions_ok $decisions_ok decisions $decisions]
}

# ------------------------------------------------------------------------------
# Macro scoreboard
# ------------------------------------------------------------------------------
# The table holds the macro's pins as the bench names them (clk ce we a0..a3,
# d0..d15, q0..q15, ret) and vio, the logic level of the drivers. Every rising
# CLK edge with CE high is a write or a read, decoded from the pins; each read
# is compared with the last data written to its word, sampled on Q at the next
# rising edge (or one period later for the last read). options: bits, words,
# splits (list of {bl blb} column pairs), sae, vdda, vret.

proc ::awahold::meas::scoreboard {table args} {
    set options [dict merge {bits 16 address_bits 4 splits {} sae "" vdda "" vret ""} $args]
    set bits [dict get $options bits]
    set address_bits [dict get $options address_bits]

    set times [column $table time]
    set vio [column $table vio]
    set level [expr {0.5 * [lindex $vio end]}]
    set clock [column $table clk]
    set edges [crossings $times $clock $level rise]
    if {[llength $edges] < 2} {
        error "the clock has fewer than two rising edges"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    foreach edge [lrange $edges 1 end] previous [lrange $edges 0 end-1] {
        set period [expr {min($period, $edge - $previous)}]
    }

    set memory [dict create]
    set bits_ok 0
    set bits_read 0
    set reads 0
    set writes 0
    set split_min ""
    set split_max ""
    set vdda_min ""
    set end_time [lindex $times end]

    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        set edge [lindex $edges $index]
        if {[value_at $times [column $table ce] $edge] < $level} {
            continue
        }
        set address [pin_word $table $times $level a $address_bits $edge]
        set next_edge [expr {$index + 1 < $count ? [lindex $edges [expr {$index + 1}]] : $edge + $period}]
        if {[dict get $options vdda] ne ""} {
            set stop [expr {min($next_edge, $end_time)}]
            set low [window_min $times [column $table [dict get $options vdda]] $edge $stop]
            if {$vdda_min eq "" || $low < $vdda_min} {
                set vdda_min $low
            }
        }
        if {[value_at $times [column $table we] $edge] > $level} {
            set word [pin_levels $table $times $level d $bits $edge]
            dict set memory $address $word
            incr writes
            continue
        }

        incr reads
        set sample [expr {min($next_edge, $end_time)}]
        if {[dict exists $memory $address]} {
            set expected [dict get $memory $address]
            for {set bit 0} {$bit < $bits} {incr bit} {
                set read [expr {[value_at $times [column $table q$bit] $sample] > $level}]
                incr bits_read
                if {$read == [lindex $expected $bit]} {
                    incr bits_ok
                }
            }
        }
        if {[dict get $options sae] ne "" && [llength [dict get $options splits]]} {
            set sae_rise [crossings $times [column $table [dict get $options sae]] $level rise]
            set fired {}
            foreach time $sae_rise {
                if {$time > $edge && $time < $sample} {
                    set fired $time
                    break
                }
            }
            if {$fired eq ""} {
                error "no sense enable after the read at [format %.3g $edge] s"
            }
            foreach pair [dict get $options splits] {
                lassign $pair bl blb
                set split [expr {abs([value_at $times [column $table $bl] $fired] - [value_at $times [column $table $blb] $fired])}]
                if {$split_min eq "" || $split < $split_min} {
                    set split_min $split
                }
                if {$split_max eq "" || $split > $split_max} {
                    set split_max $split
                }
            }
        }
    }
    return [dict create bits_ok $bits_ok bits_read $bits_read reads $reads writes $writes \
                split_min $split_min split_max $split_max vdda_min $vdda_min period $period]
}

# ------------------------------------------------------------------------------
# Retention check
# ------------------------------------------------------------------------------
# VDDA just before each falling RET edge, against the retention rail.

proc ::awahold::meas::retention_settle {table vdda vret {before 1e-9}} {
    set times [column $table time]
    set level [expr {0.5 * [lindex [column $table vio] end]}]
    set falls [crossings $times [column $table ret] $level fall]
    set rises [crossings $times [column $table ret] $level rise]
    if {![llength $rises] || ![llength $falls]} {
        error "RET never rose and fell"
    }
    set worst ""
    set held ""
    foreach fall $falls {
        set time [expr {$fall - $before}]
        set rail [value_at $times [column $table $vdda] $time]
        set error [expr {abs($rail - [value_at $times [column $table $vret] $time])}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
            set held $rail
        }
    }
    return [dict create error $worst vdda $held]
}

# ------------------------------------------------------------------------------
# Wake from retention
# ------------------------------------------------------------------------------
# Between RET falling and stop (the first access after it): the wake time of
# wake_time against vio, the largest current drawn from the supply source
# (ngspice gives a source's current into its + terminal, so the drawn current
# is its negative) and the lowest voltage at the supply pin.

proc ::awahold::meas::wake_figures {table vdda supply_pin supply_current stop} {
    set wake [wake_time $table $vdda vio $stop]
    set times [column $table time]
    set fall [lindex [crossings $times [column $table ret] [expr {0.5 * [lindex [column $table vio] end]}] fall] 0]
    set inrush [expr {-[window_min $times [column $table $supply_current] $fall $stop]}]
    set vdd_min [window_min $times [column $table $supply_pin] $fall $stop]
    return [dict create wake $wake inrush $inrush vdd_min $vdd_min]
}

# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------
# For each clock edge in edges: the latest 50 % crossing of the outputs after
# it and before the next edge. Every listed output must cross, in either
# direction, after every edge, so a stale Q is never timed.

proc ::awahold::meas::access_times {table edges outputs} {
    set times [column $table time]
    set level [expr {0.5 * [lindex [column $table vio] end]}]
    set clock_edges [crossings $times [column $table clk] $level rise]
    set found {}
    foreach wanted $edges {
        set edge ""
        foreach time $clock_edges {
            if {abs($time - $wanted) < 1e-9} {
                set edge $time
            }
        }
        if {$edge eq ""} {
            error "no clock edge near [format %.4g $wanted] s"
        }
        set stop [lindex $times end]
        foreach time $clock_edges {
            if {$time > $edge + 1e-12} {
                set stop $time
                break
            }
        }
        set latest ""
        foreach output $outputs {
            set values [column $table $output]
            set moved ""
            foreach direction {rise fall} {
                foreach time [crossings $times $values $level $direction] {
                    if {$time > $edge && $time < $stop && ($moved eq "" || $time > $moved)} {
                        set moved $time
                    }
                }
            }
            if {$moved eq ""} {
                error "$output did not move after the clock edge at [format %.4g $edge] s"
            }
            if {$latest eq "" || $moved > $latest} {
                set latest $moved
            }
        }
        lappend found [expr {$latest - $edge}]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Text tables
# ------------------------------------------------------------------------------
# The lines of a table a bench wrote, or an error naming what is missing.

proc ::awahold::meas::text_lines {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return $lines
}

# ------------------------------------------------------------------------------
# Cell splits
# ------------------------------------------------------------------------------
# Lines "row column volts", one for each cell; count is how many must be there.

proc ::awahold::meas::smallest_split {path count} {
    set lines [text_lines $path "cell split list"]
    set seen [dict create]
    set smallest ""
    foreach line $lines {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]]
            || ![is_decimal [lindex $line 2]]} {
            error "$path: unreadable line '$line'"
        }
        lassign $line row column volts
        dict set seen "$row $column" 1
        set size [expr {abs($volts)}]
        if {$smallest eq "" || $size < $smallest} {
            set smallest $size
        }
    }
    if {[dict size $seen] != $count} {
        error "$path holds [dict size $seen] cells, not $count"
    }
    return $smallest
}

# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
# The trim bench writes one line a column,
#   column pre_v post_v pre_edge post_edge magnitude side
# (trip points INP - INN before and after the search, whether each bisection
# ran into the edge of its span, and the code the search left on TC), then
# one line "tc_unstable N". A trip point found at the edge of its span is not a
# figure, so the matching offset comes back empty. The trim step is the mean
# shift of the trip point per magnitude step, signed by the side bit: a side
# bit of 1 must raise the trip point.

proc ::awahold::meas::trim_figures {path columns} {
    set lines [text_lines $path "trim table"]
    set seen [dict create]
    set unstable ""
    set pre_worst 0.0
    set post_worst 0.0
    set pre_edges 0
    set post_edges 0
    set shift_sum 0.0
    set code_sum 0
    foreach line $lines {
        if {[lindex $line 0] eq "tc_unstable"} {
            if {[llength $line] != 2 || ![is_decimal [lindex $line 1]]} {
                error "$path: unreadable line '$line'"
            }
            set unstable [expr {int(round([lindex $line 1]))}]
            continue
        }
        if {[llength $line] != 7} {
            error "$path: unreadable line '$line'"
        }
        lassign $line column pre post pre_edge post_edge magnitude side
        foreach value [list $pre $post $pre_edge $post_edge $magnitude $side] {
            if {![is_decimal $value]} {
                error "$path: unreadable line '$line'"
            }
        }
        if {![string is integer -strict $column] || $column < 0 || $column >= $columns
            || [dict exists $seen $column]} {
            error "$path: bad or repeated column in '$line'"
        }
        set magnitude [expr {int(round($magnitude))}]
        set side [expr {int(round($side))}]
        if {$magnitude < 0 || $magnitude > $::awahold::meas::magnitude_max
            || ($side != 0 && $side != 1)} {
            error "$path: code out of range in '$line'"
        }
        dict set seen $column 1
        incr pre_edges [expr {$pre_edge != 0}]
        incr post_edges [expr {$post_edge != 0}]
        set pre_worst [expr {max($pre_worst, abs($pre))}]
        set post_worst [expr {max($post_worst, abs($post))}]
        set sign [expr {2 * $side - 1}]
        set shift_sum [expr {$shift_sum + $sign * ($post - $pre)}]
        incr code_sum $magnitude
    }
    if {[dict size $seen] != $columns} {
        error "$path holds [dict size $seen] columns, not $columns"
    }
    if {$unstable eq ""} {
        error "$path has no tc_unstable line"
    }
    set result [dict create tc_unstable $unstable \
        offset_pre [expr {$pre_edges ? "" : $pre_worst}] \
        offset_post [expr {$post_edges ? "" : $post_worst}] \
        lsb "" range ""]
    if {$code_sum > 0 && !$pre_edges && !$post_edges} {
        set lsb [expr {$shift_sum / $code_sum}]
        dict set result lsb $lsb
        dict set result range [expr {$::awahold::meas::magnitude_max * $lsb}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# A node that approaches its level exponentially, sampled at end - 2 span,
# end - span and end: the level is found by Aitken's extrapolation. The two
# steps must shrink in the same direction, or the node is not settling.
# Steps under floor volts count as settled.

proc ::awahold::meas::settled_level {times values span {floor 1e-6}} {
    set end [lindex $times end]
    set first [value_at $times $values [expr {$end - 2 * $span}]]
    set middle [value_at $times $values [expr {$end - $span}]]
    set last [lindex $values end]
    set step1 [expr {$middle - $first}]
    set step2 [expr {$last - $middle}]
    if {abs($step2) < $floor} {
        return [dict create level $last remaining [expr {abs($step2)}]]
    }
    set ratio [expr {abs($step1) > 0 ? $step2 / $step1 : -1.0}]
    if {$ratio <= 0 || $ratio >= 1} {
        error [format "not settling: steps of %.3g V and %.3g V over %.3g s" $step1 $step2 $span]
    }
    set level [expr {$last + $step2 * $ratio / (1 - $ratio)}]
    return [dict create level $level remaining [expr {abs($level - $last)}]]
}

# ------------------------------------------------------------------------------
# Reads of a known pattern
# ------------------------------------------------------------------------------
# Every rising CLK edge with CE high and WE low is a read of the word on the
# address pins; bit j of word w must read (w + j + pattern) mod 2, sampled on
# Q at the next rising edge (or one period later for the last read).

proc ::awahold::meas::pattern_reads {table pattern {bits 16} {address_bits 4}} {
    if {$pattern ni {0 1}} {
        error "pattern must be 0 or 1, not $pattern"
    }
    set clock [clock_samples $table]
    set times [dict get $clock times]
    set level [dict get $clock level]
    set bits_ok 0
    set bits_read 0
    set words {}
    foreach {edge sample} [dict get $clock pairs] {
        if {[value_at $times [column $table ce] $edge] < $level
            || [value_at $times [column $table we] $edge] > $level} {
            continue
        }
        set word [pin_word $table $times $level a $address_bits $edge]
        if {$sample > [lindex $times end]} {
            error "the read at [format %.3g $edge] s ends after the waveform"
        }
        lappend words $word
        for {set bit 0} {$bit < $bits} {incr bit} {
            set read [expr {[value_at $times [column $table q$bit] $sample] > $level}]
            incr bits_read
            if {$read == ($word + $bit + $pattern) % 2} {
                incr bits_ok
            }
        }
    }
    return [dict create bits_ok $bits_ok bits_read $bits_read words [lsort -integer -unique $words]]
}

# ------------------------------------------------------------------------------
# Reads right after a write
# ------------------------------------------------------------------------------
# A read of the word written at the enabled CLK edge just before it must return
# the data written there, sampled on Q at the next rising edge (or one period
# later for the last read). An edge with CE low in between, or a read of
# another word, makes no such pair. writes and reads list the pairs' edges.

proc ::awahold::meas::raw_bits {table {bits 16} {address_bits 4}} {
    set clock [clock_samples $table]
    set times [dict get $clock times]
    set level [dict get $clock level]
    set raw_bits_ok 0
    set raw_bits_read 0
    set writes {}
    set reads {}
    set last {}
    foreach {edge sample} [dict get $clock pairs] {
        if {[value_at $times [column $table ce] $edge] < $level} {
            set last {}
            continue
        }
        set word [pin_word $table $times $level a $address_bits $edge]

        # write, kept for the next edge
        if {[value_at $times [column $table we] $edge] > $level} {
            set last [list $edge $word [pin_levels $table $times $level d $bits $edge]]
            continue
        }

        # read of the word just written
        if {[llength $last] && [lindex $last 1] == $word} {
            if {$sample > [lindex $times end]} {
                error "the read at [format %.3g $edge] s ends after the waveform"
            }
            lappend writes [lindex $last 0]
            lappend reads $edge
            set bit 0
            foreach written [lindex $last 2] {
                set read [expr {[value_at $times [column $table q$bit] $sample] > $level}]
                incr raw_bits_read
                incr raw_bits_ok [expr {$read == $written}]
                incr bit
            }
        }
        set last {}
    }
    return [dict create raw_bits_ok $raw_bits_ok raw_bits_read $raw_bits_read \
                writes $writes reads $reads]
}

# The table up to midway between the first such write and its read, so that
# the reads of a held pattern are scored without the pair.
proc ::awahold::meas::raw_bits_before {table raw} {
    set writes [dict get $raw writes]
    if {![llength $writes]} {
        error "no read right after a write"
    }
    set cut [expr {0.5 * ([lindex $writes 0] + [lindex [dict get $raw reads] 0])}]
    set last [lsearch -bisect -real [column $table time] $cut]
    if {$last < 1} {
        error "no waveform before [format %.3g $cut] s"
    }
    return [dict map {name values} $table {lrange $values 0 $last}]
}

# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------
# From RET falling through half the logic level to the last time before stop
# (the first access) that VDDA is outside tolerance (a fraction) of the
# supply. VDDA must be inside from then until stop. Reads after stop droop
# VDDA on purpose, so they are not counted.

proc ::awahold::meas::wake_time {table vdda supply stop {tolerance 0.02}} {
    set times [column $table time]
    set level [expr {0.5 * [lindex [column $table vio] end]}]
    set falls [crossings $times [column $table ret] $level fall]
    if {[llength $falls] != 1} {
        error "RET fell [llength $falls] times, not once"
    }
    set fall [lindex $falls 0]
    if {$stop <= $fall || $stop > [lindex $times end]} {
        error "the window from RET falling to [format %.4g $stop] s is empty or past the waveform"
    }
    set rail [column $table $vdda]
    set reference [column $table $supply]
    set outside ""
    set index -1
    set last_index -1
    foreach time $times value $rail ref $reference {
        incr index
        if {$time > $stop} {
            break
        }
        set last_index $index
        if {$time >= $fall && abs($value - $ref) > $tolerance * $ref} {
            set outside $index
        }
    }
    if {$outside eq ""} {
        error "VDDA was already within tolerance when RET fell"
    }
    if {$outside == $last_index} {
        error "VDDA never settled within tolerance before [format %.4g $stop] s"
    }
    # interpolate the last crossing into tolerance
    set next [expr {$outside + 1}]
    set t0 [lindex $times $outside]
    set t1 [lindex $times $next]
    set e0 [expr {abs([lindex $rail $outside] - [lindex $reference $outside]) - $tolerance * [lindex $reference $outside]}]
    set e1 [expr {abs([lindex $rail $next] - [lindex $reference $next]) - $tolerance * [lindex $reference $next]}]
    set cross [expr {$e0 == $e1 ? $t1 : $t0 + $e0 * ($t1 - $t0) / ($e0 - $e1)}]
    return [expr {$cross - $fall}]
}

# First rising CLK edge with CE high, the first access.
proc ::awahold::meas::first_access {table} {
    set times [column $table time]
    set level [expr {0.5 * [lindex [column $table vio] end]}]
    foreach edge [crossings $times [column $table clk] $level rise] {
        if {[value_at $times [column $table ce] $edge] > $level} {
            return $edge
        }
    }
    error "no clock edge with CE high"
}

# ------------------------------------------------------------------------------
# Kick and rail droop
# ------------------------------------------------------------------------------
# Every rising CLK edge with CE high is a write or a read, as in the
# scoreboard. A read's sense enable starts at SAE's last rising crossing of a
# tenth of the logic level before its rising crossing of half, so the kick
# that begins while the tail turns on is counted. From that instant two
# windows open: the kick of each column, the higher of BL and BLB there (the
# line its cell does not pull) less that line's lowest value until SAE falls
# through half again, and the droop of VDDA, its value there less its lowest
# value until the next rising CLK edge (one period on for the last). A write's
# droop is taken from its own CLK edge instead. Figures are the worst over
# every access; a kind with no access stays empty.

namespace eval ::awahold::meas {
    namespace export kick_droop
}

proc ::awahold::meas::kick_droop {table pairs sae vdda} {
    if {![llength $pairs]} {
        error "no bitline pair to judge"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "bitline pair '$pair' is not two names"
        }
    }
    set clock [clock_samples $table]
    set times [dict get $clock times]
    set level [dict get $clock level]
    set end_time [lindex $times end]
    set rail [column $table $vdda]
    set enable [column $table $sae]
    set sae_rises [crossings $times $enable $level rise]
    set sae_starts [crossings $times $enable [expr {0.2 * $level}] rise]
    set sae_falls [crossings $times $enable $level fall]

    set kick ""
    set read_droop ""
    set write_droop ""
    set reads 0
    set writes 0
    foreach {edge next} [dict get $clock pairs] {
        if {[value_at $times [column $table ce] $edge] < $level} {
            continue
        }
        if {$next > $end_time} {
            error "the access at [format %.4g $edge] s ends after the waveform"
        }

        if {[value_at $times [column $table we] $edge] > $level} {
            incr writes
            set droop [expr {[value_at $times $rail $edge] - [window_min $times $rail $edge $next]}]
            if {$write_droop eq "" || $droop > $write_droop} {
                set write_droop $droop
            }
            continue
        }

        incr reads
        set rise ""
        foreach time $sae_rises {
            if {$time > $edge && $time < $next} {
                set rise $time
                break
            }
        }
        if {$rise eq ""} {
            error "no sense enable after the read at [format %.4g $edge] s"
        }
        set start ""
        foreach time $sae_starts {
            if {$time > $edge && $time <= $rise} {
                set start $time
            }
        }
        if {$start eq ""} {
            error "sense enable was already up at the read at [format %.4g $edge] s"
        }
        set fall ""
        foreach time $sae_falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq ""} {
            error "sense enable never fell after the read at [format %.4g $edge] s"
        }

        set droop [expr {[value_at $times $rail $start] - [window_min $times $rail $start $next]}]
        if {$read_droop eq "" || $droop > $read_droop} {
            set read_droop $droop
        }
        foreach pair $pairs {
            set high ""
            set line ""
            foreach name $pair {
                set value [value_at $times [column $table $name] $start]
                if {$high eq "" || $value > $high} {
                    set high $value
                    set line $name
                }
            }
            set dip [expr {$high - [window_min $times [column $table $line] $start $fall]}]
            if {$kick eq "" || $dip > $kick} {
                set kick $dip
            }
        }
    }
    return [dict create kick $kick read_droop $read_droop write_droop $write_droop \
                reads $reads writes $writes]
}

# ------------------------------------------------------------------------------
# Trim range of one amplifier
# ------------------------------------------------------------------------------
# The trim range bench writes a line "code side magnitude trip edge" for each
# of the 256 codes (trip point INP - INN in volts, edge nonzero where the
# bisection ran into the edge of its span). Side 1 must raise the trip point
# and side 0 lower it, so each side's shifts are signed by its direction:
# ranges holds each side's shift at magnitude 127 against code 0 (side 0,
# magnitude 0), range the smaller, steps the shifts of the 254 magnitude
# steps, and reversals the steps below zero. side_step is the trip point at
# side 1 magnitude 0 less that at code 0, unsigned.

namespace eval ::awahold::meas {
    namespace export code_trips
}

proc ::awahold::meas::code_trips {path} {
    set top $::awahold::meas::magnitude_max
    set codes [expr {2 * ($top + 1)}]
    set lines [text_lines $path "code trip table"]
    set trip [dict create]
    foreach line $lines {
        if {[llength $line] != 5 || [lindex $line 0] ne "code"} {
            error "$path: unreadable line '$line'"
        }
        lassign $line tag side magnitude value edge
        if {![string is integer -strict $side] || ![string is integer -strict $magnitude]
            || ![is_decimal $value] || ![is_decimal $edge]} {
            error "$path: unreadable line '$line'"
        }
        if {$side ni {0 1} || $magnitude < 0 || $magnitude > $top} {
            error "$path: code out of range in '$line'"
        }
        if {[dict exists $trip "$side $magnitude"]} {
            error "$path: code $side $magnitude given twice"
        }
        if {$edge != 0} {
            error "$path: the trip point of code $side $magnitude lies at the edge of its span"
        }
        dict set trip "$side $magnitude" $value
    }
    if {[dict size $trip] != $codes} {
        error "$path holds [dict size $trip] codes, not $codes"
    }

    set zero [dict get $trip "0 0"]
    set ranges {}
    set steps {}
    set reversals 0
    foreach side {0 1} sign {-1 1} {
        lappend ranges [expr {$sign * ([dict get $trip "$side $top"] - $zero)}]
        for {set magnitude 0} {$magnitude < $top} {incr magnitude} {
            set step [expr {$sign * ([dict get $trip "$side [expr {$magnitude + 1}]"]
                                     - [dict get $trip "$side $magnitude"])}]
            lappend steps $step
            if {$step < 0} {
                incr reversals
            }
        }
    }
    set sorted [lsort -real $steps]
    return [dict create range [expr {min([lindex $ranges 0], [lindex $ranges 1])}] ranges $ranges \
                steps $steps step_min [lindex $sorted 0] step_max [lindex $sorted end] \
                reversals $reversals side_step [expr {[dict get $trip "1 0"] - $zero}]]
}

# ------------------------------------------------------------------------------
# Fused trim codes and their drift
# ------------------------------------------------------------------------------
# The fused bench writes a line a column,
#   fused column pre pre_edge side magnitude post post_edge trip trip_edge
# (the untrimmed trip point at the tester's 25 C and 1.2 V, the code the
# search found there, the trip point with that code there and at the corner's
# own temperature and supply, in volts). fused_columns gives a dict from
# column to a dict of pre, side, magnitude, post and trip. Every trip point
# must lie inside its span.

namespace eval ::awahold::meas {
    namespace export fused_columns line_fit drift_fit
}

proc ::awahold::meas::fused_columns {path columns} {
    set result [dict create]
    foreach line [text_lines $path "fused code table"] {
        if {[llength $line] != 10 || [lindex $line 0] ne "fused"} {
            error "$path: unreadable line '$line'"
        }
        lassign $line tag column pre pre_edge side magnitude post post_edge trip trip_edge
        if {![string is integer -strict $column]} {
            error "$path: unreadable line '$line'"
        }
        foreach value [list $pre $pre_edge $side $magnitude $post $post_edge $trip $trip_edge] {
            if {![is_decimal $value]} {
                error "$path: unreadable line '$line'"
            }
        }
        if {$column < 0 || $column >= $columns || [dict exists $result $column]} {
            error "$path: bad or repeated column in '$line'"
        }
        if {$pre_edge != 0 || $post_edge != 0 || $trip_edge != 0} {
            error "$path: a trip point of column $column lies at the edge of its span"
        }
        if {$side != 0 && $side != 1 || $magnitude != int($magnitude) || $magnitude < 0
            || $magnitude > $::awahold::meas::magnitude_max} {
            error "$path: code out of range in '$line'"
        }
        dict set result $column [dict create pre $pre side [expr {int($side)}] \
            magnitude [expr {int($magnitude)}] post $post trip $trip]
    }
    if {[dict size $result] != $columns} {
        error "$path holds [dict size $result] columns, not $columns"
    }
    return $result
}

# Least-squares line y = slope x + intercept over pairs {x y}, with the rms
# of what the line leaves.
proc ::awahold::meas::line_fit {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "$count points are too few for a fit"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![is_decimal [lindex $pair 0]] || ![is_decimal [lindex $pair 1]]} {
            error "unreadable point '$pair'"
        }
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 1e-12 * $count * $sxx} {
        error "the x values are all alike, no slope can be fitted"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    set square 0.0
    foreach pair $pairs {
        lassign $pair x y
        set left [expr {$y - $slope * $x - $intercept}]
        set square [expr {$square + $left * $left}]
    }
    return [dict create slope $slope intercept $intercept rms [expr {sqrt($square / $count)}] count $count]
}

# The drift law over pairs {offset residual}: the line of |residual| against
# |offset|, and the worst |residual|.
proc ::awahold::meas::drift_fit {pairs} {
    set magnitudes {}
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![is_decimal [lindex $pair 0]] || ![is_decimal [lindex $pair 1]]} {
            error "unreadable point '$pair'"
        }
        lappend magnitudes [list [expr {abs([lindex $pair 0])}] [expr {abs([lindex $pair 1])}]]
        set worst [expr {max($worst, abs([lindex $pair 1]))}]
    }
    set fit [line_fit $magnitudes]
    dict set fit worst $worst
    return $fit
}
