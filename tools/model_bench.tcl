#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl : real-number model against the transistors, access time
# ==============================================================================
# Runs from the project root under signoff, once for each corner. Sourced by
# the tests, it only defines the figures.

source [file join [file dirname [file normalize [info script]]] awahold_meas.tcl]
source [file join [file dirname [file normalize [info script]]] bench_run.tcl]

namespace eval ::awahold::model {
    namespace import ::awahold::meas::*
    namespace import ::awahold::bench::*
    namespace export timing_figures sense_figures macro_figures model_parameters \
        testbench_text model_figures access_error_pct
}

# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

proc ::awahold::model::logic_level {table} {
    return [expr {0.5 * [lindex [column $table vio] end]}]
}

# First crossing of a column after a time, or an error naming it.
proc ::awahold::model::crossing_after {table name direction after} {
    set times [column $table time]
    foreach time [crossings $times [column $table $name] [logic_level $table] $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "$name does not $direction after [format %.4g $after] s"
}

proc ::awahold::model::last_clock_edge {table count} {
    set edges [crossings [column $table time] [column $table clk] [logic_level $table] rise]
    if {[llength $edges] != $count} {
        error "CLK rose [llength $edges] times, not $count"
    }
    return [lindex $edges end]
}

# ------------------------------------------------------------------------------
# Control and decoder bench
# ------------------------------------------------------------------------------
# Times in seconds from the second CLK edge (the read) to WLEN, WLEN to WL15
# and WL15 to SAE, all at half the logic level.

proc ::awahold::model::timing_figures {table} {
    set edge [last_clock_edge $table 2]
    set wlen [crossing_after $table wlen rise $edge]
    set wl [crossing_after $table wl15 rise $wlen]
    set sae [crossing_after $table sae rise $wl]
    return [dict create clk_wlen [expr {$wlen - $edge}] wlen_wl [expr {$wl - $wlen}] \
                wl_sae [expr {$sae - $wl}]]
}

# ------------------------------------------------------------------------------
# Column bench
# ------------------------------------------------------------------------------
# The second of two reads. Column a reads a 1 and b a 0 off wordline wla, c a
# 1 off the later wlc. The split (BL - BLB, volts) is taken at SAE. A 1 drops
# OUTN and raises Q, a 0 drops OUTP and lets Q fall.

proc ::awahold::model::column_read {table sae column wordline bit} {
    set times [column $table time]
    set wl [crossing_after $table $wordline rise 0.0]
    set split [expr {[value_at $times [column $table bl$column] $sae]
                     - [value_at $times [column $table blb$column] $sae]}]
    if {($bit && $split <= 0) || (!$bit && $split >= 0)} {
        error [format "column %s: split of %.1f mV at SAE has the wrong sign" $column [expr {1e3 * $split}]]
    }
    set output [expr {$bit ? "xcol$column.outn" : "xcol$column.outp"}]
    set decided [crossing_after $table $output fall $sae]
    set settled [crossing_after $table q$column [expr {$bit ? "rise" : "fall"}] $decided]
    return [dict create lead [expr {$sae - $wl}] split [expr {abs($split)}] \
                resolve [expr {$decided - $sae}] latch [expr {$settled - $decided}]]
}

# Split growth and amplifier regeneration from the three reads: the split is
# linear in the wordline's lead over SAE, and the resolve time logarithmic in
# the split. The amplifier's time is the mean of a 1 and a 0 at the same
# split; a negative fit of the time constant is kept as measured.
proc ::awahold::model::sense_figures {table} {
    set rises [crossings [column $table time] [column $table sae] [logic_level $table] rise]
    if {[llength $rises] != 2} {
        error "SAE rose [llength $rises] times, not 2"
    }
    set sae [lindex $rises end]
    set a [column_read $table $sae a wla 1]
    set b [column_read $table $sae b wla 0]
    set c [column_read $table $sae c wlc 1]

    set lead_step [expr {[dict get $a lead] - [dict get $c lead]}]
    set split_step [expr {[dict get $a split] - [dict get $c split]}]
    if {$lead_step <= 0} {
        error "wordline wlc does not rise after wla"
    }
    if {$split_step <= 0} {
        error "the split did not grow with the wordline's lead"
    }
    set slew [expr {$split_step / $lead_step}]
    set dead [expr {[dict get $a lead] - [dict get $a split] / $slew}]
    set tau [expr {([dict get $c resolve] - [dict get $a resolve])
                   / log([dict get $a split] / [dict get $c split])}]

    return [dict create slew $slew dead $dead \
                split [expr {0.5 * ([dict get $a split] + [dict get $b split])}] \
                resolve [expr {0.5 * ([dict get $a resolve] + [dict get $b resolve])}] \
                resolve_1 [dict get $a resolve] resolve_0 [dict get $b resolve] tau $tau \
                latch_rise [dict get $a latch] latch_fall [dict get $b latch]]
}

# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------
# Two reads, word 0 then word 15, from the power-up checkerboard: bit c of
# word w holds (w + c) mod 2. Q is checked before the next edge or at the end,
# and the access time is that of the second read.

proc ::awahold::model::macro_figures {table} {
    set times [column $table time]
    set level [logic_level $table]
    set edge [last_clock_edge $table 2]
    set edges [crossings $times [column $table clk] $level rise]
    set bits_ok 0
    foreach read_edge $edges word {0 15} sample [list $edge [lindex $times end]] {
        for {set bit 0} {$bit < 16} {incr bit} {
            set value [expr {[value_at $times [column $table q$bit] $sample] > $level}]
            if {$value == ($word + $bit) % 2} {
                incr bits_ok
            }
        }
    }
    set outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend outputs q$bit
    }
    set access [lindex [access_times $table [list $edge] $outputs] 0]
    return [dict create bits_ok $bits_ok access $access]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# Parameters of awahold.sv, in its units (ns and mV), from the two block benches.
proc ::awahold::model::model_parameters {timing sense} {
    set ns 1e9
    set mv 1e3
    return [dict create \
        T_CLK_WLEN_NS   [expr {$ns * [dict get $timing clk_wlen]}] \
        T_WLEN_WL_NS    [expr {$ns * [dict get $timing wlen_wl]}] \
        T_WL_SAE_NS     [expr {$ns * [dict get $timing wl_sae]}] \
        T_WL_DEAD_NS    [expr {$ns * [dict get $sense dead]}] \
        BL_SLEW_MV_NS   [expr {$mv / $ns * [dict get $sense slew]}] \
        T_SA_NS         [expr {$ns * [dict get $sense resolve]}] \
        SPLIT_SA_MV     [expr {$mv * [dict get $sense split]}] \
        TAU_SA_NS       [expr {$ns * [dict get $sense tau]}] \
        T_LATCH_RISE_NS [expr {$ns * [dict get $sense latch_rise]}] \
        T_LATCH_FALL_NS [expr {$ns * [dict get $sense latch_fall]}]]
}

# Access testbench: words 0 and 15 written with the checkerboard, read in the
# order of the macro bench, the second read timed from CLK to the last Q move.
proc ::awahold::model::testbench_text {parameters vdd vret} {
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides [format "    .%s(%.6g)" $name $value]
    }
    return [string map [list @OVERRIDES@ [join $overrides ",\n"] @VDD@ $vdd @VRET@ $vret] {`timescale 1ns/1ps

module model_access_tb;

  logic         clk = 1'b0;
  logic         ce = 1'b0;
  logic         we = 1'b0;
  logic [3:0]   address = '0;
  logic [15:0]  data = '0;
  wire  [15:0]  q;
  real          vdd = @VDD@;
  real          vret = @VRET@;
  real          edge_ns = 0.0;
  real          moved_ns = -1.0;
  int           bits_ok = 0;

  awahold #(
@OVERRIDES@
  ) dut (
    .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q),
    .RET(1'b0), .TRIM_EN(1'b0), .TC('0), .VDD(vdd), .VRET(vret)
  );

  always #5 clk = ~clk;

  always @(q)
    if (edge_ns > 0.0)
      moved_ns = $realtime;

  task automatic count(input logic [15:0] expected);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (q[bit_index] === expected[bit_index])
        bits_ok++;
  endtask

  initial begin
    ce = 1'b1;
    we = 1'b1;
    data = 16'hAAAA;
    @(posedge clk) #5;
    address = 4'd15;
    data = 16'h5555;
    @(posedge clk) #5;
    we = 1'b0;
    address = 4'd0;
    @(posedge clk) #5;
    address = 4'd15;
    @(posedge clk);
    count(16'hAAAA);
    edge_ns = $realtime;
    #5 ce = 1'b0;
    @(posedge clk);
    count(16'h5555);
    $display("bits_ok = %0d", bits_ok);
    if (moved_ns > edge_ns)
      $display("t_access_ns = %.4f", moved_ns - edge_ns);
    $finish;
  end

endmodule
}]
}

# Figures printed by the access testbench.
proc ::awahold::model::model_figures {text} {
    if {![regexp -line {^bits_ok = ([0-9]+)$} $text -> bits_ok]} {
        error "the model's testbench printed no bits_ok"
    }
    if {$bits_ok != 32} {
        error "the model read $bits_ok of 32 bits right"
    }
    if {![regexp -line {^t_access_ns = ([-+0-9.eE]+)$} $text -> access]
        || ![::awahold::meas::is_decimal $access]} {
        error "the model's testbench printed no access time"
    }
    return [expr {1e-9 * $access}]
}

# Magnitude of model minus transistors over transistors, in %.
proc ::awahold::model::access_error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![::awahold::meas::is_decimal $value]} {
            error "access time '$value' is not a number"
        }
        if {$value <= 0} {
            error "access time $value is not positive"
        }
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


# The deck's title line, the corner's header and netlist, extra lines, then
# the rest of the deck.
proc ::awahold::model::write_deck {source target header netlist {extra {}}} {
    set channel [open $source r]
    set lines [split [read $channel] "\n"]
    close $channel
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    foreach line $extra {
        puts $channel $line
    }
    puts -nonewline $channel [join [lrange $lines 1 end] "\n"]
    close $channel
}

# Runs a deck in the current folder and returns ngspice's analysis time.
proc ::awahold::model::run_deck {name} {
    set seconds [analysis_seconds [run_ngspice $name.sp $name.log]]
    if {$seconds eq ""} {
        fail "ngspice on $name.sp printed no analysis time (see $name.log)"
    }
    return $seconds
}

proc ::awahold::model::main {} {
    set root [pwd]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set vret [setting SIGNOFF_VRET]
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_VRET $vret] {
        if {![::awahold::meas::is_decimal $value]} {
            fail "$name '$value' is not a number"
        }
    }
    set sources {}
    foreach deck {timing sense macro} {
        lappend sources [file join $root benches model_$deck.sp]
    }
    set models [list [file join $root model awahold.sv] [file join $root model awahold_column.sv]]
    foreach path [concat [list $header $netlist] $sources $models] {
        if {![file readable $path]} {
            fail "no file $path"
        }
    }

    # one thread for each ngspice run
    write_spiceinit $folder
    set ::env(ROOT) $root
    cd $folder

    # control, decoder and replica column
    write_deck [lindex $sources 0] model_timing.sp $header $netlist
    set cpu [run_deck model_timing]
    if {[catch {timing_figures [read_table model_timing.dat]} timing]} {
        fail "control bench: $timing"
    }

    # column read, its wordline leading SAE by the control bench's time
    set lead [format "%.4gn" [expr {1e9 * [dict get $timing wl_sae]}]]
    write_deck [lindex $sources 1] model_sense.sp $header $netlist [list ".param wl_lead=$lead"]
    set cpu [expr {$cpu + [run_deck model_sense]}]
    if {[catch {sense_figures [read_table model_sense.dat]} sense]} {
        fail "column bench: $sense"
    }

    # whole macro
    write_deck [lindex $sources 2] model_macro.sp $header $netlist
    set cpu [expr {$cpu + [run_deck model_macro]}]
    if {[catch {macro_figures [read_table model_macro.dat]} macro]} {
        fail "macro bench: $macro"
    }
    if {[dict get $macro bits_ok] != 32} {
        fail "the macro read [dict get $macro bits_ok] of 32 bits right, so no access time is compared"
    }

    # model in Icarus
    set parameters [model_parameters $timing $sense]
    set channel [open model_access_tb.sv w]
    puts -nonewline $channel [testbench_text $parameters $vdd $vret]
    close $channel
    if {[catch {exec iverilog -g2012 -o model_access.vvp {*}$models model_access_tb.sv 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n model_access.vvp 2>@1} output]} {
        fail "vvp: $output"
    }
    if {[catch {model_figures $output} model_access]} {
        fail $model_access
    }
    set transistor_access [dict get $macro access]

    puts [format "access_err_pct = %.2f" [access_error_pct $model_access $transistor_access]]
    puts [format "t_access_model_ns = %.4f" [expr {1e9 * $model_access}]]
    puts [format "t_access_spice_ns = %.4f" [expr {1e9 * $transistor_access}]]
    dict for {name value} $parameters {
        puts [format "%s = %.4g" [string tolower $name] $value]
    }
    puts [format "t_sa_1_ns = %.4g" [expr {1e9 * [dict get $sense resolve_1]}]]
    puts [format "t_sa_0_ns = %.4g" [expr {1e9 * [dict get $sense resolve_0]}]]
    puts [format "cpu_s = %.1f" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set ::awahold::bench::name model
    ::awahold::model::main
}
