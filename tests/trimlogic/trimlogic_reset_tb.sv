// =============================================================================
// trimlogic_reset_tb.sv : unknown outputs of the trim logic after reset
// =============================================================================

`timescale 1ns/1ps

module trimlogic_reset_tb #(
  parameter int VOTES = 5
);

  localparam int  COLUMNS       = 16;
  localparam int  PLANES        = 16;
  localparam int  PHASES        = 7;
  localparam int  SEARCH_CYCLES = 8 * (VOTES + 1);
  localparam real PERIOD_NS     = 10.0;
  localparam real SAE_DELAY_NS  = 2.0;

  // ---------------------------------------------------------------------------
  // Trim logic on model columns
  // ---------------------------------------------------------------------------
  // The columns' Q stays unknown until the first SAE, which fires only in trim
  // mode, as the output latches do after power-up.

  logic clk     = 1'b0;
  logic rst_n;
  logic trim_en = 1'b0;
  logic sae;
  real  split_mv = 0.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;
  assign #(SAE_DELAY_NS) sae = clk & trim_en;

  logic [COLUMNS-1:0] q;
  logic [COLUMNS-1:0] fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7;
  logic [COLUMNS-1:0] tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7;
  logic [COLUMNS-1:0] code0, code1, code2, code3, code4, code5, code6, code7;
  logic               done;

  initial
    for (int c = 0; c < COLUMNS; c++)
      {fuse7[c], fuse6[c], fuse5[c], fuse4[c], fuse3[c], fuse2[c], fuse1[c], fuse0[c]} = 8'((c * 37 + 11) % 256);

  for (genvar c = 0; c < COLUMNS; c++) begin : columns
    awahold_column #(
      .OFFSET_MV (0.7 * (c - 7.5)),
      .SEED      (500 + c)
    ) column (
      .sae      (sae),
      .split_mv (split_mv),
      .tc       ({tc7[c], tc6[c], tc5[c], tc4[c], tc3[c], tc2[c], tc1[c], tc0[c]}),
      .q        (q[c])
    );
  end

  awahold_trim #(
    .COLUMNS (COLUMNS),
    .VOTES   (VOTES)
  ) trim (
    .clk     (clk),
    .rst_n   (rst_n),
    .trim_en (trim_en),
    .q       (q),
    .fuse0   (fuse0), .fuse1 (fuse1), .fuse2 (fuse2), .fuse3 (fuse3),
    .fuse4   (fuse4), .fuse5 (fuse5), .fuse6 (fuse6), .fuse7 (fuse7),
    .tc0     (tc0), .tc1 (tc1), .tc2 (tc2), .tc3 (tc3), .tc4 (tc4), .tc5 (tc5), .tc6 (tc6), .tc7 (tc7),
    .code0   (code0), .code1 (code1), .code2 (code2), .code3 (code3),
    .code4   (code4), .code5 (code5), .code6 (code6), .code7 (code7),
    .done    (done)
  );

  // ---------------------------------------------------------------------------
  // Output bits
  // ---------------------------------------------------------------------------

  function automatic string plane_name(input int plane);
    string name;
    name = plane < 8 ? "tc" : "code";
    return $sformatf("%s%0d", name, plane % 8);
  endfunction

  function automatic logic [COLUMNS-1:0] plane_value(input int plane);
    case (plane)
      0:  return tc0;
      1:  return tc1;
      2:  return tc2;
      3:  return tc3;
      4:  return tc4;
      5:  return tc5;
      6:  return tc6;
      7:  return tc7;
      8:  return code0;
      9:  return code1;
      10: return code2;
      11: return code3;
      12: return code4;
      13: return code5;
      14: return code6;
      15: return code7;
      default: return 'x;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  // Every output bit is read every nanosecond from the first reset on. Each bit
  // found unknown is reported once a phase and counts as one failure.

  string phase_names [PHASES];
  int    phase     = 0;
  int    samples   [PHASES];
  int    unknown   [PHASES];
  bit    reported  [PHASES * (PLANES * COLUMNS + 1)];
  bit    sampling  = 1'b0;

  initial begin
    phase_names[0] = "reset_low";
    phase_names[1] = "low";
    phase_names[2] = "high";
    phase_names[3] = "low_after_search";
    phase_names[4] = "high_part";
    phase_names[5] = "reset_high";
    phase_names[6] = "high_after_reset";
    for (int p = 0; p < PHASES; p++) begin
      samples[p] = 0;
      unknown[p] = 0;
    end
    foreach (reported[i])
      reported[i] = 1'b0;
  end

  task automatic report(input int bit_index, input string name, input int column);
    int slot;
    slot = phase * (PLANES * COLUMNS + 1) + bit_index;
    if (!reported[slot]) begin
      reported[slot] = 1'b1;
      unknown[phase]++;
      $display("unknown votes=%0d phase=%s signal=%s bit=%0d time_ns=%.1f",
               VOTES, phase_names[phase], name, column, $realtime);
    end
  endtask

  task automatic sample();
    logic [COLUMNS-1:0] value;
    logic               done_now;
    samples[phase]++;
    for (int plane = 0; plane < PLANES; plane++) begin
      value = plane_value(plane);
      for (int c = 0; c < COLUMNS; c++)
        if (value[c] !== 1'b0 && value[c] !== 1'b1)
          report(plane * COLUMNS + c, plane_name(plane), c);
    end
    done_now = done;
    if (done_now !== 1'b0 && done_now !== 1'b1)
      report(PLANES * COLUMNS, "done", 0);
  endtask

  // half a nanosecond off the clock edges
  initial begin
    #0.5;
    forever begin
      if (sampling)
        sample();
      #1;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Reset falls from unknown at 0.2 ns, so the asynchronous reset sees an
  // edge. The second reset falls 3 ns after a rising edge, in a search.

  initial begin
    int failures;

    #0.2 rst_n = 1'b0;
    #0.1 sampling = 1'b1;
    phase = 0;
    repeat (3) @(negedge clk);

    rst_n = 1'b1;
    phase = 1;
    repeat (4) @(negedge clk);

    trim_en = 1'b1;
    phase = 2;
    repeat (SEARCH_CYCLES + 4) @(negedge clk);

    trim_en = 1'b0;
    phase = 3;
    repeat (4) @(negedge clk);

    trim_en = 1'b1;
    phase = 4;
    repeat (3 * (VOTES + 1)) @(posedge clk);

    #3 rst_n = 1'b0;
    phase = 5;
    repeat (3) @(negedge clk);

    rst_n = 1'b1;
    phase = 6;
    repeat (SEARCH_CYCLES + 4) @(negedge clk);
    sampling = 1'b0;

    failures = 0;
    for (int p = 0; p < PHASES; p++) begin
      $display("phase votes=%0d name=%s samples=%0d unknown_bits=%0d", VOTES, phase_names[p], samples[p], unknown[p]);
      failures += unknown[p];
    end
    $display("summary votes=%0d phases=%0d bits=%0d failures=%0d", VOTES, PHASES, PLANES * COLUMNS + 1, failures);
    $finish(0);
  end

endmodule
