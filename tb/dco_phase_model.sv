// ==============================================================================
// dco_phase_model.sv  per-reference-cycle DCO and TDC model
// ==============================================================================
`timescale 1ps/1fs

module dco_phase_model #(
  parameter real REF_PERIOD   = 2500.0,
  parameter real FINE_GAIN    = 0.0011,
  parameter real FINE_CENTRE  = 32.0,
  parameter real DECISION_LAG = 300.0
) (
  input  logic        clk_ref,
  input  logic        clk_sd,
  input  logic        dco_arm,
  input  logic [62:0] fine,
  input  logic        dither,
  input  logic [6:0]  tres,
  output logic        tdc_lo,
  output logic        tdc_mid,
  output logic        tdc_hi,
  output logic        tdc_flag
);

  // ----------------------------------------------------------------------------
  // Settings, written by the testbench
  // ----------------------------------------------------------------------------

  real         start_error  = 0.0;
  real         centre_shift = 0.0;
  real         jitter_rms   = 0.0;
  bit          flag_force   = 1'b0;
  int unsigned seed         = 32'd7411;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real phase_error  = 0.0;
  real tres_ps      = 0.0;
  real loads_now    = 0.0;
  bit  fired        = 1'b0;
  bit  running      = 1'b0;
  int  dither_high  = 0;
  int  dither_count = 0;

  function automatic real gaussian();
    real u1, u2;
    u1 = (real'($urandom(seed)) + 1.0) / 4294967297.0;
    u2 = real'($urandom(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real frequency(input real loads);
    return 1.0 - FINE_GAIN * (loads - FINE_CENTRE);
  endfunction

  // Dither is sampled mid-period to stay clear of its own update
  always @(negedge clk_sd) begin
    dither_high  += dither;
    dither_count += 1;
  end

  always @(posedge clk_ref) begin
    real target, loads;

    // Phase advance over the last reference period
    if (running) begin
      loads  = loads_now + ((dither_count > 0) ? real'(dither_high) / real'(dither_count) : 0.0);
      target = frequency(FINE_CENTRE + centre_shift);
      phase_error += REF_PERIOD * (target - frequency(loads)) / target;
      if (jitter_rms > 0.0)
        phase_error += jitter_rms * gaussian();
    end

    // Ring start: fired on the edge after the arm, first comparison one period later
    if (!dco_arm) begin
      fired   = 1'b0;
      running = 1'b0;
    end else if (fired && !running) begin
      running     = 1'b1;
      phase_error = start_error;
    end else if (!fired) begin
      fired = 1'b1;
    end

    dither_high  = 0;
    dither_count = 0;

    // Decisions, held until the next rising edge
    #(DECISION_LAG);
    tres_ps   = 0.15 * tres + 0.5;
    loads_now = $countones(fine);
    if (running) begin
      tdc_lo   = phase_error > -tres_ps;
      tdc_mid  = phase_error > 0.0;
      tdc_hi   = phase_error > tres_ps;
      tdc_flag = flag_force || phase_error > 2.0 * tres_ps;
    end else begin
      {tdc_lo, tdc_mid, tdc_hi, tdc_flag} = 4'b1111;
    end
  end

  initial {tdc_lo, tdc_mid, tdc_hi, tdc_flag} = 4'b1111;

endmodule
