// ==============================================================================
// gear_sweep_tb.sv  acquisition sweep of the loop gears
// ==============================================================================
`timescale 1ps/1fs

module gear_sweep_tb;

  localparam real REF_PERIOD   = 2500.0;
  localparam real SD_PERIOD    = 666.667;
  localparam real JITTER_RMS   = 0.3;
  localparam int  FIRST_CYCLES = 40;
  localparam int  LAST_CYCLES  = 16;
  localparam int  HOLD_CYCLES  = 2000;
  localparam int  GEAR_LIMIT   = 1000;

  // ----------------------------------------------------------------------------
  // Clocks, DUT and model
  // ----------------------------------------------------------------------------

  logic clk_ref = 1'b0;
  logic clk_sd  = 1'b0;
  logic rst_n   = 1'b1;

  initial forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
  initial forever #(SD_PERIOD / 2.0)  clk_sd  = ~clk_sd;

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

  loop_harness #(.REF_PERIOD(REF_PERIOD)) harness (.*);

  `include "register_bus.svh"

  // ----------------------------------------------------------------------------
  // One acquisition
  // ----------------------------------------------------------------------------

  int cases       = 0;
  int misses      = 0;
  int track_shift = 6;

  task automatic run_case(input int n, input real step_pct, input real tres_ps, input real start_error);
    int  code_band, cycle, changes, lock_cycle, drops, last_sign, shift_cycle;
    real worst;
    bit  ok;

    // Band nearest the target at 32 loads, scaled to sit on it exactly
    harness.model.scale     = 1.0;
    harness.model.fine_span = 64.0 * step_pct / 100.0 / (1.0 + 32.0 * step_pct / 100.0);
    harness.model.tres_gain = (tres_ps - 0.5) / 127.0;
    code_band = 0;
    while (code_band < 63 && harness.model.frequency(code_band, 32.0) < n * 400.0e6) code_band++;
    harness.model.scale       = harness.model.scale_for(code_band, 32.0, n);
    harness.model.start_error = start_error;
    harness.model.jitter_rms  = JITTER_RMS;
    harness.model.seed        = 32'(7411 + 97 * cases + 7919 * n);

    #1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    write_register(4'h1, 16'(n - 8));
    write_register(4'h2, 16'(code_band));
    write_register(4'h5, 16'(track_shift));
    write_register(4'h0, 16'h0003);

    // First used code is that of the edge after the firing edge
    while (!harness.dut.run) @(posedge clk_ref);
    cycle      = 0;
    changes    = 0;
    last_sign  = 0;
    lock_cycle = -1;
    shift_cycle = -1;
    drops      = 0;
    worst      = 0.0;
    while (cycle < GEAR_LIMIT + HOLD_CYCLES && (shift_cycle < 0 || cycle < shift_cycle + HOLD_CYCLES)) begin
      @(posedge clk_ref);
      #1;
      cycle++;
      if (cycle > FIRST_CYCLES - LAST_CYCLES && cycle <= FIRST_CYCLES) begin
        if (cycle > FIRST_CYCLES - LAST_CYCLES + 1 && code[2] != last_sign) changes++;
        last_sign = code[2];
      end
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (!locked && lock_cycle >= 0) drops++;
      if (gear == 2'd3 && shift_cycle < 0) shift_cycle = cycle;
      if (shift_cycle >= 0 && (harness.model.phase_error > worst || -harness.model.phase_error > worst))
        worst = (harness.model.phase_error > 0.0) ? harness.model.phase_error : -harness.model.phase_error;
    end

    ok = changes >= 2 && lock_cycle >= 0 && lock_cycle <= FIRST_CYCLES && drops == 0 && shift_cycle >= 0;
    cases++;
    if (!ok) misses++;
    $display("%-4s N %2d  step %.2f %%  Tres %4.1f ps  start %+4.0f ps  band %2d  changes %0d  lock %3d  drops %0d  tracking %4d  |dt| %5.1f ps",
             ok ? "ok" : "MISS", n, step_pct, tres_ps, start_error, code_band, changes, lock_cycle,
             drops, shift_cycle, worst);
    $fflush();
  endtask

  // ----------------------------------------------------------------------------
  // Sweep
  // ----------------------------------------------------------------------------

  real steps  [2] = '{0.09, 0.14};
  real resolutions [2] = '{14.0, 20.0};
  real starts [4] = '{-100.0, -60.0, 60.0, 100.0};

  int first_n = 8;
  int last_n  = 15;

  initial begin
    void'($value$plusargs("first_n=%d", first_n));
    void'($value$plusargs("last_n=%d", last_n));
    void'($value$plusargs("track_shift=%d", track_shift));
    $display("gear sweep: N %0d to %0d, tracking shift %0d", first_n, last_n, track_shift);
    for (int n = first_n; n <= last_n; n++)
      foreach (steps[s])
        foreach (resolutions[r])
          foreach (starts[e])
            run_case(n, steps[s], resolutions[r], starts[e]);
    $display("gear sweep: %0d cases, %0d misses", cases, misses);
    $finish;
  end

endmodule
