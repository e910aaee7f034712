// =============================================================================
// awahold.sv : real-number model of the awahold macro
// =============================================================================

`timescale 1ns/1ps

module awahold #(
  // read path, clock edge to Q
  parameter real T_CLK_WLEN_NS   = 0.50,   // model_timing.sp: CLK to WLEN, registers and dummy address path
  parameter real T_WLEN_WL_NS    = 0.30,   // model_timing.sp: WLEN to the selected wordline
  parameter real T_WL_SAE_NS     = 0.20,   // model_timing.sp: wordline to SAE through the replica column
  parameter real T_WL_DEAD_NS    = 0.05,   // model_sense.sp: wordline time before the split starts to grow
  parameter real BL_SLEW_MV_NS   = 900.0,  // model_sense.sp: bitline split growth with the wordline high
  parameter real T_SA_NS         = 0.25,   // model_sense.sp: SAE to the amplifier output at SPLIT_SA_MV
  parameter real SPLIT_SA_MV     = 200.0,  // model_sense.sp: split at which T_SA_NS was taken
  parameter real TAU_SA_NS       = 0.05,   // model_sense.sp: latch regeneration time constant
  parameter real T_LATCH_RISE_NS = 0.15,   // model_sense.sp: amplifier output to Q rising
  parameter real T_LATCH_FALL_NS = 0.20,   // model_sense.sp: amplifier output to Q falling
  parameter real T_SAE_TRIM_NS   = 0.40,   // not characterised: CLK to SAE in trim mode
  parameter real SPLIT_FLOOR_MV  = 0.1,    // smallest split the resolve time is taken at

  // sense amplifiers
  parameter real OFFSET_SIGMA_MV = 0.0,    // untrimmed offset, one sigma; 0 gives every column 0
  parameter real LSB_MV          = 0.35,   // trim step of one magnitude code
  parameter real NOISE_MV        = 0.2,    // input-referred noise, one sigma
  parameter int  SEED            = 1,

  // retention
  parameter real DRV_V           = 0.20,   // not characterised: every cell loses its data below this VRET
  parameter real T_WAKE_NS       = 20.0,   // wake budget, RET falling to the first access

  // supply currents
  parameter real Q_READ_PC       = 4.73,   // active bench, tt: mean VDD charge of a cycle, writes and reads alternating
  parameter real Q_WRITE_PC      = 4.73,   // active bench, tt: as Q_READ_PC
  parameter real I_VDD_IDLE_UA   = 1.0,    // not characterised: VDD current with CE low
  parameter real I_VRET_HOLD_NA  = 112.2   // leakage bench, ff 85 C: retention rail current of the held array
) (
  input  logic         CLK,
  input  logic         CE,
  input  logic         WE,
  input  logic [3:0]   A,
  input  logic [15:0]  D,
  output logic [15:0]  Q,
  input  logic         RET,
  input  logic         TRIM_EN,
  input  logic [111:0] TC,
  input  real          VDD,
  input  real          VRET
);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  logic [15:0] memory [16];
  logic        sae = 1'b0;
  logic [15:0] decision;
  logic [15:0] read_word;
  real         vdda;
  real         split_mv;
  real         column_split_mv [16];
  real         t_resolve_ns;
  real         t_wake_done = 0.0;
  real         t_last_edge = -1.0;
  real         period_ns = 0.0;
  real         access_charge_pc = 0.0;
  real         i_vdd_ua;
  real         i_vret_na;

  // bitline split at SAE, growing while the wordline is high
  function automatic real wl_split_mv();
    return BL_SLEW_MV_NS * (T_WL_SAE_NS - T_WL_DEAD_NS);
  endfunction

  // StrongARM regeneration, logarithmic in the input
  function automatic real sa_delay_ns(input real split);
    real magnitude = (split < 0.0) ? -split : split;
    if (magnitude < SPLIT_FLOOR_MV)
      magnitude = SPLIT_FLOOR_MV;
    return T_SA_NS + TAU_SA_NS * $ln(SPLIT_SA_MV / magnitude);
  endfunction

  // INP - INN at SAE: BL stays high for a stored 1, BLB for a 0
  function automatic real column_input_mv(input logic bit_value, input real split);
    if (bit_value === 1'b1)
      return split;
    if (bit_value === 1'b0)
      return -split;
    return 0.0;
  endfunction

  // Column offsets: Irwin-Hall sum of twelve uniforms from a linear
  // congruential sequence, so each column gets a fixed sample for one SEED.
  function automatic real column_offset_mv(input int column);
    int unsigned state;
    real sum;
    state = 32'd2463534242 ^ (column * 32'd2654435761) ^ SEED;
    sum = 0.0;
    for (int k = 0; k < 12; k++) begin
      state = state * 32'd1664525 + 32'd1013904223;
      sum += state / 4294967296.0;
    end
    return OFFSET_SIGMA_MV * (sum - 6.0);
  endfunction

  // ---------------------------------------------------------------------------
  // Array rail
  // ---------------------------------------------------------------------------

  always @*
    vdda = RET ? VRET : VDD;

  // every cell loses its state when the held rail drops below DRV_V
  always @(RET or VRET)
    if (RET && VRET < DRV_V)
      for (int w = 0; w < 16; w++)
        memory[w] = 'x;

  always @(negedge RET)
    t_wake_done = $realtime + T_WAKE_NS;

  // ---------------------------------------------------------------------------
  // Accesses
  // ---------------------------------------------------------------------------

  always @(posedge CLK) begin
    if (t_last_edge >= 0.0)
      period_ns = $realtime - t_last_edge;
    t_last_edge = $realtime;
    access_charge_pc = 0.0;

    // In trim mode SAE follows CLK with the bitlines shorted.
    if (TRIM_EN && !RET) begin
      split_mv = 0.0;
      for (int c = 0; c < 16; c++)
        column_split_mv[c] = 0.0;
      t_resolve_ns = sa_delay_ns(0.0);
      sae <= #(T_SAE_TRIM_NS) 1'b1;
    end else if (CE === 1'b1 && !RET) begin
      // an access before the array rail is back fails
      if ($realtime < t_wake_done) begin
        if (WE !== 1'b0)
          memory[A] = 'x;
        else
          Q <= #(T_CLK_WLEN_NS + T_WLEN_WL_NS + T_WL_SAE_NS) 'x;
      end else if (WE === 1'b1) begin
        access_charge_pc = Q_WRITE_PC;
        memory[A] = D;
      end else if (WE === 1'b0) begin
        access_charge_pc = Q_READ_PC;
        read_word = memory[A];
        split_mv = wl_split_mv();
        for (int c = 0; c < 16; c++)
          column_split_mv[c] = column_input_mv(read_word[c], split_mv);
        t_resolve_ns = sa_delay_ns(split_mv);
        sae <= #(T_CLK_WLEN_NS + T_WLEN_WL_NS + T_WL_SAE_NS) 1'b1;
      end else begin
        memory[A] = 'x;
      end
    end
  end

  // SAE pulse, one nanosecond
  always @(posedge sae)
    sae <= #1.0 1'b0;

  // ---------------------------------------------------------------------------
  // Columns
  // ---------------------------------------------------------------------------

  for (genvar c = 0; c < 16; c++) begin : column

    awahold_column #(
      .OFFSET_MV (column_offset_mv(c)),
      .LSB_MV    (LSB_MV),
      .NOISE_MV  (NOISE_MV),
      .SEED      (SEED + c)
    ) sense (
      .sae      (sae),
      .split_mv (column_split_mv[c]),
      .tc       (TC[7*c +: 7]),
      .q        (decision[c])
    );

    // the output latch moves only when the decision differs from Q
    always @(posedge sae) begin
      #(t_resolve_ns);
      if (!TRIM_EN && $isunknown(read_word[c]))
        Q[c] <= #(T_LATCH_FALL_NS) 1'bx;
      else if (decision[c] !== Q[c])
        Q[c] <= #(decision[c] ? T_LATCH_RISE_NS : T_LATCH_FALL_NS) decision[c];
    end
  end

  // ---------------------------------------------------------------------------
  // Supply currents
  // ---------------------------------------------------------------------------

  always @* begin
    if (RET) begin
      i_vdd_ua  = I_VDD_IDLE_UA;
      i_vret_na = I_VRET_HOLD_NA;
    end else begin
      i_vdd_ua  = I_VDD_IDLE_UA + ((period_ns > 0.0) ? 1.0e3 * access_charge_pc / period_ns : 0.0);
      i_vret_na = 0.0;
    end
  end

endmodule
