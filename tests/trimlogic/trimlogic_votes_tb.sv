// =============================================================================
// trimlogic_votes_tb.sv : scripted votes against a reference search
// =============================================================================

`timescale 1ns/1ps

module trimlogic_votes_tb #(
  parameter int VOTES = 5
);

  localparam int  COLUMNS       = 16;
  localparam int  STEPS         = 8;
  localparam int  SEARCH_CYCLES = STEPS * (VOTES + 1);
  localparam real PERIOD_NS     = 10.0;

  logic clk     = 1'b0;
  logic rst_n;
  logic trim_en = 1'b0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  logic [COLUMNS-1:0] q = '0;
  logic [COLUMNS-1:0] fuse0 = '0, fuse1 = '0, fuse2 = '0, fuse3 = '0, fuse4 = '0, fuse5 = '0, fuse6 = '0, fuse7 = '0;
  logic [COLUMNS-1:0] tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7;
  logic [COLUMNS-1:0] code0, code1, code2, code3, code4, code5, code6, code7;
  logic               done;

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
  // Script
  // ---------------------------------------------------------------------------
  // Bit s of a pattern of column c sets the majority of step s. The count of
  // ones steps through every value on its side of half the votes (a tie is no
  // majority), at rotating places. The result sensed with the old code, which
  // the logic must drop, is set against the majority.

  function automatic bit majority(input int column, input int step);
    return ((column * 53 + 29) >> step) & 1;
  endfunction

  function automatic int ones_in(input int column, input int step);
    if (majority(column, step))
      return VOTES / 2 + 1 + (column + step) % (VOTES - VOTES / 2);
    return VOTES / 2 - (column + step) % (VOTES / 2 + 1);
  endfunction

  function automatic bit vote(input int column, input int step, input int index);
    return (index + column + step) % VOTES < ones_in(column, step);
  endfunction

  // The side is the first decision; magnitude bit b is kept when its decision
  // agrees with the side.
  function automatic logic [7:0] trial_code(input int column, input int step);
    logic       side;
    logic [6:0] magnitude;
    if (step == 0)
      return 8'd0;
    side      = majority(column, 0);
    magnitude = '0;
    for (int s = 1; s < step; s++)
      if (majority(column, s) == side)
        magnitude[7 - s] = 1'b1;
    if (step < STEPS)
      magnitude[7 - step] = 1'b1;
    return {side, magnitude};
  endfunction

  function automatic logic [7:0] tc_of(input int column);
    return {tc7[column], tc6[column], tc5[column], tc4[column], tc3[column],
            tc2[column], tc1[column], tc0[column]};
  endfunction

  function automatic logic [7:0] code_of(input int column);
    return {code7[column], code6[column], code5[column], code4[column], code3[column],
            code2[column], code1[column], code0[column]};
  endfunction

  function automatic string verdict(input bit ok);
    if (ok)
      return "ok";
    return "fail";
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // Rising edge 0 starts the search. The result read at edge e is set at the
  // falling edge before it, and TC is read there too.

  int tc_wrong [COLUMNS];

  initial begin
    int failures;
    int done_cycle;

    #0.2 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    trim_en = 1'b1;
    for (int c = 0; c < COLUMNS; c++)
      tc_wrong[c] = 0;

    @(posedge clk);
    done_cycle = -1;
    for (int edge_index = 1; edge_index <= SEARCH_CYCLES + 2; edge_index++) begin
      int step, index;
      @(negedge clk);
      step  = (edge_index - 1) / (VOTES + 1);
      index = (edge_index - 1) % (VOTES + 1);
      #1;
      for (int c = 0; c < COLUMNS; c++) begin
        if (step < STEPS) begin
          q[c] = index == 0 ? !majority(c, step) : vote(c, step, index - 1);
          if (tc_of(c) !== trial_code(c, step))
            tc_wrong[c]++;
        end else begin
          q[c] = 1'b0;
        end
      end
      @(posedge clk);
      #1;
      if (done === 1'b1 && done_cycle < 0)
        done_cycle = edge_index;
    end

    failures = 0;
    for (int c = 0; c < COLUMNS; c++) begin
      logic [7:0] code, expected;
      bit         ok;
      code     = code_of(c);
      expected = trial_code(c, STEPS);
      ok       = code === expected && tc_wrong[c] == 0;
      $display("votes votes=%0d column=%0d code=%b expected=%b tc_wrong=%0d result=%s",
               VOTES, c, code, expected, tc_wrong[c], verdict(ok));
      if (!ok)
        failures++;
    end
    $display("done votes=%0d cycle=%0d expected=%0d result=%s",
             VOTES, done_cycle, SEARCH_CYCLES, verdict(done_cycle == SEARCH_CYCLES));
    if (done_cycle != SEARCH_CYCLES)
      failures++;
    $display("summary votes=%0d columns=%0d failures=%0d", VOTES, COLUMNS, failures);
    $finish(0);
  end

endmodule
