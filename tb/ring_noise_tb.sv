// ==============================================================================
// ring_noise_tb.sv  logic on a noisy ring, one line a resolution window
// ==============================================================================
`timescale 1ps/1fs

module ring_noise_tb;

  localparam real REF_PERIOD = 2500.0;
  localparam real FINE_SPAN  = 0.071;
  localparam real LOADS_AT   = 32.3;
  localparam int  RATIO      = 15;
  localparam int  WINDOW     = 2000;

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  // DCO white FM as a walk a reference cycle, white noise at the TDC input,
  // and the Tres of code 0 and of each code step, as the tracking bench
  // measures them at tt
  real walk_ps     = 0.22;
  real input_ps    = 0.30;
  real tres_zero   = 0.239;
  real tres_step   = 0.1507;
  int  windows     = 52;
  int  track_shift = 6;
  int  tres_start  = 127;
  int  seed_walk   = 11;
  int  seed_input  = 1011;

  // ----------------------------------------------------------------------------
  // Clocks and DUT
  // ----------------------------------------------------------------------------

  logic clk_ref = 1'b0;
  logic clk_sd  = 1'b0;
  logic clk_fb  = 1'b0;
  logic rst_n   = 1'b1;

  initial forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  logic              tdc_lo   = 1'b1;
  logic              tdc_mid  = 1'b1;
  logic              tdc_hi   = 1'b1;
  logic              tdc_flag = 1'b1;
  logic [3:0]        reg_address    = 4'h0;
  logic [15:0]       reg_write_data = 16'h0000;
  logic              reg_write      = 1'b0;
  logic [15:0]       reg_read_data;
  logic [5:0]        band;
  logic [62:0]       fine;
  logic              dither, dco_arm, locked;
  logic [2:0]        ratio, start_trim;
  logic [6:0]        tres;
  logic [1:0]        gear;
  logic signed [2:0] code;
  logic [19:0]       fine_word;
  logic              cal_busy, cal_fail;

  woltile_ctrl dut (.*);

  `include "register_bus.svh"

  // ----------------------------------------------------------------------------
  // Ring
  // ----------------------------------------------------------------------------

  // The ring's cycles are integrated between every change of its loads, so
  // the dither's own edges on clk_sd (the ring divided by four) set the
  // phase, as in the transistor ring.
  real fmax;
  real f_now;
  real ring_cycles;
  real last_change;
  real dt;
  real input_noise;
  bit  running = 1'b0;
  int  fb_edges;

  function automatic real gaussian(input bit input_stream);
    real u1, u2;
    if (input_stream) begin
      u1 = ($itor($random(seed_input)) + 2147483648.5) / 4294967296.0;
      u2 = ($itor($random(seed_input)) + 2147483648.5) / 4294967296.0;
    end else begin
      u1 = ($itor($random(seed_walk)) + 2147483648.5) / 4294967296.0;
      u2 = ($itor($random(seed_walk)) + 2147483648.5) / 4294967296.0;
    end
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real ring_hz();
    return fmax * (1.0 - FINE_SPAN * ($countones(fine) + dither) / 64.0);
  endfunction

  always @(fine or dither) begin
    if (running) begin
      ring_cycles += f_now * ($realtime - last_change) * 1e-12;
      last_change  = $realtime;
      f_now        = ring_hz();
    end
  end

  initial begin
    wait (running);
    forever #(2.0e12 / f_now) clk_sd = ~clk_sd;
  end

  // Time error at each reference edge and the decisions half a period on
  always @(posedge clk_ref) begin
    if (running) begin
      real tres_ps, sample;
      ring_cycles += f_now * ($realtime - last_change) * 1e-12;
      last_change  = $realtime;
      dt          += (RATIO - ring_cycles) / f_now * 1e12 + walk_ps * gaussian(1'b0);
      ring_cycles  = 0.0;
      fb_edges     = 1;
      if (dt > REF_PERIOD / 2.0) begin
        dt       -= REF_PERIOD;
        fb_edges  = 0;
      end else if (dt <= -REF_PERIOD / 2.0) begin
        dt       += REF_PERIOD;
        fb_edges  = 2;
      end
      input_noise = input_ps * gaussian(1'b1);
      #300;
      tres_ps  = tres_zero + tres_step * tres;
      sample   = dt + input_noise;
      tdc_lo   = sample > -tres_ps;
      tdc_mid  = sample > 0.0;
      tdc_hi   = sample > tres_ps;
      tdc_flag = sample > 2.0 * tres_ps;
    end
  end

  always @(posedge clk_ref) begin
    if (running) begin
      #10;
      repeat (fb_edges) begin
        clk_fb = 1'b1;
        #100;
        clk_fb = 1'b0;
        #100;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  int  unlocked, steps_back, falls, tracking, outer, samples;
  real sum, squares;
  logic [1:0] last_gear;

  initial begin
    void'($value$plusargs("walk=%f", walk_ps));
    void'($value$plusargs("input=%f", input_ps));
    void'($value$plusargs("windows=%d", windows));
    void'($value$plusargs("track_shift=%d", track_shift));
    void'($value$plusargs("tres=%d", tres_start));
    void'($value$plusargs("seed=%d", seed_walk));
    seed_input = seed_walk + 1000;
    fmax       = RATIO * 400.0e6 / (1.0 - FINE_SPAN * LOADS_AT / 64.0);
    $display("ring noise: walk %.3f ps, input %.3f ps, tracking shift %0d, Tres from code %0d, seed %0d",
             walk_ps, input_ps, track_shift, tres_start, seed_walk);

    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    write_register(4'h1, 16'(RATIO - 8));
    write_register(4'h2, 16'd32);
    write_register(4'h3, 16'd32);
    write_register(4'h4, 16'd0);
    write_register(4'h5, 16'(track_shift));
    write_register(4'h7, 16'(tres_start));
    write_register(4'h0, 16'h0003);
    wait (dco_arm);
    @(posedge clk_ref);
    #1;
    f_now       = ring_hz();
    last_change = $realtime;
    ring_cycles = 0.0;
    dt          = 40.0;
    running     = 1'b1;
    last_gear   = gear;

    // Each line covers 2000 reference cycles, not a resolution window, which
    // pauses while the gears are below 3.
    for (int block = 0; block < windows; block++) begin
      unlocked   = 0;
      steps_back = 0;
      falls      = 0;
      tracking   = 0;
      outer      = 0;
      samples    = 0;
      sum        = 0.0;
      squares    = 0.0;
      repeat (WINDOW) begin
        @(posedge clk_ref);
        #1;
        if (!locked) unlocked++;
        if (locked && gear < last_gear) begin
          steps_back++;
          if (gear == 2'd0) falls++;
        end
        last_gear = gear;
        if (gear == 2'd3) tracking++;
        if (code == 3'sd3 || code == -3'sd3) outer++;
        sum     += dt;
        squares += dt * dt;
        samples++;
      end
      $display("block %3d  Tres code %3d.%0d  flags %0d  unlocked %4d  steps back %3d  to gear 0 %3d  gear 3 %4d  outer %4d  sigma %6.3f ps",
               block, tres, dut.resolution.tres_half, dut.resolution.flag_count_last, unlocked, steps_back,
               falls, tracking, outer, $sqrt(squares / samples - (sum / samples) ** 2));
      $fflush();
    end
    $finish;
  end

endmodule
