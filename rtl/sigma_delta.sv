// ==============================================================================
// sigma_delta.sv  first-order dithered modulator for the fine fraction
// ==============================================================================
module sigma_delta (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic [9:0] fraction,
  input  logic       clk_sd,
  input  logic       rst_sd_n,
  output logic       dither
);

  localparam logic [14:0] LFSR_SEED = 15'h2A5D;

  // ----------------------------------------------------------------------------
  // Reference side
  // ----------------------------------------------------------------------------

  // The fraction is written to two holding registers in turn, so each one is
  // stable for two reference periods. That covers the three clk_sd periods of
  // the pointer synchroniser down to clk_sd = 800 MHz (N = 8).
  logic [9:0] hold_even;
  logic [9:0] hold_odd;
  logic       newest_odd;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) newest_odd <= 1'b0;
    else            newest_odd <= ~newest_odd;
  end

  // The holding registers have no reset. Each one is written at the edge
  // that points to it, before the modulator side can take it.
  always_ff @(posedge clk_ref) begin
    if (newest_odd) hold_even <= fraction;
    else            hold_odd  <= fraction;
  end

  // ----------------------------------------------------------------------------
  // Modulator side
  // ----------------------------------------------------------------------------

  // Pointer synchroniser and capture
  logic       pointer_sync1;
  logic       pointer_sync2;
  logic       pointer_seen;
  logic [9:0] level;

  always_ff @(posedge clk_sd or negedge rst_sd_n) begin
    if (!rst_sd_n) begin
      pointer_sync1 <= 1'b0;
      pointer_sync2 <= 1'b0;
      pointer_seen  <= 1'b0;
      level         <= '0;
    end else begin
      pointer_sync1 <= newest_odd;
      pointer_sync2 <= pointer_sync1;
      pointer_seen  <= pointer_sync2;
      if (pointer_sync2 != pointer_seen)
        level <= pointer_sync2 ? hold_odd : hold_even;
    end
  end

  // Dither source, x^15 + x^14 + 1
  logic [14:0] lfsr;

  always_ff @(posedge clk_sd or negedge rst_sd_n) begin
    if (!rst_sd_n) lfsr <= LFSR_SEED;
    else           lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  end

  // Accumulator
  // The dither bit enters as carry in, so the mean output is high by half an
  // input LSB (1/2048 of a fine load). The loop integrator absorbs it.
  logic [9:0] accumulator;
  logic [9:0] accumulator_next;
  logic       overflow;

  prefix_adder #(.WIDTH(10)) adder (
    .a         (accumulator),
    .b         (level),
    .carry_in  (lfsr[14]),
    .sum       (accumulator_next),
    .carry_out (overflow)
  );

  always_ff @(posedge clk_sd or negedge rst_sd_n) begin
    if (!rst_sd_n) begin
      accumulator <= '0;
      dither      <= 1'b0;
    end else begin
      accumulator <= accumulator_next;
      dither      <= overflow;
    end
  end

endmodule
