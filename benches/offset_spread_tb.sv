// =============================================================================
// offset_spread_tb.sv : trim search over many model columns
// =============================================================================

`timescale 1ns/1ps

module offset_spread_tb #(
  parameter int  MACROS   = 63,
  parameter int  VOTES    = 5,
  parameter real SIGMA_MV = 3.33,
  parameter real LSB_MV   = 0.30,
  parameter real NOISE_MV = 0.20,
  parameter int  SEED     = 1
);

  localparam int  COLUMNS      = 16;
  localparam real PERIOD_NS    = 10.0;
  localparam real SAE_DELAY_NS = 2.0;

  // seeded offsets, splitmix64 and Box-Muller, never clipped
  function automatic longint unsigned mix(input longint unsigned value);
    longint unsigned z;
    z = value + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input longint unsigned value);
    return (real'(mix(value) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real offset_mv(input int index);
    longint unsigned base;
    base = 64'(SEED) * 64'd1000003 + 64'(index) * 64'd2;
    return SIGMA_MV * $sqrt(-2.0 * $ln(uniform(base))) * $cos(6.283185307179586 * uniform(base + 1));
  endfunction

  // clock and controls
  logic clk     = 1'b0;
  logic rst_n   = 1'b0;
  logic trim_en = 1'b0;
  logic sae;
  real  shorted_mv = 0.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;
  assign #(SAE_DELAY_NS) sae = clk & trim_en;

  logic [MACROS-1:0] done;

  // macros of 16 columns, each with its own trim logic
  for (genvar m = 0; m < MACROS; m++) begin : macro
    logic [COLUMNS-1:0] q;
    logic [COLUMNS-1:0] tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7;
    logic [COLUMNS-1:0] code0, code1, code2, code3, code4, code5, code6, code7;

    for (genvar c = 0; c < COLUMNS; c++) begin : column
      awahold_column #(
        .OFFSET_MV (offset_mv(m * COLUMNS + c)),
        .LSB_MV    (LSB_MV),
        .NOISE_MV  (NOISE_MV),
        .SEED      (SEED * 100003 + m * COLUMNS + c + 1)
      ) sense (
        .sae      (sae),
        .split_mv (shorted_mv),
        .tc       ({tc7[c], tc6[c], tc5[c], tc4[c], tc3[c], tc2[c], tc1[c], tc0[c]}),
        .q        (q[c])
      );
    end

    awahold_trim #(.COLUMNS(COLUMNS), .VOTES(VOTES)) trim (
      .clk     (clk),
      .rst_n   (rst_n),
      .trim_en (trim_en),
      .q       (q),
      .fuse0   ('0), .fuse1 ('0), .fuse2 ('0), .fuse3 ('0), .fuse4 ('0), .fuse5 ('0), .fuse6 ('0), .fuse7 ('0),
      .tc0     (tc0), .tc1 (tc1), .tc2 (tc2), .tc3 (tc3), .tc4 (tc4), .tc5 (tc5), .tc6 (tc6), .tc7 (tc7),
      .code0   (code0), .code1 (code1), .code2 (code2), .code3 (code3), .code4 (code4),
      .code5   (code5), .code6 (code6), .code7 (code7),
      .done    (done[m])
    );
  end

  // one search, then every column's offset before and after
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    trim_en = 1'b1;
    repeat (8 * (VOTES + 1) + 4) @(negedge clk);
    if (done !== {MACROS{1'b1}})
      $display("error: done %b after the search", done);
    $display("columns %0d", MACROS * COLUMNS);
    $finish;
  end

  for (genvar m = 0; m < MACROS; m++) begin : report
    for (genvar c = 0; c < COLUMNS; c++) begin : line
      initial begin
        logic [7:0] code;
        int signed_code;
        repeat (8 * (VOTES + 1) + 6) @(negedge clk);
        code = {macro[m].code7[c], macro[m].code6[c], macro[m].code5[c], macro[m].code4[c], macro[m].code3[c],
                macro[m].code2[c], macro[m].code1[c], macro[m].code0[c]};
        signed_code = code[7] ? int'(code[6:0]) : -int'(code[6:0]);
        $display("column %0d %.6f %.6f %0d", m * COLUMNS + c, offset_mv(m * COLUMNS + c),
                 offset_mv(m * COLUMNS + c) + real'(signed_code) * LSB_MV, signed_code);
      end
    end
  end

endmodule
