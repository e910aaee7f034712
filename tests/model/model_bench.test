# ==============================================================================
# model_bench.test : known answers for the model bench's figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases model]
set scratch [file join $root build tests model]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $root tools model_bench.tcl]
namespace import ::awahold::model::*
namespace import ::awahold::meas::read_table

proc case {name} {
    return [read_table [file join $::cases $name]]
}

proc rounded {values {digits 4}} {
    set result {}
    dict for {name value} $values {
        lappend result $name [format %.${digits}g $value]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Control bench
# ------------------------------------------------------------------------------
# CLK rises at 5 and 15 ns; WLEN at 15.5, WL15 at 15.8, SAE at 16.0 ns, after
# pulses of WLEN and SAE in the first cycle.

test timing-1 {segments from the second edge, first-cycle pulses ignored} -body {
    rounded [timing_figures [case timing_good.dat]]
} -result {clk_wlen 5e-10 wlen_wl 3e-10 wl_sae 2e-10}

test timing-2 {one clock edge fails} -body {
    timing_figures [case timing_one_edge.dat]
} -returnCodes error -result {CLK rose 1 times, not 2}

test timing-3 {no SAE column fails} -body {
    timing_figures [case timing_no_sae.dat]
} -returnCodes error -result {the waveform table has no column sae}

test timing-4 {garbled value fails} -body {
    timing_figures [case timing_garbled.dat]
} -returnCodes error -match glob -result {*line 8: '1.2x' is not a number}

test timing-5 {missing table fails} -body {
    timing_figures [case no_such_table.dat]
} -returnCodes error -match glob -result {no waveform table at *}

# ------------------------------------------------------------------------------
# Column bench
# ------------------------------------------------------------------------------
# SAE rises at 1.0 ns for the first read and at 3.0 ns for the second, which
# alone is timed. Column a: wla at 2.5 ns, split +0.4 V, OUTN falls at 3.3 and
# Q rises at 3.5 ns. Column b: split -0.4 V, OUTP falls at 3.32 and Q falls at
# 3.72 ns. Column c: wlc at 2.75 ns, split +0.16 V, OUTN falls at 3.35 ns.
# Slew 0.24 V over 0.25 ns, dead time 0.5 - 0.4 / 0.96 ns, resolve the mean
# of 0.30 and 0.32 ns, time constant 0.05 ns over ln(2.5).

test sense-1 {split, regeneration and latch figures} -body {
    rounded [sense_figures [case sense_good.dat]]
} -result {slew 9.6e+08 dead 8.333e-11 split 0.4 resolve 3.1e-10 resolve_1 3e-10 resolve_0 3.2e-10 tau 5.457e-11 latch_rise 2e-10 latch_fall 4e-10}

test sense-2 {a split of the wrong sign fails} -body {
    sense_figures [case sense_wrong_sign.dat]
} -returnCodes error -result {column a: split of -400.0 mV at SAE has the wrong sign}

test sense-3 {the later wordline rising first fails} -body {
    sense_figures [case sense_wlc_first.dat]
} -returnCodes error -result {wordline wlc does not rise after wla}

test sense-4 {one read fails} -body {
    sense_figures [case sense_one_read.dat]
} -returnCodes error -result {SAE rose 1 times, not 2}

test sense-5 {missing table fails} -body {
    sense_figures [case no_such_table.dat]
} -returnCodes error -match glob -result {no waveform table at *}

# ------------------------------------------------------------------------------
# Whole macro
# ------------------------------------------------------------------------------
# CLK rises at 5 and 15 ns. After the second edge the even bits rise at 16.6 ns
# and the odd bits fall at 16.7 ns, except one latest bit in each case.

test macro-1 {latest move a falling bit (q7 at 16.9 ns)} -body {
    rounded [macro_figures [case macro_fall_last.dat]]
} -result {bits_ok 32 access 1.9e-09}

test macro-2 {latest move a rising bit (q4 at 16.95 ns)} -body {
    rounded [macro_figures [case macro_rise_last.dat]]
} -result {bits_ok 32 access 1.95e-09}

test macro-3 {a bit that never moves fails} -body {
    macro_figures [case macro_stuck_bit.dat]
} -returnCodes error -match glob -result {q3 did not move after the clock edge at *}

# ------------------------------------------------------------------------------
# Model parameters and figures
# ------------------------------------------------------------------------------

test parameters-1 {units of the model's parameters} -body {
    set timing [dict create clk_wlen 0.5e-9 wlen_wl 0.3e-9 wl_sae 0.2e-9]
    set sense [dict create slew 0.96e9 dead 0.08e-9 split 0.4 resolve 0.3e-9 resolve_1 0.29e-9 \
                   resolve_0 0.31e-9 tau 0.05e-9 latch_rise 0.2e-9 latch_fall 0.4e-9]
    rounded [model_parameters $timing $sense]
} -result {T_CLK_WLEN_NS 0.5 T_WLEN_WL_NS 0.3 T_WL_SAE_NS 0.2 T_WL_DEAD_NS 0.08 BL_SLEW_MV_NS 960 T_SA_NS 0.3 SPLIT_SA_MV 400 TAU_SA_NS 0.05 T_LATCH_RISE_NS 0.2 T_LATCH_FALL_NS 0.4}

test figures-1 {access time read from the testbench} -body {
    format %.4g [model_figures "bits_ok = 32\nt_access_ns = 1.6500\n"]
} -result {1.65e-09}

test figures-2 {wrong bits fail} -body {
    model_figures "bits_ok = 31\nt_access_ns = 1.6500\n"
} -returnCodes error -result {the model read 31 of 32 bits right}

test figures-3 {no access time fails} -body {
    model_figures "bits_ok = 32\n"
} -returnCodes error -result {the model's testbench printed no access time}

test figures-4 {garbled access time fails} -body {
    model_figures "bits_ok = 32\nt_access_ns = 1.6.5\n"
} -returnCodes error -result {the model's testbench printed no access time}

test error-1 {model slower by 10 %} -body {
    format %.3f [access_error_pct 1.1e-9 1.0e-9]
} -result {10.000}

test error-2 {model faster by 10 %} -body {
    format %.3f [access_error_pct 0.9e-9 1.0e-9]
} -result {10.000}

test error-3 {a factor of 2 is 100 %, a half 50 %} -body {
    list [format %.1f [access_error_pct 2e-9 1e-9]] [format %.1f [access_error_pct 1e-9 2e-9]]
} -result {100.0 50.0}

test error-4 {a zero transistor time fails} -body {
    access_error_pct 1e-9 0
} -returnCodes error -result {access time 0 is not positive}

test error-5 {a garbled time fails} -body {
    access_error_pct 1e-9 nan
} -returnCodes error -result {access time 'nan' is not a number}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------
# Wordline and SAE 1.0 ns after CLK, split 200 mV (T_SA_NS at 400 mV, so the
# resolve takes 0.25 + 0.05 ln 2 ns), then the slower latch edge.

proc model_access {parameters} {
    set folder [makeDirectory model_access]
    set channel [open [file join $folder tb.sv] w]
    puts $channel [testbench_text $parameters 1.2 0.5]
    close $channel
    set models [list [file join $::root model awahold.sv] [file join $::root model awahold_column.sv]]
    exec iverilog -g2012 -o [file join $folder tb.vvp] {*}$models [file join $folder tb.sv] 2>@1
    return [model_figures [exec vvp -n [file join $folder tb.vvp] 2>@1]]
}

set sum [dict create T_CLK_WLEN_NS 0.5 T_WLEN_WL_NS 0.3 T_WL_SAE_NS 0.2 T_WL_DEAD_NS 0.0 \
    BL_SLEW_MV_NS 1000 T_SA_NS 0.25 SPLIT_SA_MV 400 TAU_SA_NS 0.05 \
    T_LATCH_RISE_NS 0.15 T_LATCH_FALL_NS 0.35]

test icarus-1 {access is the sum of the block delays, falling Q last} -body {
    format %.3f [expr {1e9 * [model_access $sum]}]
} -result [format %.3f [expr {1.0 + 0.25 + 0.05 * log(2) + 0.35}]]

test icarus-2 {access is the sum of the block delays, rising Q last} -body {
    format %.3f [expr {1e9 * [model_access [dict merge $sum {T_LATCH_RISE_NS 0.45 T_LATCH_FALL_NS 0.1}]]}]
} -result [format %.3f [expr {1.0 + 0.25 + 0.05 * log(2) + 0.45}]]

# ------------------------------------------------------------------------------
# Retention in the model
# ------------------------------------------------------------------------------
# Word 3 written, RET high for 100 ns with VRET at vret, RET low, then word 3
# read wait ns later. Q is printed in hexadecimal, x where unknown.

proc retention_read {vret wait} {
    set folder [makeDirectory model_retention]
    set channel [open [file join $folder tb.sv] w]
    puts $channel [string map [list @VRET@ $vret @WAIT@ $wait] {
`timescale 1ns/1ps
module retention_tb;
  logic clk = 1'b0, ce = 1'b0, we = 1'b0, ret = 1'b0;
  logic [3:0] address = 4'd3;
  logic [15:0] data = 16'h1234;
  wire [15:0] q;
  real vdd = 1.2, vret = @VRET@;
  awahold dut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q), .RET(ret),
               .TRIM_EN(1'b0), .TC('0), .VDD(vdd), .VRET(vret));
  always #5 clk = ~clk;
  initial begin
    ce = 1'b1; we = 1'b1;
    @(posedge clk) #1 ce = 1'b0; we = 1'b0;
    @(posedge clk) #1 ret = 1'b1;
    #100 ret = 1'b0;
    #(@WAIT@);
    @(negedge clk) ce = 1'b1;
    @(posedge clk) #1 ce = 1'b0;
    @(posedge clk);
    $display("q = %h", q);
    $finish;
  end
endmodule
}]
    close $channel
    set models [list [file join $::root model awahold.sv] [file join $::root model awahold_column.sv]]
    exec iverilog -g2012 -o [file join $folder tb.vvp] {*}$models [file join $folder tb.sv] 2>@1
    regexp -line {^q = (\S+)$} [exec vvp -n [file join $folder tb.vvp] 2>@1] -> value
    return $value
}

test hold-1 {data kept at 0.5 V} -body {
    retention_read 0.5 30
} -result {1234}

test hold-2 {data lost below the retention voltage} -body {
    retention_read 0.15 30
} -result {xxxx}

test hold-3 {a read inside the wake time fails} -body {
    retention_read 0.5 0
} -result {xxxx}

cleanupTests
