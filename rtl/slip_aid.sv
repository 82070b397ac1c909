// ==============================================================================
// slip_aid.sv  integrator step from the cycle-slip rate
// ==============================================================================
module slip_aid #(
  parameter int GAIN = 14336
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        slip,
  input  logic        slip_fast,
  output logic        step_valid,
  output logic        step_up,
  output logic [9:0]  step
);

  // A ring off by a fraction e of its target slips once every 1/e cycles.
  // On each slip the integrator is moved by GAIN / interval sixteenths of a
  // fine load, the interval running from the last slip the same way, and
  // GAIN being 16 x 896 loads per unit of frequency (64 loads over a fine
  // span of 7.1 %, taken about 10 % low so that the step stays short of the
  // error). The first slip after a start comes after half a period of drift
  // from a trimmed start near zero, so its interval from the start counts
  // twice. The step is clipped at the 64 loads of the whole fine range.

  localparam int COUNT_MAX = 1023;

  logic [9:0]  interval;
  logic        have_slip;
  logic        last_fast;

  // Restoring division, one quotient bit a cycle
  logic        busy;
  logic [3:0]  bit_count;
  logic [9:0]  divisor;
  logic [13:0] quotient;
  logic [10:0] remainder;
  logic [10:0] trial;
  logic        trial_fits;

  assign trial      = {remainder[9:0], quotient[13]};
  assign trial_fits = trial >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      interval   <= '0;
      have_slip  <= 1'b0;
      last_fast  <= 1'b0;
      busy       <= 1'b0;
      bit_count  <= '0;
      step_valid <= 1'b0;
      step_up    <= 1'b0;
      step       <= '0;
    end else if (!run) begin
      interval   <= '0;
      have_slip  <= 1'b0;
      busy       <= 1'b0;
      step_valid <= 1'b0;
    end else begin
      step_valid <= 1'b0;
      if (interval != 10'(COUNT_MAX)) interval <= interval + 10'd1;

      if (slip) begin
        interval  <= 10'd1;
        have_slip <= 1'b1;
        last_fast <= slip_fast;
        if ((!have_slip || slip_fast == last_fast) && interval > 10'd1 && !busy) begin
          busy      <= 1'b1;
          bit_count <= 4'd13;
          step_up   <= slip_fast;
        end
      end

      if (busy) begin
        bit_count <= bit_count - 4'd1;
        if (bit_count == 4'd0) begin
          busy       <= 1'b0;
          step_valid <= 1'b1;
          step       <= (quotient[12:9] != 4'd0) ? 10'h3FF : {quotient[8:0], trial_fits};
        end
      end
    end
  end

  // The divider has no reset, because it is read only while busy is set, and
  // busy is set on the edge that loads it.
  always_ff @(posedge clk) begin
    if (run) begin
      if (slip && (!have_slip || slip_fast == last_fast) && interval > 10'd1 && !busy) begin
        divisor   <= have_slip ? interval : (interval[9] ? 10'(COUNT_MAX) : {interval[8:0], 1'b0});
        quotient  <= 14'(GAIN);
        remainder <= '0;
      end

      if (busy) begin
        remainder <= trial_fits ? trial - {1'b0, divisor} : trial;
        quotient  <= {quotient[12:0], trial_fits};
      end
    end
  end

endmodule
