// =============================================================================
// trimlogic_tb.sv : trim search on model columns, self-checking
// =============================================================================

`timescale 1ns/1ps

module trimlogic_tb #(
  parameter int  VOTES      = 5,
  parameter real NOISE_MV   = 0.1,
  parameter int  CASES      = 8,
  parameter int  SEARCHES   = 2,
  parameter int  FIRST_SEED = 1
);

  localparam int  COLUMNS       = 16;
  localparam real LSB_MV        = 0.35;
  localparam real SIGMA_MV      = 3.3;
  localparam int  SEARCH_CYCLES = 8 * (VOTES + 1);
  localparam real PERIOD_NS     = 10.0;
  localparam real SAE_DELAY_NS  = 2.0;

  // ---------------------------------------------------------------------------
  // Seeded offsets
  // ---------------------------------------------------------------------------
  // Offsets are parameters of the column, so they are drawn at elaboration:
  // splitmix64 gives two uniforms for each column and Box-Muller a normal.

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

  // Beyond the trim range no code is best, so an offset is clipped to 126 LSB.
  function automatic real offset_mv(input int seed, input int column);
    longint unsigned base;
    real normal, offset;
    base   = 64'(seed) * 64'd1000 + 64'(column) * 64'd2;
    normal = $sqrt(-2.0 * $ln(uniform(base))) * $cos(6.283185307179586 * uniform(base + 1));
    offset = SIGMA_MV * normal;
    if (offset > 126.0 * LSB_MV)
      offset = 126.0 * LSB_MV;
    if (offset < -126.0 * LSB_MV)
      offset = -126.0 * LSB_MV;
    return offset;
  endfunction

  // signed code: + magnitude with the side bit high, - with it low
  function automatic int signed_code(input logic [7:0] code);
    return code[7] ? int'(code[6:0]) : -int'(code[6:0]);
  endfunction

  // nearest code to a zero trip point, inside the range
  function automatic int best_code(input real offset);
    int best;
    best = $rtoi(-offset / LSB_MV + (offset < 0.0 ? 0.5 : -0.5));
    if (best > 127)
      best = 127;
    if (best < -127)
      best = -127;
    return best;
  endfunction

  // A conditional of two literals pads the shorter one, so results are strings.
  function automatic string verdict(input bit ok, input string failed);
    if (ok)
      return "ok";
    return failed;
  endfunction

  // fused codes, distinct for every column
  function automatic logic [7:0] fused(input int column);
    return 8'((column * 37 + 11) % 256);
  endfunction

  // ---------------------------------------------------------------------------
  // Clock, sense enable and shared inputs
  // ---------------------------------------------------------------------------
  // SAE fires on every rising edge in trim mode, after the macro's own delay,
  // so the trim logic sees each decision at the next rising edge.

  logic clk     = 1'b0;
  logic rst_n   = 1'b0;
  logic trim_en = 1'b0;
  logic sae;
  real  split_mv = 0.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;
  assign #(SAE_DELAY_NS) sae = clk & trim_en;

  logic [COLUMNS-1:0] fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7;
  initial
    for (int c = 0; c < COLUMNS; c++)
      {fuse7[c], fuse6[c], fuse5[c], fuse4[c], fuse3[c], fuse2[c], fuse1[c], fuse0[c]} = fused(c);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // cycle counts rising edges from the one that starts the search (0); every
  // case is sampled 1 ns after each edge.

  int   cycle     = -1;
  int   search    = 0;
  int   failures  = 0;
  int   columns   = 0;
  event sampled;
  event fuse_check;
  event code_check;
  event search_end;

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    #1 -> fuse_check;
    #1;

    for (search = 1; search <= SEARCHES; search++) begin
      @(negedge clk);
      trim_en = 1'b1;
      for (cycle = 0; cycle <= SEARCH_CYCLES + 3; cycle++) begin
        @(posedge clk);
        #1 -> sampled;
        #1;
      end
      @(negedge clk);
      #1 -> code_check;
      #1 -> search_end;
      #1;

      @(negedge clk);
      trim_en = 1'b0;
      cycle = -1;
      @(negedge clk);
      #1 -> fuse_check;
      #1;
    end

    #1 $display("summary votes=%0d cases=%0d searches=%0d columns=%0d failures=%0d",
                VOTES, CASES, CASES * SEARCHES, columns, failures);
    $finish(0);
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  for (genvar k = 0; k < CASES; k++) begin : cases
    localparam int SEED = FIRST_SEED + k;

    logic [COLUMNS-1:0] q;
    logic [COLUMNS-1:0] tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7;
    logic [COLUMNS-1:0] code0, code1, code2, code3, code4, code5, code6, code7;
    logic               done;

    for (genvar c = 0; c < COLUMNS; c++) begin : columns
      awahold_column #(
        .OFFSET_MV (offset_mv(SEED, c)),
        .LSB_MV    (LSB_MV),
        .NOISE_MV  (NOISE_MV),
        .SEED      (1000 * SEED + c)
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

    function automatic logic [7:0] code_of(input int column);
      return {code7[column], code6[column], code5[column], code4[column], code3[column],
              code2[column], code1[column], code0[column]};
    endfunction

    function automatic logic [7:0] tc_of(input int column);
      return {tc7[column], tc6[column], tc5[column], tc4[column], tc3[column],
              tc2[column], tc1[column], tc0[column]};
    endfunction

    // done rises exactly SEARCH_CYCLES edges after the start and stays high
    int done_cycle = -1;
    bit done_early = 1'b0;
    bit done_fell  = 1'b0;

    always @(sampled) begin
      if (done === 1'b1 && done_cycle < 0)
        done_cycle = cycle;
      if (done !== 1'b1 && done_cycle >= 0)
        done_fell = 1'b1;
      if (done !== 1'b0 && cycle < SEARCH_CYCLES)
        done_early = 1'b1;
    end

    always @(search_end) begin
      bit ok;
      ok = done_cycle == SEARCH_CYCLES && !done_early && !done_fell;
      $display("done votes=%0d seed=%0d search=%0d cycle=%0d expected=%0d result=%s",
               VOTES, SEED, search, done_cycle, SEARCH_CYCLES, verdict(ok, "fail"));
      if (!ok)
        failures++;
      done_cycle = -1;
      done_early = 1'b0;
      done_fell  = 1'b0;

      for (int c = 0; c < COLUMNS; c++) begin
        logic [7:0] code;
        real        offset;
        int         found, best;
        code   = code_of(c);
        offset = offset_mv(SEED, c);
        found  = signed_code(code);
        best   = best_code(offset);
        ok     = !$isunknown(code) && found - best <= 1 && best - found <= 1;
        $display("column votes=%0d seed=%0d search=%0d column=%0d offset_mv=%.4f code=%b found=%0d best=%0d result=%s",
                 VOTES, SEED, search, c, offset, code, found, best, verdict(ok, "miss"));
        columns++;
        if (!ok)
          failures++;
      end
    end

    // TC carries the codes with trim_en high and the fuses with it low
    task automatic check_port(input string mode);
      bit ok;
      ok = 1'b1;
      for (int c = 0; c < COLUMNS; c++)
        if (tc_of(c) !== (mode == "code" ? code_of(c) : fused(c)))
          ok = 1'b0;
      if (mode == "fuse" && done !== 1'b0)
        ok = 1'b0;
      $display("port votes=%0d seed=%0d search=%0d mode=%s result=%s",
               VOTES, SEED, search, mode, verdict(ok, "fail"));
      if (!ok)
        failures++;
    endtask

    always @(fuse_check) check_port("fuse");
    always @(code_check) check_port("code");
  end

endmodule
