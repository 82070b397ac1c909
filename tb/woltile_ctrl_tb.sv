// ==============================================================================
// woltile_ctrl_tb.sv  self-checking closed-loop testbench for woltile_ctrl
// ==============================================================================
`timescale 1ps/1fs

module woltile_ctrl_tb;

  localparam real REF_PERIOD    = 2500.0;
  localparam real SD_PERIOD     = 666.667;
  localparam real CENTRE_LOADS  = 32.0;
  localparam int  WORD_CENTRE   = 32 << 14;
  localparam int  LOCK_LIMIT    = 40;
  localparam int  HOLD_CYCLES   = 3000;
  localparam int  WINDOW        = 2000;
  localparam int  TRACK_CYCLES  = 4000;
  localparam int  GEAR_TIMEOUT  = 400;
  localparam real JITTER_RMS    = 0.3;
  localparam int  TRES_COLD     = 127;
  localparam int  TRES_WARM     = 22;
  localparam int  CAL_TIMEOUT   = 40000;
  localparam int  RELOCK_LIMIT  = 60;
  localparam int  DVFS_LIMIT    = 240;
  localparam int  RECOVER_LIMIT = 4000;
  localparam real START_ERROR   = 40.0;
  localparam real UNTRIMMED     = -70.0;
  localparam real TRIM_STEP     = 20.0;
  localparam real TOP_HZ        = 6.0e9;
  localparam real STEP_HZ       = 400.0e6;
  localparam int  STALE_LIMIT   = 2000;
  localparam real FALSE_LOCK    = 0.0025;
  localparam int  STEP_SETTLE   = 256;

  localparam logic [3:0] ADDR_CONTROL         = 4'h0;
  localparam logic [3:0] ADDR_RATIO           = 4'h1;
  localparam logic [3:0] ADDR_BAND_PRESET     = 4'h2;
  localparam logic [3:0] ADDR_INTEGER_PRESET  = 4'h3;
  localparam logic [3:0] ADDR_FRACTION_PRESET = 4'h4;
  localparam logic [3:0] ADDR_TRES_INITIAL    = 4'h7;
  localparam logic [3:0] ADDR_STATUS          = 4'hA;
  localparam logic [3:0] ADDR_TRES            = 4'hC;
  localparam logic [3:0] ADDR_TABLE_INDEX     = 4'hD;
  localparam logic [3:0] ADDR_TABLE_ENTRY     = 4'hE;

  localparam logic [15:0] RUN_LOOP   = 16'h0003;
  localparam logic [15:0] HOLD_LOOP  = 16'h0007;
  localparam logic [15:0] CALIBRATE  = 16'h000B;
  localparam logic [15:0] CLEAR_FLAG = 16'h0010;

  // ----------------------------------------------------------------------------
  // Clocks and DUT
  // ----------------------------------------------------------------------------

  logic clocks_on = 1'b0;
  logic clk_ref   = 1'b0;
  logic clk_sd    = 1'b0;
  logic rst_n     = 1'b1;

  initial forever #(REF_PERIOD / 2.0) clk_ref = clocks_on ? ~clk_ref : 1'b0;
  initial forever #(SD_PERIOD / 2.0)  clk_sd  = clocks_on ? ~clk_sd  : 1'b0;

  logic [3:0]        reg_address    = 4'h0;
  logic [15:0]       reg_write_data = 16'h0000;
  logic              reg_write      = 1'b0;
  logic [15:0]       reg_read_data;
  logic [5:0]        band;
  logic [62:0]       fine;
  logic              dither;
  logic [2:0]        ratio;
  logic [6:0]        tres;
  logic              dco_arm;
  logic [2:0]        start_trim;
  logic              locked;
  logic [1:0]        gear;
  logic signed [2:0] code;
  logic [19:0]       fine_word;
  logic              cal_busy;
  logic              cal_fail;

  loop_harness #(.REF_PERIOD(REF_PERIOD)) harness (.*);

  wire [129:0] outputs = {reg_read_data, band, fine, dither, ratio, tres, dco_arm,
                          start_trim, locked, gear, code, fine_word, cal_busy, cal_fail};

  // ----------------------------------------------------------------------------
  // Reporting
  // ----------------------------------------------------------------------------

  int passed   = 0;
  int failed   = 0;
  int cycle    = 0;
  bit x_watch  = 1'b0;
  int x_events = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS  %s  (%s)", name, detail);
    end else begin
      failed++;
      $display("FAIL  %s  (%s)", name, detail);
    end
  endtask

  // Unknown outputs at either clock edge once the first reset has been applied
  always @(clk_ref) begin
    if (x_watch && $isunknown(outputs)) begin
      if (x_events == 0) $display("      unknown output at %0t ps: %b", $time, outputs);
      x_events++;
    end
  end

  // ----------------------------------------------------------------------------
  // Bus and sequence tasks
  // ----------------------------------------------------------------------------

  task automatic step();
    @(posedge clk_ref);
    #1;
    cycle++;
  endtask

  `include "register_bus.svh"

  task automatic apply_reset();
    clocks_on = 1'b1;
    rst_n     = 1'b0;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    x_watch = 1'b1;
  endtask

  task automatic set_model(input real start_error, input real centre_shift, input bit flag_force);
    harness.model.start_error  = start_error;
    harness.model.trim_step    = 0.0;
    harness.model.scale        = harness.model.scale_for(32, CENTRE_LOADS + centre_shift, 15);
    harness.model.jitter_rms   = JITTER_RMS;
    harness.model.flag_force   = flag_force;
  endtask

  task automatic start_loop(input int preset_word, input int tres_initial);
    write_register(ADDR_RATIO,           16'd7);
    write_register(ADDR_BAND_PRESET,     16'd32);
    write_register(ADDR_INTEGER_PRESET,  16'(preset_word >> 14));
    write_register(ADDR_FRACTION_PRESET, 16'(preset_word & 16'h3FFF));
    write_register(ADDR_TRES_INITIAL,    16'(tres_initial));
    write_register(ADDR_CONTROL,         16'h0003);
  endtask

  // Runs until dco_arm rises and returns the cycle of the firing edge
  task automatic wait_fire(output int fire_cycle);
    int limit;
    limit = cycle + 20;
    while (!dco_arm && cycle < limit) step();
    fire_cycle = cycle + 1;
  endtask

  // Runs until the tracking gear, returns its first cycle or -1
  task automatic wait_tracking(output int track_cycle);
    int limit;
    limit = cycle + GEAR_TIMEOUT;
    while (gear != 2'd3 && cycle < limit) step();
    track_cycle = (gear == 2'd3) ? cycle : -1;
  endtask

  function automatic real abs_real(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // ----------------------------------------------------------------------------
  // (a) acquisition from a start error
  // ----------------------------------------------------------------------------

  task automatic case_lock(input real start_error, input int tres_initial);
    int    fire_cycle, lock_cycle, drops, first_step, expected;
    bit    preset_held;
    string label, detail;

    label = $sformatf("(a) Tres code %0d, start %+0.0f ps", tres_initial, start_error);
    apply_reset();
    set_model(start_error, 0.0, 1'b0);
    start_loop(WORD_CENTRE, tres_initial);
    wait_fire(fire_cycle);

    // Preset held through the ignored decisions at the firing edge and one period later
    preset_held = 1'b1;
    while (cycle < fire_cycle + 1) begin
      step();
      if ($countones(fine) != 32) preset_held = 1'b0;
    end
    step();
    first_step = $countones(fine);
    // approach gain beta = 2 on a code of 3: six loads
    expected   = (start_error > 0.0) ? 26 : 38;
    check({label, " preset held until the first valid decision"}, preset_held, "fine 32 loads");
    check({label, " first correction has the right sign"}, first_step == expected,
          $sformatf("fine %0d loads, expected %0d", first_step, expected));

    // Lock and hold
    lock_cycle = -1;
    drops      = 0;
    while (cycle < fire_cycle + LOCK_LIMIT + HOLD_CYCLES) begin
      step();
      if (locked && lock_cycle < 0) lock_cycle = cycle;
      if (!locked && lock_cycle >= 0) drops++;
    end
    if (lock_cycle >= 0) detail = $sformatf("locked %0d cycles after the ring fired", lock_cycle - fire_cycle);
    else                 detail = "never locked";
    check({label, " lock within 40 cycles"}, lock_cycle >= 0 && lock_cycle - fire_cycle <= LOCK_LIMIT, detail);
    check({label, " lock held"}, lock_cycle >= 0 && drops == 0 && gear == 2'd3,
          $sformatf("%0d unlocked cycles in %0d after lock, gear %0d, |dt| %.1f ps at the end",
                    drops, HOLD_CYCLES, gear, abs_real(harness.model.phase_error)));
  endtask

  // ----------------------------------------------------------------------------
  // (b) resolution loop at the top of its code
  // ----------------------------------------------------------------------------

  task automatic case_tres_clamp();
    int          fire_cycle, track_cycle, release_cycle, lowest, limit;
    logic [15:0] status, tres_status;
    bit          stepped;

    apply_reset();
    set_model(40.0, 0.0, 1'b0);
    start_loop(WORD_CENTRE, TRES_COLD);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    check("(b) tracking gear reached", track_cycle >= 0,
          $sformatf("tracking %0d cycles after the ring fired", track_cycle - fire_cycle));

    // Every window saturates the flag counter
    harness.model.flag_force = 1'b1;
    lowest        = 127;
    release_cycle = cycle + 4 * WINDOW + WINDOW / 2;
    while (cycle < release_cycle) begin
      step();
      if (tres < lowest) lowest = tres;
    end
    read_register(ADDR_STATUS, status);
    read_register(ADDR_TRES, tres_status);
    check("(b) Tres code stays at 127 with 7 flags a window", lowest == 127 && tres == 127,
          $sformatf("lowest code %0d over %0d cycles", lowest, 4 * WINDOW + WINDOW / 2));
    check("(b) last flag count saturates at 7", status[6:4] == 3'd7,
          $sformatf("count %0d", status[6:4]));
    check("(b) accumulator clamped at 127.5", tres_status[6:0] == 7'd127 && tres_status[7],
          $sformatf("code %0d, half %0d", tres_status[6:0], tres_status[7]));

    // Released mid-window: the next whole window with no flags steps 3 half codes
    harness.model.flag_force = 1'b0;
    stepped = 1'b0;
    limit   = cycle + 2 * WINDOW + 10;
    while (!stepped && cycle < limit) begin
      step();
      if (tres != 127) stepped = 1'b1;
    end
    read_register(ADDR_TRES, tres_status);
    check("(b) no flags steps down by 3 half codes", tres_status[6:0] == 7'd126 && !tres_status[7],
          $sformatf("code %0d, half %0d", tres_status[6:0], tres_status[7]));
  endtask

  // ----------------------------------------------------------------------------
  // (c) tracking with an integrator offset
  // ----------------------------------------------------------------------------

  // The offset is either written into the integrator at the first tracking
  // cycle, or applied as a frequency step on top of the integrator left by the
  // gear sequence.
  task automatic case_tracking(input real offset, input bit on_integrator);
    int    fire_cycle, track_cycle, drops, violations, worst_cycle, end_cycle;
    int    held_code, change_cycle;
    real   tres_ps, worst, worst_ratio, ratio_now;
    string label;

    if (on_integrator) label = $sformatf("(c) integrator offset %+0.5f LSB", offset);
    else               label = $sformatf("(c) frequency offset %+0.5f LSB", offset);
    apply_reset();
    set_model(40.0, 0.0, 1'b0);
    start_loop(WORD_CENTRE, TRES_COLD);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);

    if (on_integrator) harness.dut.filter.integrator = 20'(WORD_CENTRE + $rtoi(offset * 16384.0));
    else               harness.model.scale               = harness.model.scale_for(32, CENTRE_LOADS + offset, 15);
    held_code    = tres;
    change_cycle = -1;
    drops        = 0;
    violations   = 0;
    worst        = 0.0;
    worst_ratio  = 0.0;
    worst_cycle  = 0;
    end_cycle    = track_cycle + TRACK_CYCLES;
    while (cycle < end_cycle + WINDOW / 10) begin
      step();
      if (cycle <= end_cycle) begin
        tres_ps   = 0.15 * tres + 0.5;
        ratio_now = abs_real(harness.model.phase_error) / tres_ps;
        if (ratio_now >= 2.0) violations++;
        if (ratio_now > worst_ratio) begin
          worst_ratio = ratio_now;
          worst       = abs_real(harness.model.phase_error);
          worst_cycle = cycle - track_cycle;
        end
        if (!locked) drops++;
      end
      if (tres != held_code && change_cycle < 0) change_cycle = cycle - track_cycle;
    end
    check({label, " |dt| < 2 Tres for 4000 cycles"}, track_cycle >= 0 && violations == 0,
          $sformatf("%0d violations, worst |dt| %.2f ps = %.2f Tres at cycle %0d",
                    violations, worst, worst_ratio, worst_cycle));
    check({label, " lock held in tracking"}, track_cycle >= 0 && drops == 0,
          $sformatf("%0d unlocked cycles", drops));
    check({label, " Tres held for the first window"}, change_cycle > WINDOW,
          $sformatf("first change %0d cycles into tracking, code %0d", change_cycle, tres));
  endtask

  // ----------------------------------------------------------------------------
  // (d) reset
  // ----------------------------------------------------------------------------

  function automatic int unknown_bits(input logic [129:0] value);
    int total;
    total = 0;
    for (int index = 0; index < 130; index++)
      if ($isunknown(value[index])) total++;
    return total;
  endfunction

  task automatic case_reset_cold();
    #1000;
    rst_n = 1'b0;
    #1000;
    check("(d) known outputs in reset with clocks stopped", !$isunknown(outputs),
          $sformatf("%b", outputs));
    clocks_on = 1'b1;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1;
    $display("reset_unknown_outputs %0d", unknown_bits(outputs));
    check("(d) known outputs after reset release", !$isunknown(outputs), $sformatf("%b", outputs));
    x_watch = 1'b1;
  endtask

  task automatic case_reset_running();
    int fire_cycle, track_cycle;

    apply_reset();
    set_model(40.0, 0.0, 1'b0);
    start_loop(WORD_CENTRE, TRES_COLD);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    #(REF_PERIOD * 0.3);
    rst_n = 1'b0;
    #1;
    check("(d) reset in tracking clears at once",
          !$isunknown(outputs) && !dco_arm && !locked && gear == 2'd0 && fine == '0,
          $sformatf("dco_arm %b locked %b gear %0d fine %0d loads", dco_arm, locked, gear,
                    $countones(fine)));
    repeat (2) @(posedge clk_ref);
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    check("(d) no unknown output at any clock edge in the whole run", x_events == 0,
          $sformatf("%0d edges with an unknown output", x_events));
  endtask

  // ----------------------------------------------------------------------------
  // (e) register map
  // ----------------------------------------------------------------------------

  task automatic case_registers();
    logic [15:0] reset_values [10] = '{16'h0002, 16'd7, 16'd32, 16'd32, 16'd0,
                                       16'd6, 16'd0, 16'd127, 16'd16, 16'd760};
    logic [15:0] written      [10] = '{16'h0002, 16'd5, 16'd41, 16'd17, 16'h2AAA,
                                       16'd7, 16'd5, 16'd99, 16'd12, 16'd700};
    logic [15:0] value;
    int          reset_errors, write_errors;

    apply_reset();
    reset_errors = 0;
    write_errors = 0;
    for (int address = 0; address < 10; address++) begin
      read_register(4'(address), value);
      if (value != reset_values[address]) reset_errors++;
    end
    for (int address = 0; address < 10; address++)
      write_register(4'(address), 16'hFFFF);
    for (int address = 0; address < 10; address++)
      write_register(4'(address), written[address]);
    for (int address = 0; address < 10; address++) begin
      read_register(4'(address), value);
      if (value != written[address]) write_errors++;
    end
    check("(e) reset values read back", reset_errors == 0, $sformatf("%0d mismatches", reset_errors));
    check("(e) written values read back", write_errors == 0, $sformatf("%0d mismatches", write_errors));
    check("(e) outputs follow ratio and start trim", ratio == 3'd5 && start_trim == 3'd5,
          $sformatf("ratio %0d, start_trim %0d", ratio, start_trim));

    write_register(ADDR_STATUS, 16'hFFFF);
    read_register(ADDR_STATUS, value);
    check("(e) status ignores writes", value == 16'h0400, $sformatf("status %h", value));
  endtask

  // ----------------------------------------------------------------------------
  // Calibration helpers
  // ----------------------------------------------------------------------------

  real    highest_hz = 0.0;
  bit     watch_hz   = 1'b0;
  realtime arm_fall  = 0.0;

  always @(posedge clk_ref) begin
    #1;
    if (watch_hz && harness.model.fired && harness.model.ring_hz > highest_hz) highest_hz = harness.model.ring_hz;
  end

  always @(negedge dco_arm) arm_fall = $realtime;

  function automatic real target_hz(input int index);
    return (index + 8) * STEP_HZ;
  endfunction

  function automatic real band_step_hz();
    return harness.model.band_fmax(1) - harness.model.band_fmax(0);
  endfunction

  function automatic real entry_hz(input int index);
    return harness.model.frequency(harness.dut.codes.bands[index], real'(harness.dut.codes.integrators[index]) / 16384.0);
  endfunction

  // Nearer of the two bands that bracket the target at 32 loads, or -1 where
  // their distances differ by less than one count of the band counter
  function automatic int nearer_band(input real target);
    real count_hz, below, above;
    int  code;
    count_hz = 15.0 / (256.0 * REF_PERIOD * 1.0e-12);
    code     = -1;
    while (code < 63 && harness.model.frequency(code + 1, CENTRE_LOADS) < target) code++;
    if (code < 0)   return 0;
    if (code == 63) return 63;
    below = target - harness.model.frequency(code, CENTRE_LOADS);
    above = harness.model.frequency(code + 1, CENTRE_LOADS) - target;
    if (abs_real(below - above) < count_hz) return -1;
    return (below < above) ? code : code + 1;
  endfunction

  task automatic run_calibration(input real scale, output bit finished, output int taken);
    int limit, start_cycle;
    apply_reset();
    set_model(UNTRIMMED, 0.0, 1'b0);
    harness.model.trim_step = TRIM_STEP;
    harness.model.scale     = scale;
    write_register(ADDR_CONTROL, HOLD_LOOP);
    highest_hz = 0.0;
    watch_hz   = 1'b1;
    write_register(ADDR_CONTROL, CALIBRATE);
    start_cycle = cycle;
    limit       = cycle + CAL_TIMEOUT;
    while (cal_busy && cycle < limit) step();
    watch_hz = 1'b0;
    finished = !cal_busy;
    taken    = cycle - start_cycle;
  endtask

  // ----------------------------------------------------------------------------
  // False lock
  // ----------------------------------------------------------------------------

  // Cycles with locked high while the ring's own frequency, averaged over the
  // last 16 reference cycles, is more than 0.25 % off N x 400 MHz. A
  // frequency step that a case applies in lock leaves the ring off its target
  // until the loop pulls it back, so the STEP_SETTLE cycles after such a step
  // count only where locked is still high SLIP_LATENCY cycles after the
  // feedback edges showed a slip, the time the logic takes to see it.
  localparam int SLIP_LATENCY = 4;

  real ring_history [16];
  int  ring_cycles       = 0;
  int  false_lock_cycles = 0;
  int  step_until        = -1;
  int  slip_cycle        = -1;

  always @(posedge clk_ref) begin
    real mean;
    #2;
    if (harness.model.running && harness.model.fb_edges != 1) slip_cycle = cycle;
    if (!harness.model.running) begin
      ring_cycles = 0;
    end else begin
      ring_history[ring_cycles % 16] = harness.model.ring_hz;
      ring_cycles++;
      if (locked && ring_cycles >= 16) begin
        mean = 0.0;
        foreach (ring_history[index]) mean += ring_history[index] / 16.0;
        if (cycle < step_until) begin
          if (cycle - slip_cycle >= SLIP_LATENCY && cycle - slip_cycle < 16) false_lock_cycles++;
        end else if (abs_real(mean / target_hz(ratio) - 1.0) > FALSE_LOCK) begin
          false_lock_cycles++;
        end
      end
    end
  end

  // Cycles with locked high while the ratio in use is not the one in RATIO
  int ratio_lock_cycles = 0;

  always @(posedge clk_ref) begin
    #2;
    if (locked && ratio != harness.dut.control_registers.ratio) ratio_lock_cycles++;
  end

  // Runs until lock or the limit, returns the cycles taken or -1
  task automatic wait_lock(input int from_cycle, input int limit, output int taken);
    while (!locked && cycle < from_cycle + limit) step();
    taken = locked ? cycle - from_cycle : -1;
  endtask

  // Mean ring frequency over the next 16 cycles
  task automatic mean_frequency(output real mean);
    mean = 0.0;
    repeat (16) begin
      step();
      mean += harness.model.ring_hz / 16.0;
    end
  endtask

  // ----------------------------------------------------------------------------
  // (f) cold start of all eight ratios
  // ----------------------------------------------------------------------------

  task automatic case_cold_start();
    bit          finished;
    int          invalid, wrong, expected, taken, fire_cycle, duration;
    real         error, worst;
    string       bands, trims;
    logic [15:0] status;

    run_calibration(1.0, finished, duration);
    read_register(ADDR_STATUS, status);
    check("(f) cold start completes with cal_done and no cal_fail",
          finished && status[8] && !status[9] && !status[7],
          $sformatf("%0d cycles (%.1f us), status %h", duration, duration * REF_PERIOD * 1e-6, status));

    invalid = 0;
    wrong   = 0;
    worst   = 0.0;
    bands   = "";
    for (int index = 0; index < 8; index++) begin
      if (!harness.dut.codes.valid[index]) invalid++;
      error    = entry_hz(index) / target_hz(index) - 1.0;
      expected = nearer_band(target_hz(index));
      if (abs_real(error) > abs_real(worst)) worst = error;
      if (expected >= 0 && harness.dut.codes.bands[index] != expected) wrong++;
      bands = {bands, $sformatf(" %0d/%0d", harness.dut.codes.bands[index], expected)};
    end
    check("(f) every entry within 0.1 % of N x 400 MHz", invalid == 0 && abs_real(worst) <= 0.001,
          $sformatf("worst %+.4f %%, %0d invalid", 100.0 * worst, invalid));
    check("(f) every entry in the nearer bracketing band", wrong == 0,
          $sformatf("band/nearer:%s", bands));

    // Largest trim whose first time error is still early
    expected = 0;
    while (expected < 7 && UNTRIMMED + TRIM_STEP * (expected + 1) < 0.0) expected++;
    trims = "";
    wrong = 0;
    for (int index = 0; index < 8; index++) begin
      if (harness.dut.codes.trims[index] != expected) wrong++;
      trims = {trims, $sformatf(" %0d", harness.dut.codes.trims[index])};
    end
    check("(f) every entry holds the largest trim with an early first code", wrong == 0,
          $sformatf("trims:%s, expected %0d", trims, expected));
    check("(f) ring never above one band step over 6.0 GHz", highest_hz <= TOP_HZ + band_step_hz(),
          $sformatf("highest %.4f GHz, limit %.4f GHz", highest_hz * 1e-9,
                    (TOP_HZ + band_step_hz()) * 1e-9));

    wait_fire(fire_cycle);
    wait_lock(fire_cycle, GEAR_TIMEOUT, taken);
    check("(f) loop locks at the ratio in RATIO from its entry",
          taken >= 0 && ratio == 3'd7 && band == harness.dut.codes.bands[7],
          $sformatf("locked after %0d cycles, ratio %0d, band %0d", taken, ratio, band));
  endtask

  // ----------------------------------------------------------------------------
  // (g) target at a band midpoint
  // ----------------------------------------------------------------------------

  task automatic case_midpoint();
    bit  finished;
    int  code, chosen, loads, duration;
    real middle, error;

    // Scale the table so that N = 12 falls halfway between two band centres
    code = 0;
    while (harness.model.frequency(code + 1, CENTRE_LOADS) < target_hz(4)) code++;
    middle = (harness.model.frequency(code, CENTRE_LOADS) + harness.model.frequency(code + 1, CENTRE_LOADS)) / 2.0;
    run_calibration(target_hz(4) / middle, finished, duration);

    chosen = harness.dut.codes.bands[4];
    loads  = harness.dut.codes.integrators[4] >> 14;
    error  = entry_hz(4) / target_hz(4) - 1.0;
    check("(g) midpoint target stored in a bracketing band",
          finished && harness.dut.codes.valid[4] && (chosen == code || chosen == code + 1),
          $sformatf("band %0d, bracket %0d and %0d", chosen, code, code + 1));
    check("(g) midpoint entry within 0.1 % with the fine code inside its range",
          abs_real(error) <= 0.001 && loads >= 8 && loads <= 56,
          $sformatf("error %+.4f %%, integrator %0d loads", 100.0 * error, loads));
  endtask

  // ----------------------------------------------------------------------------
  // (h) calibration that cannot succeed, (m) illegal writes
  // ----------------------------------------------------------------------------

  task automatic case_calibration_fails();
    bit          finished;
    int          limit, stored, missing;
    logic [15:0] status, value;

    apply_reset();

    // Calibrate with the loop disabled
    write_register(ADDR_CONTROL, CALIBRATE & ~16'h0001);
    read_register(ADDR_STATUS, status);
    read_register(ADDR_CONTROL, value);
    check("(m) calibrate while disabled is refused",
          status[10] && !status[7] && value == 16'h0002,
          $sformatf("status %h, control %h", status, value));
    write_register(ADDR_CONTROL, CLEAR_FLAG | 16'h0002);
    read_register(ADDR_STATUS, status);
    check("(m) write error cleared by CONTROL bit 4", !status[10], $sformatf("status %h", status));

    // Top band short of N = 13 and above by more than a band step
    set_model(START_ERROR, 0.0, 1'b0);
    harness.model.scale = 0.6;
    write_register(ADDR_CONTROL, HOLD_LOOP);
    write_register(ADDR_CONTROL, CALIBRATE);
    repeat (20) step();

    write_register(ADDR_RATIO, 16'd3);
    read_register(ADDR_STATUS, status);
    read_register(ADDR_RATIO, value);
    check("(m) RATIO write during calibration is refused", status[10] && value == 16'd7,
          $sformatf("status %h, RATIO %0d", status, value));
    write_register(ADDR_CONTROL, CLEAR_FLAG | RUN_LOOP);
    write_register(ADDR_CONTROL, CALIBRATE);
    read_register(ADDR_STATUS, status);
    check("(m) calibrate during calibration is refused", status[10] && status[7],
          $sformatf("status %h", status));

    limit = cycle + CAL_TIMEOUT;
    while (cal_busy && cycle < limit) step();
    read_register(ADDR_STATUS, status);
    stored  = 0;
    missing = 0;
    for (int index = 0; index < 8; index++) begin
      if (target_hz(index) <= harness.model.frequency(63, CENTRE_LOADS) + band_step_hz())
        missing += !harness.dut.codes.valid[index];
      else
        stored  += harness.dut.codes.valid[index];
    end
    check("(h) unreachable ratios set cal_fail and end the calibration",
          !cal_busy && status[8] && status[9],
          $sformatf("status %h at cycle %0d", status, cycle));
    check("(h) nothing stored for the unreachable ratios, reachable ones kept",
          stored == 0 && missing == 0,
          $sformatf("%0d unreachable entries stored, %0d reachable entries missing", stored, missing));
  endtask

  // ----------------------------------------------------------------------------
  // (i) standby and relock
  // ----------------------------------------------------------------------------

  task automatic case_standby();
    int          track_cycle, fire_cycle, taken, stop_cycle, kept;
    int          tres_before;
    real         mean, error;
    logic [15:0] status;

    wait_tracking(track_cycle);
    tres_before = tres;
    write_register(ADDR_CONTROL, HOLD_LOOP);
    stop_cycle = cycle;
    repeat (2) step();
    check("(i) standby stops the ring and drops lock", !dco_arm && !locked,
          $sformatf("dco_arm %b, locked %b", dco_arm, locked));
    repeat (200) step();
    kept = $countones(harness.dut.codes.valid);
    check("(i) table and Tres code kept in standby", kept == 8 && tres == tres_before,
          $sformatf("%0d valid entries, Tres code %0d (was %0d)", kept, tres, tres_before));

    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);
    wait_lock(fire_cycle, GEAR_TIMEOUT, taken);
    check("(i) relock from standby within 150 ns", taken >= 0 && taken <= RELOCK_LIMIT,
          $sformatf("locked %0d cycles after the ring fired", taken));
    mean_frequency(mean);
    error = mean / target_hz(ratio) - 1.0;
    check("(i) frequency after relock within 0.1 %", abs_real(error) <= 0.001,
          $sformatf("16-cycle mean %+.4f %%", 100.0 * error));
  endtask

  // ----------------------------------------------------------------------------
  // (j) DVFS step
  // ----------------------------------------------------------------------------

  task automatic case_dvfs(input int to_index);
    int    track_cycle, write_cycle, taken, from_index;
    real   gap, mean, error, higher;
    bit    gears_restarted;
    string label;

    from_index = ratio;
    label      = $sformatf("(j) DVFS N %0d to %0d", from_index + 8, to_index + 8);
    wait_tracking(track_cycle);
    highest_hz = 0.0;
    watch_hz   = 1'b1;
    write_register(ADDR_RATIO, 16'(to_index));
    write_cycle = cycle;

    // The ring runs on at the old N for a whole lock window after the write
    // and until the new entry has been shifted
    while (dco_arm && cycle < write_cycle + DVFS_LIMIT) step();
    while (harness.model.fire_time <= arm_fall && cycle < write_cycle + DVFS_LIMIT) step();
    gap             = (harness.model.fire_time - arm_fall) / REF_PERIOD;
    gears_restarted = gear == 2'd0;
    wait_lock(write_cycle, GEAR_TIMEOUT, taken);
    check({label, " output held low for one to two reference cycles"},
          gap >= 1.0 && gap <= 2.0 + 1.0e-3,
          $sformatf("ring stopped %.3f periods", gap));
    check({label, " lock within 600 ns"}, taken >= 0 && taken <= DVFS_LIMIT && gears_restarted,
          $sformatf("locked %0d cycles after the write, gears restarted %0d", taken, gears_restarted));
    mean_frequency(mean);
    error = mean / target_hz(to_index) - 1.0;
    check({label, " 16-cycle frequency within 0.1 %"}, abs_real(error) <= 0.001,
          $sformatf("16-cycle mean %+.4f %%", 100.0 * error));
    repeat (GEAR_TIMEOUT) step();
    watch_hz = 1'b0;
    higher   = target_hz(to_index > from_index ? to_index : from_index);
    check({label, " never above 1.02 x the higher frequency"}, highest_hz <= 1.02 * higher,
          $sformatf("highest %.4f GHz", highest_hz * 1e-9));
  endtask

  // ----------------------------------------------------------------------------
  // (k) relock with stale codes
  // ----------------------------------------------------------------------------

  // Lock time from the ring's first edge, unlocked and false-lock cycles,
  // and whether a band search ran. The table is put back on the ring
  // afterwards, uncounted, so that every case starts from a good entry.
  task automatic case_stale(input real stale, input int limit, input string aim);
    int    track_cycle, fire_cycle, taken, drops, false_before, unlocked;
    real   base, mean, error;
    bit    searched;
    string label;

    label = $sformatf("(k) codes %+0.0f %% stale", 100.0 * stale);
    wait_tracking(track_cycle);
    base = harness.model.scale;
    write_register(ADDR_CONTROL, HOLD_LOOP);
    repeat (20) step();
    harness.model.scale = base * (1.0 + stale);
    false_before = false_lock_cycles;
    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);

    searched = 1'b0;
    unlocked = 0;
    while (!(locked && !cal_busy) && cycle < fire_cycle + CAL_TIMEOUT) begin
      step();
      searched |= cal_busy;
      unlocked++;
    end
    taken = (locked && !cal_busy) ? cycle - fire_cycle : -1;
    $display("      %s: lock %0d cycles (%.1f ns) after the ring fired, %0d unlocked cycles, search %0d",
             label, taken, taken * REF_PERIOD * 1.0e-3, unlocked, searched);
    check({label, " relock within ", aim}, taken >= 0 && taken <= limit,
          $sformatf("locked %0d cycles after the ring fired, search %0d", taken, searched));
    drops = 0;
    repeat (HOLD_CYCLES) begin
      step();
      if (!locked) drops++;
    end
    mean_frequency(mean);
    error = mean / target_hz(ratio) - 1.0;
    check({label, " lock held and frequency within 0.1 %"},
          taken >= 0 && drops == 0 && abs_real(error) <= 0.001,
          $sformatf("%0d unlocked cycles, 16-cycle mean %+.4f %%", drops, 100.0 * error));
    check({label, " no false lock"}, false_lock_cycles == false_before,
          $sformatf("%0d false-lock cycles", false_lock_cycles - false_before));

    write_register(ADDR_CONTROL, HOLD_LOOP);
    repeat (20) step();
    harness.model.scale = base;
    write_register(ADDR_CONTROL, RUN_LOOP);
    fire_cycle = cycle;
    while (!(locked && gear == 2'd3 && !cal_busy) && cycle < fire_cycle + CAL_TIMEOUT) step();
  endtask

  // ----------------------------------------------------------------------------
  // (l) frequency step in tracking
  // ----------------------------------------------------------------------------

  // The ring is scaled in gear 3. A 1 % step must ride through with lock
  // held, and a 2 % step must settle within 2 us; the settling time runs
  // until |dt| stays within 25 ps.
  localparam int  STEP_WINDOW = 2000;
  localparam int  STEP_LIMIT  = 800;
  localparam real STEP_BAND   = 25.0;

  task automatic case_step(input real step_size, input bit ride);
    int    track_cycle, step_cycle, unlocked, settled;
    real   mean, error, base;
    string label;

    label = $sformatf("(l) %+0.0f %% frequency step", 100.0 * step_size);

    // An earlier case may have left a band search running
    track_cycle = cycle + CAL_TIMEOUT;
    while (!(locked && gear == 2'd3 && !cal_busy) && cycle < track_cycle) step();
    base                = harness.model.scale;
    harness.model.scale = base * (1.0 + step_size);
    step_cycle = cycle;
    step_until = cycle + STEP_SETTLE;
    unlocked   = 0;
    settled    = 0;
    repeat (STEP_WINDOW) begin
      step();
      if (!locked) unlocked++;
      if (abs_real(harness.model.phase_error) > STEP_BAND || !locked) settled = cycle - step_cycle;
    end
    $display("      %s: %0d unlocked cycles, |dt| within %.0f ps from %0d cycles (%.1f ns) after the step",
             label, unlocked, STEP_BAND, settled, settled * REF_PERIOD * 1.0e-3);
    mean_frequency(mean);
    error = mean / target_hz(ratio) - 1.0;
    if (ride)
      check({label, " rides through with lock held"}, unlocked == 0,
            $sformatf("%0d unlocked cycles", unlocked));
    else
      check({label, " settles within 2 us"}, settled <= STEP_LIMIT,
            $sformatf("%0d cycles, %0d unlocked", settled, unlocked));
    check({label, " frequency within 0.1 % after"}, locked && abs_real(error) <= 0.001,
          $sformatf("locked %0d, 16-cycle mean %+.4f %%", locked, 100.0 * error));

    // Step back, so the table entry matches the ring again for later cases
    harness.model.scale = base;
    step_cycle = cycle;
    step_until = cycle + STEP_SETTLE;
    while (!(locked && gear == 2'd3 && !cal_busy) && cycle < step_cycle + CAL_TIMEOUT) step();
    repeat (STEP_SETTLE) step();
  endtask

  // ----------------------------------------------------------------------------
  // (o) ring ramp, (p) DVFS from stale entries, (q) drift across a search
  // ----------------------------------------------------------------------------

  // The ramp moves the ring as 0 to 105 C does at fixed codes, far faster
  // than the die heats, while N = 15 tracks it through its band restarts. A
  // ratio step then starts N = 8 from its entry shifted by the drift.
  localparam real RAMP_DRIFT  = -0.11;
  localparam int  RAMP_CYCLES = 4000;
  localparam int  DRIFT_HOLD  = 1000;

  // Runs until lock in tracking with no search running
  task automatic wait_settled();
    int limit;
    limit = cycle + CAL_TIMEOUT;
    while (!(locked && gear == 2'd3 && !cal_busy) && cycle < limit) step();
  endtask

  // Ratio step with the ring scaled once it has stopped; prints and checks the
  // lock time from the write, the unlocked and false-lock cycles, and whether
  // a band search ran.
  task automatic dvfs_scaled(input int to_index, input real scale_step, input int limit,
                             input bit no_search, input string label, input string aim);
    int  write_cycle, taken, unlocked, false_before, drops, stop_limit;
    real mean, error, entry_error;
    bit  searched;

    false_before = false_lock_cycles;
    write_register(ADDR_RATIO, 16'(to_index));
    write_cycle = cycle;
    stop_limit  = cycle + 100;
    while (dco_arm && cycle < stop_limit) step();
    harness.model.scale = harness.model.scale * (1.0 + scale_step);
    while (ratio != 3'(to_index) && cycle < stop_limit) step();
    entry_error = entry_hz(to_index) / target_hz(to_index) - 1.0;

    searched = 1'b0;
    unlocked = 0;
    while (!(locked && !cal_busy) && cycle < write_cycle + CAL_TIMEOUT) begin
      step();
      searched |= cal_busy;
      unlocked++;
    end
    taken = (locked && !cal_busy && ratio == 3'(to_index)) ? cycle - write_cycle : -1;
    $display("      %s: entry %+.2f %% off after the shift, lock %0d cycles (%.1f ns) after the write, %0d unlocked cycles, search %0d",
             label, 100.0 * entry_error, taken, taken * REF_PERIOD * 1.0e-3, unlocked, searched);
    check({label, " lock within ", aim}, taken >= 0 && taken <= limit,
          $sformatf("locked %0d cycles after the write, search %0d", taken, searched));
    drops = 0;
    repeat (DRIFT_HOLD) begin
      step();
      if (!locked) drops++;
    end
    mean_frequency(mean);
    error = mean / target_hz(ratio) - 1.0;
    $display("      %s: %0d false-lock cycles", label, false_lock_cycles - false_before);
    check({label, " lock held and frequency within 0.1 %"},
          taken >= 0 && drops == 0 && abs_real(error) <= 0.001,
          $sformatf("%0d unlocked cycles, 16-cycle mean %+.4f %%", drops, 100.0 * error));
    check({label, " no false lock"}, false_lock_cycles == false_before,
          $sformatf("%0d false-lock cycles", false_lock_cycles - false_before));
    if (no_search) begin
      check({label, " without a band search"}, !searched, $sformatf("search %0d", searched));
      check({label, " entry within 1 % after the shift"}, abs_real(entry_error) <= 0.01,
            $sformatf("entry %+.2f %% off", 100.0 * entry_error));
    end
  endtask

  task automatic case_ramp(input int ramp_cycles);
    bit  finished;
    int  duration, searches, restarts, unlocked, false_before;
    bit  was_busy;
    real base;
    logic [5:0] last_band;

    run_calibration(1.0, finished, duration);
    wait_settled();
    base         = harness.model.scale;
    searches     = 0;
    restarts     = 0;
    unlocked     = 0;
    was_busy     = 1'b0;
    last_band    = band;
    false_before = false_lock_cycles;
    for (int index = 1; index <= ramp_cycles; index++) begin
      harness.model.scale = base * (1.0 + RAMP_DRIFT * index / ramp_cycles);
      step();
      if (cal_busy && !was_busy) searches++;
      was_busy = cal_busy;
      if (!cal_busy && band != last_band) restarts++;
      if (!cal_busy) last_band = band;
      if (!locked) unlocked++;
    end
    wait_settled();
    $display("      (o) ring ramped %+.0f %% at N = 15 over %0d cycles: %0d band searches, %0d band changes outside them, %0d unlocked cycles, %0d false-lock cycles, band %0d",
             100.0 * RAMP_DRIFT, ramp_cycles, searches, restarts, unlocked, false_lock_cycles - false_before, band);
    check("(o) ramp tracked at N = 15 with no false lock", locked && ratio == 3'd7 && false_lock_cycles == false_before,
          $sformatf("locked %0d, %0d false-lock cycles", locked, false_lock_cycles - false_before));
    dvfs_scaled(0, 0.0, DVFS_LIMIT, 1'b1, "(o) DVFS N 15 to 8 after the ramp", "600 ns");
  endtask

  // The ring steps by the whole ramp at N = 15, and once the band restarts
  // have brought it back to lock, the acquisition time-out is forced so that
  // N = 15 is searched again. The drift must survive the search.
  task automatic case_research();
    int  searches, restarts, limit;
    bit  was_busy;
    logic [5:0] last_band;

    wait_settled();
    if (ratio != 3'd7) begin
      write_register(ADDR_RATIO, 16'd7);
      repeat (20) step();
      wait_settled();
    end
    harness.model.scale = harness.model.scale * (1.0 + RAMP_DRIFT);
    step_until = cycle + STEP_SETTLE;
    repeat (STEP_SETTLE) step();
    wait_settled();

    searches  = 0;
    restarts  = 0;
    was_busy  = 1'b0;
    last_band = band;
    harness.dut.control.cycle_count = 10'(1023);
    limit = cycle + CAL_TIMEOUT;
    while (!(locked && gear == 2'd3 && !cal_busy && searches > 0) && cycle < limit) begin
      step();
      if (cal_busy && !was_busy) searches++;
      was_busy = cal_busy;
      if (!cal_busy && band != last_band) restarts++;
      if (!cal_busy) last_band = band;
    end
    $display("      (q) ring stepped %+.0f %% at N = 15, then a forced time-out: %0d band searches, %0d band changes outside them, band %0d",
             100.0 * RAMP_DRIFT, searches, restarts, band);
    check("(q) N = 15 searched again and locked", searches > 0 && locked && ratio == 3'd7,
          $sformatf("%0d searches, locked %0d", searches, locked));
    dvfs_scaled(0, 0.0, DVFS_LIMIT, 1'b1, "(q) DVFS N 15 to 8 after the search", "600 ns");
  endtask

  task automatic case_dvfs_stale(input real stale);
    int    to_index;
    string label;

    wait_settled();
    to_index = (ratio == 3'd7) ? 0 : 7;
    label    = $sformatf("(p) DVFS N %0d to %0d, entry %+0.0f %% stale", ratio + 8, to_index + 8, 100.0 * stale);
    dvfs_scaled(to_index, stale, STALE_LIMIT, 1'b0, label, "5 us");
  endtask


  // ----------------------------------------------------------------------------
  // (r) standby or disable on a band-restart edge
  // ----------------------------------------------------------------------------

  localparam real RESTART_STEP  = -0.05;
  localparam real FIRE_LIMIT    = 0.15;
  localparam real SEARCH_STEP   = -0.08;
  localparam real RECOVER_STEP  = 0.045;
  localparam int  RECOVER_LOCK  = 800;
  localparam int  RECOVER_HOLD  = 1000;

  // The sequencer decides a band restart on the next rising edge
  function automatic bit restart_next();
    return harness.dut.control.state == harness.dut.control.RUN
        && harness.dut.control.mode == harness.dut.control.NORMAL
        && harness.dut.control.aid_seen && harness.dut.control.band_step_fits;
  endfunction

  // The aid asks for a step beyond the fine range, which the sequencer sees
  // one edge later
  function automatic bit restart_coming();
    return harness.dut.control.state == harness.dut.control.RUN
        && harness.dut.control.mode == harness.dut.control.NORMAL
        && harness.dut.aid_beyond;
  endfunction

  // Settles the loop in tracking at the given ratio with the ring at scale
  task automatic settle_at(input int index, input real scale);
    if (harness.model.scale != scale) begin
      harness.model.scale = scale;
      step_until          = cycle + STEP_SETTLE;
    end
    wait_settled();
    if (ratio != 3'(index)) begin
      write_register(ADDR_RATIO, 16'(index));
      repeat (DVFS_LIMIT) step();
      wait_settled();
    end
    repeat (STEP_SETTLE) step();
  endtask

  // Positions the bench after a rising edge so that a write made now is taken
  // on the restart edge shifted by offset (-1, 0 or +1). Returns 0 where no
  // restart came within the limit.
  task automatic wait_restart_edge(input int offset, output bit found);
    int limit;
    limit = cycle + RECOVER_LOCK;
    if (offset < 0) while (!restart_coming() && cycle < limit) step();
    else            while (!restart_next() && cycle < limit) step();
    found = (offset < 0) ? restart_coming() : restart_next();
    if (found && offset > 0) step();
  endtask

  task automatic case_restart_edge(input int offset, input bit disable_loop);
    int    fire_cycle, taken, written;
    bit    found, pending_seen;
    real   base, fire_hz, fire_error;
    string label;

    label = $sformatf("(r) %s %s the restart edge, then N = 8", disable_loop ? "disable" : "HOLD_LOOP",
                      (offset < 0) ? "one edge before" : (offset > 0) ? "one edge after" : "on");
    base = harness.model.scale;
    settle_at(7, base);
    harness.model.scale = base * (1.0 + RESTART_STEP);
    step_until          = cycle + STEP_SETTLE;
    wait_restart_edge(offset, found);
    written = cycle + 1;
    write_register(ADDR_CONTROL, disable_loop ? (RUN_LOOP & ~16'h0001) : HOLD_LOOP);
    pending_seen = harness.dut.control.restart_pending;
    repeat (20) step();
    write_register(ADDR_RATIO, 16'd0);
    repeat (20) step();
    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);
    while (!harness.model.running && cycle < fire_cycle + 4) step();
    fire_hz    = harness.model.ring_hz;
    fire_error = fire_hz / target_hz(0) - 1.0;
    wait_lock(fire_cycle, DVFS_LIMIT, taken);
    $display("      %s: write taken at cycle %0d, restart pending after it %0d, N = 8 fired in band %0d at %+.2f %%, lock %0d cycles (%.1f ns) after the ring fired",
             label, written, pending_seen, band, 100.0 * fire_error, taken, taken * REF_PERIOD * 1.0e-3);
    check({label, " restart edge reached"}, found, $sformatf("restart seen %0d", found));
    check({label, " ring fires within 15 % of N = 8"}, abs_real(fire_error) <= FIRE_LIMIT,
          $sformatf("first cycle %+.2f %% off, band %0d", 100.0 * fire_error, band));
    check({label, " lock within 240 cycles"}, taken >= 0 && taken <= DVFS_LIMIT && ratio == 3'd0,
          $sformatf("locked %0d cycles after the ring fired, ratio %0d", taken, ratio));

    settle_at(7, base);
  endtask

  // ----------------------------------------------------------------------------
  // (s) standby during a search
  // ----------------------------------------------------------------------------

  // The ring steps -8 % at N = 15 and a search starts before the band
  // restarts have relocked. HOLD_LOOP is written into the search, which runs
  // to its end; the standby shift must then keep the search result.
  logic [5:0]  search_band_found;
  logic [19:0] search_integrator_found;

  always @(posedge clk_ref) begin
    if (harness.dut.control.table_write && harness.dut.control.mode == harness.dut.control.RESEARCH) begin
      search_band_found       = harness.dut.control.table_write_band;
      search_integrator_found = harness.dut.control.table_write_integrator;
    end
  end

  int search_length = 0;

  task automatic case_standby_search(input string place, input int into);
    int    limit, search_start, write_cycle, search_end, fire_cycle, taken, shifted_band;
    bit    during;
    logic [19:0] shifted_integrator;
    real   base;
    string label;

    label = $sformatf("(s) HOLD_LOOP %s in a search of N = 15", place);
    base  = harness.model.scale;
    settle_at(7, base);
    harness.model.scale = base * (1.0 + SEARCH_STEP);
    step_until          = cycle + STEP_SETTLE;

    // Force the acquisition time-out once the loop is running unlocked
    limit = cycle + RECOVER_LOCK;
    while (!cal_busy && cycle < limit) begin
      step();
      if (harness.dut.control.state == harness.dut.control.RUN && !harness.dut.loop_locked
          && harness.dut.control.mode == harness.dut.control.NORMAL)
        harness.dut.control.cycle_count = 10'(1023);
    end
    search_start = cycle;
    while (cycle < search_start + into - 1 && cal_busy) step();
    during      = cal_busy;
    write_cycle = cycle + 1;
    write_register(ADDR_CONTROL, HOLD_LOOP);
    while (cal_busy && cycle < search_start + CAL_TIMEOUT) step();
    search_end = cycle;
    if (search_length == 0 || search_end - search_start < search_length)
      search_length = search_end - search_start;

    // Standby shift done
    limit = cycle + 100;
    while (!(harness.dut.control.state == harness.dut.control.STANDBY && !harness.dut.table_busy
             && !harness.dut.table_shift) && cycle < limit) step();
    shifted_band       = harness.dut.codes.bands[7];
    shifted_integrator = harness.dut.codes.integrators[7];
    repeat (20) step();
    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);
    wait_lock(fire_cycle, GEAR_TIMEOUT, taken);
    $display("      %s: search of %0d cycles from cycle %0d, write at cycle %0d, search result band %0d and %.2f loads, entry after standby band %0d and %.2f loads, relock %0d cycles (%.1f ns) after the ring fired",
             label, search_end - search_start, search_start, write_cycle, search_band_found,
             real'(search_integrator_found) / 16384.0, shifted_band, real'(shifted_integrator) / 16384.0,
             taken, taken * REF_PERIOD * 1.0e-3);
    check({label, " write taken during the search"}, during && write_cycle > search_start,
          $sformatf("write at cycle %0d, search from %0d to %0d", write_cycle, search_start, search_end));
    check({label, " entry equals the search result"},
          shifted_band == search_band_found && shifted_integrator == search_integrator_found,
          $sformatf("band %0d against %0d, integrator %0d against %0d", shifted_band, search_band_found,
                    shifted_integrator, search_integrator_found));
    check({label, " relock within 60 cycles"}, taken >= 0 && taken <= RELOCK_LIMIT,
          $sformatf("locked %0d cycles after the ring fired", taken));

    settle_at(7, base);
  endtask

  // ----------------------------------------------------------------------------
  // (t) ratio write while recovering from a supply step
  // ----------------------------------------------------------------------------

  // N = 8 tracks, the ring steps by a supply step past its fine range, and
  // RATIO = 15 is written some cycles later or on a band-restart edge.
  task automatic case_recover_ratio(input real step_size, input int delay);
    int    write_cycle, taken, early_lock, false_before, drops;
    bit    found;
    real   base, higher;
    string label, when;

    if (delay > 0) when = $sformatf("%0d cycles after the step", delay);
    else           when = "on a band-restart edge";
    label = $sformatf("(t) ring %+.1f %% at N = 8, RATIO = 15 %s", 100.0 * step_size, when);
    base  = harness.model.scale;
    settle_at(0, base);
    false_before = false_lock_cycles;
    harness.model.scale = base * (1.0 + step_size);
    step_until          = cycle + STEP_SETTLE;
    found = 1'b1;
    if (delay > 0) repeat (delay - 1) step();
    else           wait_restart_edge(0, found);

    highest_hz  = 0.0;
    watch_hz    = 1'b1;
    write_cycle = cycle + 1;
    write_register(ADDR_RATIO, 16'd7);
    early_lock = 0;
    while (!(locked && ratio == 3'd7 && !cal_busy) && cycle < write_cycle + CAL_TIMEOUT) begin
      step();
      if (locked && ratio != 3'd7) early_lock++;
    end
    taken = (locked && ratio == 3'd7) ? cycle - write_cycle : -1;
    drops = 0;
    repeat (RECOVER_HOLD) begin
      step();
      if (!locked) drops++;
    end
    watch_hz = 1'b0;
    higher   = 1.02 * target_hz(7);
    $display("      %s: write taken at cycle %0d, lock %0d cycles (%.1f ns) after it, highest ring frequency %.4f GHz, %0d false-lock cycles",
             label, write_cycle, taken, taken * REF_PERIOD * 1.0e-3, highest_hz * 1e-9, false_lock_cycles - false_before);
    if (delay == 0)
      check({label, " restart edge reached"}, found, $sformatf("restart seen %0d", found));
    check({label, " lock within 2 us of the write"}, taken >= 0 && taken <= RECOVER_LOCK,
          $sformatf("locked %0d cycles after the write", taken));
    check({label, " never above 1.02 x 6.0 GHz"}, highest_hz <= higher,
          $sformatf("highest %.4f GHz", highest_hz * 1e-9));
    check({label, " locked low from the write until N = 15 locks"}, early_lock == 0,
          $sformatf("%0d cycles locked before", early_lock));
    check({label, " no false lock, lock held"}, false_lock_cycles == false_before && drops == 0,
          $sformatf("%0d false-lock cycles, %0d unlocked cycles after lock", false_lock_cycles - false_before, drops));

    settle_at(7, base);
  endtask

  // ----------------------------------------------------------------------------
  // (u) acquisition gear of the resolution loop
  // ----------------------------------------------------------------------------

  // The loop settles near code 15 on the model's phase noise. A phase step
  // of 150 ps gives a run of outer codes, so the gears fall.
  localparam int  ACQUIRE_WINDOWS    = 16;
  localparam int  ACQUIRE_SETTLED    = 4;
  localparam int  ACQUIRE_STEP_AT    = 2;
  localparam real ACQUIRE_PHASE_STEP = 150.0;

  // Windows closed since the last run_windows, and the cycle of the last
  // window closed before them
  int window_total   = 0;
  int window_closed  [64];
  int closed_before  = 0;
  int window_hold    [64];
  int window_acquire [64];
  int window_flags   [64];
  int window_before  [64];
  int window_after   [64];

  // One reference cycle, recording the window that closed in it
  task automatic window_step();
    bit closed;
    int hold, acquire, previous;
    closed   = harness.dut.resolution.run && !harness.dut.resolution.load && gear == 2'd3
               && harness.dut.resolution.window_count == 11'(WINDOW - 1);
    hold     = harness.dut.resolution.hold;
    acquire  = harness.dut.resolution.acquire;
    previous = harness.dut.resolution.accumulator;
    step();
    if (closed && window_total < 64) begin
      window_closed[window_total]  = cycle;
      window_hold[window_total]    = hold;
      window_acquire[window_total] = acquire;
      window_before[window_total]  = previous;
      window_flags[window_total]   = harness.dut.resolution.flag_count_last;
      window_after[window_total]   = harness.dut.resolution.accumulator;
      window_total++;
    end
  endtask

  // Accumulator after a window of the normal loop, in half codes
  function automatic int normal_step(input int previous, input int flags);
    int next;
    next = previous + flags - 3;
    return (next < 0) ? 0 : (next > 255) ? 255 : next;
  endfunction

  // Clears the records and runs until count windows have closed
  task automatic run_windows(input int count);
    int limit;
    if (window_total > 0) closed_before = window_closed[window_total - 1];
    window_total = 0;
    limit        = cycle + (count + 2) * WINDOW + CAL_TIMEOUT;
    while (window_total < count && cycle < limit) window_step();
  endtask

  function automatic int code_after(input int index);
    return (index < window_total) ? window_after[index] >> 1 : -1;
  endfunction

  task automatic case_acquisition();
    int    fire_cycle, track_cycle, converged, ended, settled_sum, lawful, scaled;
    int    limit, ring_cycle, gear_low, lowest;
    real   settled_mean;
    string codes;

    apply_reset();
    set_model(START_ERROR, 0.0, 1'b0);
    start_loop(WORD_CENTRE, TRES_COLD);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    check("(u) acquisition armed at a cold start from code 127",
          track_cycle >= 0 && harness.dut.resolution.acquire && tres == 7'd127,
          $sformatf("acquire %b, Tres code %0d", harness.dut.resolution.acquire, tres));

    // Cold start to the settled code
    run_windows(ACQUIRE_WINDOWS + ACQUIRE_SETTLED);
    codes       = "";
    ended       = -1;
    settled_sum = 0;
    lawful      = 1;
    lowest      = 127;
    for (int index = 0; index < window_total; index++) begin
      codes = {codes, $sformatf(" %0d", code_after(index))};
      if (code_after(index) < lowest) lowest = code_after(index);
      if (ended < 0 && window_acquire[index] && !window_hold[index] && window_flags[index] > 3)
        ended = index + 1;
      if (ended >= 0 && index + 1 > ended && !window_acquire[index] && window_after[index]
          != (window_hold[index] ? window_before[index] : normal_step(window_before[index], window_flags[index])))
        lawful = 0;
      if (index >= ACQUIRE_WINDOWS) settled_sum += window_after[index];
    end
    settled_mean = real'(settled_sum) / (2.0 * ACQUIRE_SETTLED);
    converged = -1;
    for (int index = 0; index < window_total; index++)
      if (converged < 0 && abs_real(code_after(index) - settled_mean) <= 2.0) converged = index + 1;
    $display("      (u) cold start, Tres code a window:%s", codes);

    check("(u) held for the first window, then steps of 3, 6 and 12 codes",
          window_total > 3 && window_after[0] == 254 && window_after[1] == 248
          && window_after[2] == 236 && window_after[3] == 212,
          $sformatf("Tres codes %0d %0d %0d %0d", code_after(0), code_after(1), code_after(2), code_after(3)));
    check("(u) acquisition ends at the first window with more than 3 flags",
          ended > 0 && !harness.dut.resolution.acquire, $sformatf("ended in window %0d", ended));
    check("(u) within 2 codes of the settled code in 16 windows from code 127",
          converged > 0 && converged <= ACQUIRE_WINDOWS && window_total == ACQUIRE_WINDOWS + ACQUIRE_SETTLED,
          $sformatf("window %0d, mean code %.2f over windows %0d to %0d", converged, settled_mean,
                    ACQUIRE_WINDOWS + 1, ACQUIRE_WINDOWS + ACQUIRE_SETTLED));
    check("(u) lowest code within one 12-code step of the settled code",
          lowest >= settled_mean - 12.0, $sformatf("lowest code %0d", lowest));
    check("(u) every window after acquisition follows the normal loop", ended > 0 && lawful == 1,
          "count minus 3 half codes clamped to the code range, or held after a start");

    // A phase step during acquisition drops the gears. The window open at the
    // step pauses while they are lower and closes at the scale it had.
    apply_reset();
    set_model(START_ERROR, 0.0, 1'b0);
    start_loop(WORD_CENTRE, TRES_COLD);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    run_windows(ACQUIRE_STEP_AT);
    scaled                    = harness.dut.resolution.acquire_shift;
    harness.model.phase_error = harness.model.phase_error + ACQUIRE_PHASE_STEP;
    step_until                = cycle + STEP_SETTLE;
    ring_cycle                = cycle;
    while (gear == 2'd3 && cycle < ring_cycle + GEAR_TIMEOUT) step();
    gear_low = gear;
    limit    = cycle + CAL_TIMEOUT;
    while (gear != 2'd3 && cycle < limit) begin
      step();
      if (gear < gear_low) gear_low = gear;
    end
    run_windows(1);
    check("(u) a gear fall in acquisition pauses the open window",
          gear_low < 3 && window_total == 1 && !window_hold[0] && window_closed[0] - closed_before > WINDOW,
          $sformatf("lowest gear %0d, hold %0d, window closed %0d cycles after the one before", gear_low,
                    window_hold[0], window_closed[0] - closed_before));
    check("(u) acquisition carries on at its scale through the fall",
          window_total == 1 && window_acquire[0]
          && (window_flags[0] > 3 || window_before[0] - window_after[0] == ((3 - window_flags[0]) << scaled)),
          $sformatf("scale %0d, from code %0d to %0d with %0d flags", 1 << scaled,
                    window_before[0] >> 1, code_after(0), window_flags[0]));

    // A restart from code 127 acquires again, one from a lower code does not
    write_register(ADDR_CONTROL, HOLD_LOOP);
    repeat (20) step();
    write_register(ADDR_TRES_INITIAL, 16'd100);
    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    check("(u) a restart from code 100 runs the normal loop",
          track_cycle >= 0 && !harness.dut.resolution.acquire && tres == 7'd100,
          $sformatf("acquire %b, Tres code %0d", harness.dut.resolution.acquire, tres));
    write_register(ADDR_CONTROL, HOLD_LOOP);
    repeat (20) step();
    write_register(ADDR_TRES_INITIAL, 16'(TRES_COLD));
    write_register(ADDR_CONTROL, RUN_LOOP);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);
    run_windows(3);
    check("(u) a restart from code 127 acquires again from a scale of 2",
          window_total == 3 && window_after[0] == 254 && window_after[1] == 248 && window_after[2] == 236,
          $sformatf("Tres codes %0d %0d %0d", code_after(0), code_after(1), code_after(2)));
  endtask

  // ----------------------------------------------------------------------------
  // (v) noisy ring from a saturated TDC
  // ----------------------------------------------------------------------------

  // The ring walks 0.33 ps a cycle, as at -88 dBc/Hz, or 0.5 ps, and Tres
  // starts at code 0, far below the time error, so nearly every code is
  // outer and runs of one sign last a dozen cycles. Tracking may step back
  // to gear 2, but the resolution loop must raise Tres while the gears step,
  // and lock must hold.
  localparam int NOISY_CYCLES = 12000;
  localparam int NOISY_RISE   = 4;

  task automatic case_noisy_saturated(input real walk);
    string label;
    int         fire_cycle, track_cycle, end_cycle, unlocked, steps, falls;
    logic [1:0] last_gear;

    label = $sformatf("(v) ring walking %.2f ps a cycle", walk);
    apply_reset();
    set_model(START_ERROR, 0.0, 1'b0);
    harness.model.jitter_rms = walk;
    harness.model.seed       = 32'd7517;
    start_loop(WORD_CENTRE, 0);
    wait_fire(fire_cycle);
    wait_tracking(track_cycle);

    unlocked  = 0;
    steps     = 0;
    falls     = 0;
    last_gear = gear;
    end_cycle = cycle + NOISY_CYCLES;
    while (cycle < end_cycle) begin
      step();
      if (!locked) unlocked++;
      if (locked && gear < last_gear) begin
        steps++;
        if (gear == 2'd0) falls++;
      end
      last_gear = gear;
    end
    $display("      %s from code 0: Tres code %0d after %0d cycles, %0d gear steps back, %0d to gear 0",
             label, tres, NOISY_CYCLES, steps, falls);
    check({label, " raises Tres from code 0"}, track_cycle >= 0 && tres >= NOISY_RISE,
          $sformatf("Tres code %0d after %0d cycles of tracking", tres, NOISY_CYCLES));
    check({label, " holds lock with no fall to gear 0"}, track_cycle >= 0 && unlocked == 0 && falls == 0,
          $sformatf("%0d unlocked cycles, %0d falls to gear 0", unlocked, falls));
    harness.model.jitter_rms = JITTER_RMS;
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  // A list of case letters in +only= runs just those groups; the cases
  // after (f) continue from its calibrated table.
  string       only = "abcdefghijklmopqrstuv";
  real         recover_steps [2] = '{RECOVER_STEP, -RECOVER_STEP};
  logic [25:0] groups;

  function automatic bit selected(input logic [25:0] letters);
    return |(groups & letters);
  endfunction

  function automatic logic [25:0] group(input byte letter);
    return 26'(1) << (letter - 8'h61);
  endfunction

  initial begin
    void'($value$plusargs("only=%s", only));
    groups = '0;
    for (int index = 0; index < only.len(); index++)
      groups |= group(only[index]);
    case_reset_cold();
    if (selected(group("a"))) begin
      case_lock(80.0,  TRES_COLD);
      case_lock(-80.0, TRES_COLD);
      case_lock(80.0,  TRES_WARM);
      case_lock(-80.0, TRES_WARM);
    end
    if (selected(group("b"))) case_tres_clamp();
    if (selected(group("c"))) begin
      case_tracking(1.0 / 32.0,  1'b1);
      case_tracking(-1.0 / 32.0, 1'b1);
      case_tracking(1.0 / 32.0,  1'b0);
      case_tracking(-1.0 / 32.0, 1'b0);
    end
    if (selected(group("d"))) case_reset_running();
    if (selected(group("e"))) case_registers();
    if (selected(group("f") | group("i") | group("j") | group("k") | group("l"))) begin
      case_cold_start();
      if (selected(group("i"))) case_standby();
      if (selected(group("j"))) begin
        case_dvfs(0);
        case_dvfs(7);
      end
      if (selected(group("l"))) begin
        case_step(0.01,  1'b1);
        case_step(-0.01, 1'b1);
        case_step(0.02,  1'b0);
        case_step(-0.02, 1'b0);
      end
      if (selected(group("k"))) begin
        case_stale(0.01,  DVFS_LIMIT,  "600 ns");
        case_stale(-0.03, DVFS_LIMIT,  "600 ns");
        case_stale(0.03,  DVFS_LIMIT,  "600 ns");
        case_stale(-0.06, STALE_LIMIT, "5 us");
        case_stale(0.06,  STALE_LIMIT, "5 us");
        case_stale(-0.09, STALE_LIMIT, "5 us");
        case_stale(0.09,  STALE_LIMIT, "5 us");
      end
    end
    if (selected(group("o") | group("p") | group("q") | group("r") | group("s") | group("t"))) begin
      case_ramp(RAMP_CYCLES);
      if (selected(group("p"))) begin
        case_dvfs_stale(0.06);
        case_dvfs_stale(-0.09);
        case_dvfs_stale(-0.06);
        case_dvfs_stale(0.09);
      end
      if (selected(group("q"))) case_research();
      if (selected(group("r"))) begin
        case_restart_edge(-1, 1'b0);
        case_restart_edge(0,  1'b0);
        case_restart_edge(1,  1'b0);
        case_restart_edge(0,  1'b1);
      end
      if (selected(group("s"))) begin
        case_standby_search("early", 300);
        case_standby_search("midway", search_length / 2);
        case_standby_search("late", search_length - 300);
      end
      if (selected(group("t"))) begin
        foreach (recover_steps[index]) begin
          case_recover_ratio(recover_steps[index], 1);
          case_recover_ratio(recover_steps[index], 40);
          case_recover_ratio(recover_steps[index], 120);
          case_recover_ratio(recover_steps[index], 0);
        end
      end

      // The midpoint case sizes its table from the nominal ring
      harness.model.scale = 1.0;
    end
    if (selected(group("g"))) case_midpoint();
    if (selected(group("h") | group("m"))) case_calibration_fails();
    if (selected(group("u"))) case_acquisition();
    if (selected(group("v"))) begin
      case_noisy_saturated(0.33);
      case_noisy_saturated(0.5);
    end
    $display("false_lock_cycles %0d", false_lock_cycles);
    $display("ratio_lock_cycles %0d", ratio_lock_cycles);
    check("(n) locked never high for a ratio other than the one in RATIO", ratio_lock_cycles == 0,
          $sformatf("%0d cycles over every case", ratio_lock_cycles));
    check("(n) no cycle locked on a ring more than 0.25 % off", false_lock_cycles == 0,
          $sformatf("%0d false-lock cycles over every case", false_lock_cycles));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
