// =============================================================================
// awahold_trim.sv : sense amplifier offset trim search
// =============================================================================

`timescale 1ns/1ps

module awahold_trim #(
  parameter int COLUMNS = 16,
  parameter int VOTES   = 5
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   trim_en,
  input  logic [COLUMNS-1:0]     q,
  input  logic [COLUMNS-1:0]     fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7,
  output logic [COLUMNS-1:0]     tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7,
  output logic [COLUMNS-1:0]     code0, code1, code2, code3, code4, code5, code6, code7,
  output logic                   done
);

  // Codes travel as bit planes, bit k of column c on tck[c], because the
  // ngspice Icarus bridge fails on a port wider than 32 bits that is not a
  // multiple of 32.

  localparam int COUNT_BITS = $clog2(VOTES + 1);

  // search state
  logic                  running;
  logic [2:0]            step;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] ones [COLUMNS];
  logic [7:0]            trial [COLUMNS];

  // step 0 finds the side, steps 1 to 7 try magnitude bits 6 to 0
  function automatic logic [7:0] decide(input logic [7:0] now,
                                        input logic [2:0] at,
                                        input logic       high);
    logic [7:0] next;
    next = now;
    if (at == 3'd0) begin
      next = {high, 7'b1000000};
    end else begin
      if (high != now[7])
        next[7 - at] = 1'b0;
      if (at != 3'd7)
        next[6 - at] = 1'b1;
    end
    return next;
  endfunction

  // votes and decisions, rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      done    <= 1'b0;
      step    <= '0;
      count   <= '0;
      for (int c = 0; c < COLUMNS; c++) begin
        ones[c]  <= '0;
        trial[c] <= '0;
      end
    end else if (!trim_en) begin
      running <= 1'b0;
      done    <= 1'b0;
      step    <= '0;
      count   <= '0;
    end else if (!running && !done) begin
      running <= 1'b1;
      count   <= '0;
      for (int c = 0; c < COLUMNS; c++) begin
        ones[c]  <= '0;
        trial[c] <= '0;
      end
    end else if (running) begin
      // the first result after a code change came from the old code
      if (count == '0) begin
        count <= count + 1'b1;
      end else if (count != COUNT_BITS'(VOTES)) begin
        count <= count + 1'b1;
        for (int c = 0; c < COLUMNS; c++)
          ones[c] <= ones[c] + q[c];
      end else begin
        count <= '0;
        for (int c = 0; c < COLUMNS; c++) begin
          trial[c] <= decide(trial[c], step, (ones[c] + q[c]) > VOTES / 2);
          ones[c]  <= '0;
        end
        if (step == 3'd7) begin
          running <= 1'b0;
          done    <= 1'b1;
        end else begin
          step <= step + 1'b1;
        end
      end
    end
  end

  // code port for the tester
  always_comb begin
    for (int c = 0; c < COLUMNS; c++)
      {code7[c], code6[c], code5[c], code4[c], code3[c], code2[c], code1[c], code0[c]} = trial[c];
  end

  // TC moves on the falling edge only, while the amplifiers are in reset
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      {tc7, tc6, tc5, tc4, tc3, tc2, tc1, tc0} <= '0;
    else if (trim_en)
      {tc7, tc6, tc5, tc4, tc3, tc2, tc1, tc0} <= {code7, code6, code5, code4, code3, code2, code1, code0};
    else
      {tc7, tc6, tc5, tc4, tc3, tc2, tc1, tc0} <= {fuse7, fuse6, fuse5, fuse4, fuse3, fuse2, fuse1, fuse0};
  end

endmodule
