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

  localparam logic [3:0] ADDR_CONTROL         = 4'h0;
  localparam logic [3:0] ADDR_RATIO           = 4'h1;
  localparam logic [3:0] ADDR_BAND_PRESET     = 4'h2;
  localparam logic [3:0] ADDR_INTEGER_PRESET  = 4'h3;
  localparam logic [3:0] ADDR_FRACTION_PRESET = 4'h4;
  localparam logic [3:0] ADDR_TRES_INITIAL    = 4'h7;
  localparam logic [3:0] ADDR_STATUS          = 4'hA;
  localparam logic [3:0] ADDR_TRES            = 4'hC;

  // ----------------------------------------------------------------------------
  // Clocks and DUT
  // ----------------------------------------------------------------------------

  logic clocks_on = 1'b0;
  logic clk_ref   = 1'b0;
  logic clk_sd    = 1'b0;
  logic rst_n     = 1'b1;

  initial forever #(REF_PERIOD / 2.0) clk_ref = clocks_on ? ~clk_ref : 1'b0;
  initial forever #(SD_PERIOD / 2.0)  clk_sd  = clocks_on ? ~clk_sd  : 1'b0;

  logic              tdc_lo, tdc_mid, tdc_hi, tdc_flag;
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

  woltile_ctrl dut (
    .clk_ref        (clk_ref),
    .clk_sd         (clk_sd),
    .rst_n          (rst_n),
    .tdc_lo         (tdc_lo),
    .tdc_mid        (tdc_mid),
    .tdc_hi         (tdc_hi),
    .tdc_flag       (tdc_flag),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .fine           (fine),
    .dither         (dither),
    .ratio          (ratio),
    .tres           (tres),
    .dco_arm        (dco_arm),
    .start_trim     (start_trim),
    .locked         (locked),
    .gear           (gear),
    .code           (code)
  );

  dco_phase_model #(.REF_PERIOD(REF_PERIOD), .FINE_CENTRE(CENTRE_LOADS)) model (
    .clk_ref  (clk_ref),
    .clk_sd   (clk_sd),
    .dco_arm  (dco_arm),
    .fine     (fine),
    .dither   (dither),
    .tres     (tres),
    .tdc_lo   (tdc_lo),
    .tdc_mid  (tdc_mid),
    .tdc_hi   (tdc_hi),
    .tdc_flag (tdc_flag)
  );

  wire [107:0] outputs = {reg_read_data, band, fine, dither, ratio, tres, dco_arm,
                          start_trim, locked, gear, code};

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

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk_ref);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_address = address;
    #1;
    data = reg_read_data;
  endtask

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
    model.start_error  = start_error;
    model.centre_shift = centre_shift;
    model.jitter_rms   = JITTER_RMS;
    model.flag_force   = flag_force;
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
                    drops, HOLD_CYCLES, gear, abs_real(model.phase_error)));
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
    model.flag_force = 1'b1;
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
    model.flag_force = 1'b0;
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

    if (on_integrator) dut.filter.integrator = 20'(WORD_CENTRE + $rtoi(offset * 16384.0));
    else               model.centre_shift    = offset;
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
        ratio_now = abs_real(model.phase_error) / tres_ps;
        if (ratio_now >= 2.0) violations++;
        if (ratio_now > worst_ratio) begin
          worst_ratio = ratio_now;
          worst       = abs_real(model.phase_error);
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
                                       16'd8, 16'd0, 16'd127, 16'd16, 16'd760};
    logic [15:0] written      [10] = '{16'h0002, 16'd5, 16'd41, 16'd17, 16'h2AAA,
                                       16'd6, 16'd5, 16'd99, 16'd12, 16'd700};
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
    check("(e) status ignores writes", value == 16'h0000, $sformatf("status %h", value));
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    case_reset_cold();
    case_lock(80.0,  TRES_COLD);
    case_lock(-80.0, TRES_COLD);
    case_lock(80.0,  TRES_WARM);
    case_lock(-80.0, TRES_WARM);
    case_tres_clamp();
    case_tracking(1.0 / 32.0,  1'b1);
    case_tracking(-1.0 / 32.0, 1'b1);
    case_tracking(1.0 / 32.0,  1'b0);
    case_tracking(-1.0 / 32.0, 1'b0);
    case_reset_running();
    case_registers();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
