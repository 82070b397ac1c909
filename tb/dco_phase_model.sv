// ==============================================================================
// dco_phase_model.sv  per-reference-cycle DCO, divider and TDC model
// ==============================================================================
`timescale 1ps/1fs

module dco_phase_model #(
  parameter real REF_PERIOD   = 2500.0,
  parameter real DECISION_LAG = 300.0
) (
  input  logic        clk_ref,
  input  logic        clk_sd,
  input  logic        dco_arm,
  input  logic [5:0]  band,
  input  logic [62:0] fine,
  input  logic        dither,
  input  logic [2:0]  ratio,
  input  logic [2:0]  start_trim,
  input  logic [6:0]  tres,
  input  logic        searching,
  output logic        clk_fb,
  output logic        tdc_lo,
  output logic        tdc_mid,
  output logic        tdc_hi,
  output logic        tdc_flag
);

  // ----------------------------------------------------------------------------
  // Settings, written by the testbench
  // ----------------------------------------------------------------------------

  // Band table after the transistor DCO at tt: fmax rises in equal steps of
  // hertz, and all 64 loads take a band down by the fine span.
  real         fmax_low     = 2.645e9;
  real         fmax_high    = 8.600e9;
  real         fine_span    = 0.07;
  real         scale        = 1.0;
  real         tres_gain    = 0.15;
  real         start_error  = 0.0;
  real         trim_step    = 0.0;
  real         jitter_rms   = 0.0;
  bit          flag_force   = 1'b0;
  int unsigned seed         = 32'd7411;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real phase_error  = 0.0;
  real tres_ps      = 0.0;
  real loads_now    = 0.0;
  real dither_mean  = 0.0;
  real ring_hz      = 0.0;
  real fire_time    = 0.0;
  bit  fired        = 1'b0;
  bit  running      = 1'b0;
  int  dither_high  = 0;
  int  dither_count = 0;
  int  fb_edges     = 0;

  function automatic real gaussian();
    real u1, u2;
    u1 = (real'($urandom(seed)) + 1.0) / 4294967297.0;
    u2 = real'($urandom(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real band_fmax(input int code);
    return scale * (fmax_low + (fmax_high - fmax_low) * code / 63.0);
  endfunction

  function automatic real frequency(input int code, input real loads);
    return band_fmax(code) * (1.0 - fine_span * loads / 64.0);
  endfunction

  // Scale that puts the given codes exactly on N x 400 MHz
  function automatic real scale_for(input int code, input real loads, input int n);
    real saved, result;
    saved  = scale;
    scale  = 1.0;
    result = n * 1.0e12 / REF_PERIOD / frequency(code, loads);
    scale  = saved;
    return result;
  endfunction

  // Dither is sampled mid-period to stay clear of its own update
  always @(negedge clk_sd) begin
    dither_high  += dither;
    dither_count += 1;
  end

  always @(posedge clk_ref) begin
    real period_ps;

    // Phase advance over the last reference period
    if (dither_count > 0) dither_mean = real'(dither_high) / real'(dither_count);
    ring_hz = frequency(band, loads_now + dither_mean);
    if (running) begin
      period_ps    = (ratio + 8) * 1.0e12 / ring_hz;
      phase_error += period_ps - REF_PERIOD;
      if (jitter_rms > 0.0)
        phase_error += jitter_rms * gaussian();

      // An fb edge more than half a period late meets the next reference
      // edge early, as the TDC reads it. The slip leaves one cycle without
      // its fb edge, and one the other way gives a cycle two.
      fb_edges = 1;
      if (phase_error > REF_PERIOD / 2.0) begin
        phase_error -= REF_PERIOD;
        fb_edges     = 0;
      end else if (phase_error <= -REF_PERIOD / 2.0) begin
        phase_error += REF_PERIOD;
        fb_edges     = 2;
      end
    end else begin
      fb_edges = 0;
    end

    // Ring start: fired on the edge after the arm, first comparison one period later
    if (dco_arm !== 1'b1) begin
      fired   = 1'b0;
      running = 1'b0;
    end else if (fired && !running) begin
      running     = 1'b1;
      phase_error = start_error + trim_step * start_trim;
      fb_edges    = 1;
    end else if (!fired) begin
      fired     = 1'b1;
      fire_time = $realtime;
    end

    dither_high  = 0;
    dither_count = 0;

    // Decisions, held until the next rising edge
    #(DECISION_LAG);
    tres_ps   = tres_gain * tres + 0.5;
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

  // Divided ring clock. Each cycle gets the fb edges that fall within half a
  // period of its reference edge, placed just after that edge: the logic
  // counts them on the falling reference edge and the decisions come from
  // phase_error, so their place within the half period does not matter. This
  // holds while the ring is within half a reference period a cycle of
  // N x 400 MHz. A band search counts a ring far off that, so there the
  // divided clock runs free from the firing edge.
  logic fb_cycle = 1'b0;
  logic fb_free  = 1'b0;

  assign clk_fb = fb_cycle | fb_free;

  always @(posedge clk_ref) begin
    #10;
    if (!searching) begin
      repeat (fb_edges) begin
        fb_cycle = 1'b1;
        #100;
        fb_cycle = 1'b0;
        #100;
      end
    end
  end

  always begin
    fb_free = 1'b0;
    wait (fired && searching);
    while (fired && searching) begin
      #((ratio + 8) * 0.5e12 / frequency(band, loads_now + dither_mean));
      fb_free = 1'b1;
      #((ratio + 8) * 0.5e12 / frequency(band, loads_now + dither_mean));
      fb_free = 1'b0;
    end
  end

  initial {tdc_lo, tdc_mid, tdc_hi, tdc_flag} = 4'b1111;

endmodule
