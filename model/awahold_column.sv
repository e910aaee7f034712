// =============================================================================
// awahold_column.sv : sense amplifier of one column with its trim bank
// =============================================================================

`timescale 1ns/1ps

module awahold_column #(
  parameter real OFFSET_MV = 0.0,   // trip point INP - INN at code 0, mV
  parameter real LSB_MV    = 0.35,  // trip point move per magnitude step, mV
  parameter real NOISE_MV  = 0.2,   // input-referred noise, one sigma, mV
  parameter int  SEED      = 1
) (
  input  logic       sae,           // decides on the rising edge
  input  real        split_mv,      // INP - INN at the decision, mV
  input  logic [7:0] tc,            // {side, magnitude[6:0]}
  output logic       q              // 1 when split_mv plus noise is above the trip point
);

  // noise in steps of a millionth of a sigma
  localparam int NOISE_STEPS = 1000000;

  int  seed_state = SEED;
  real noise_mv;

  // the side bit high steers the bank to X and raises the trip point
  function automatic real trip_mv(input logic [7:0] code);
    return OFFSET_MV + (code[7] ? 1.0 : -1.0) * real'(code[6:0]) * LSB_MV;
  endfunction

  // decision
  always @(posedge sae) begin
    noise_mv = NOISE_MV * real'($dist_normal(seed_state, 0, NOISE_STEPS)) / NOISE_STEPS;
    if (sae !== 1'b1 || $isunknown(tc))
      q <= 1'bx;
    else
      q <= (split_mv + noise_mv > trip_mv(tc));
  end

endmodule
