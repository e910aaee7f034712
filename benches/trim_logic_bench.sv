// =============================================================================
// trim_logic_bench.sv : the trim logic as the transistor trim bench drives it
// =============================================================================
// The trim bench holds every fuse input low, so they are tied here and the
// co-simulated instance has 19 inputs. ngspice's Icarus bridge stopped at
// circuit set-up with "realloc: can't allocate -2147483648 bytes" once the
// instance had 146 or more input bits (3 controls, 16 sense results and 128
// fuse bits make 147), and set up with 144.

`timescale 1ns/1ps

module trim_logic_bench #(
  parameter int COLUMNS = 16,
  parameter int VOTES   = 1
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               trim_en,
  input  logic [COLUMNS-1:0] q,
  output logic [COLUMNS-1:0] tc0, tc1, tc2, tc3, tc4, tc5, tc6, tc7,
  output logic [COLUMNS-1:0] code0, code1, code2, code3, code4, code5, code6, code7,
  output logic               done
);

  localparam logic [COLUMNS-1:0] NONE = '0;

  awahold_trim #(.COLUMNS(COLUMNS), .VOTES(VOTES)) trim (
    .clk, .rst_n, .trim_en, .q,
    .fuse0(NONE), .fuse1(NONE), .fuse2(NONE), .fuse3(NONE),
    .fuse4(NONE), .fuse5(NONE), .fuse6(NONE), .fuse7(NONE),
    .tc0, .tc1, .tc2, .tc3, .tc4, .tc5, .tc6, .tc7,
    .code0, .code1, .code2, .code3, .code4, .code5, .code6, .code7,
    .done
  );

endmodule
