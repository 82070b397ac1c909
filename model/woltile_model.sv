// ==============================================================================
// woltile_model.sv  d_cosim wrapper of woltile_ctrl for the phase model
// ==============================================================================
`timescale 1ps/1ps

// ------------------------------------------------------------------------------
// Pins and script
// ------------------------------------------------------------------------------
//
// The first d_cosim pin of a vector is the most significant bit of the port,
// and output ports are concatenated in the order declared, as for the loop
// bench's wrapper. No port is wider than 32 bits, because the Icarus shim
// hangs on one.
//
//   input   pin  0..6    clk_ref clk_fb tdc_lo tdc_mid tdc_hi tdc_flag rst_n
//
// The deck holds the TDC decisions in flip-flops clocked by the rising ref
// edge, as the transistor TDC holds them, and the logic captures them on the
// falling edge. clk_fb runs whenever the ring runs, because the logic counts
// its edges in every reference cycle.
//
// The script (+script+PATH) holds lines of three integers: reference cycles
// after the previous line's action, address, value. Addresses 0x0 to 0xF
// are register writes, taken on the rising clk_ref edge that the count
// names. The others drive the model:
//
//   0x10  SLOT   condition slot of the DCO, a frequency scale and a start
//                offset (value 0..15)
//   0x11  WAIT   hold the script until cal_busy is low, and count the next
//                line from that cycle
//   0x12  READ   read the register named by value and log it
//   0x13  END    raise done, which stops the run
//   0x14  STOP   condition slot as SLOT, taken once dco_arm is low, so that
//                a ratio step changes the ring only while it is stopped
//   0x15  TRES   write TRES_INITIAL with the Tres code that the loop holds,
//                as software does where no calibration keeps the code
//
// The log (+log+PATH) gets one line a reference cycle, written on the falling
// edge after rising edge CYCLE:
//   c CYCLE EDGE_PS CODE FLAG BAND FINE_WORD RATIO TRES TRIM ARM RUN LOCKED
//     GEAR CAL_BUSY CAL_FAIL SLOT RATIO_SET
// CODE and FLAG are the TDC decisions held from rising edge CYCLE. RATIO is
// the ratio in use and RATIO_SET the value of the RATIO register. Every
// script line adds "a LINE CYCLE ADDRESS VALUE" when it acts, CYCLE being
// the rising edge that takes it (for WAIT, the edge from which the next
// count runs), and a read adds "r LINE CYCLE ADDRESS DATA".
//
// Each resolution window adds
//   w CYCLE FIRST COUNTED FLAGS HOLD ACCUMULATOR
// CYCLE being the rising edge that closes it, FIRST its first edge, COUNTED
// the 3-bit count that the loop takes, FLAGS the flags of the window without
// the clip, HOLD high for the window held after a start, and ACCUMULATOR the
// Tres code with its fraction bit before the update. The window spans the
// decisions of edges FIRST to CYCLE - 1 and counts the 2000 of them taken in
// the tracking gear.
//
// With +replay+PATH, a file of lines "LO MID HI FLAG", the logic takes the
// TDC decisions of the first comparisons after the ring fires from the file,
// line k for the comparison one reference edge k after the firing edge, and
// the model's own decisions after the last line. The loop bench replays a
// transistor run's decisions this way, so that the logic meets a step in the
// transistor run's state. A replay run adds to each cycle line
//   s CYCLE INTEGRATOR GEAR_COUNT
// with the loop filter's state after rising edge CYCLE.
//
// Noise (+noise+on and the plusargs of phase_noise) is drawn on each rising
// clk_ref edge as two signed 16-bit words in fs, the DCO time error step of
// the next cycle and the TDC input noise for the next decision, and reaches
// the DCO as an offset of the fine word for that cycle. The noise ports
// carry the words but are left unbridged. A noise run adds to each cycle line
//   n CYCLE STEP INPUT OFFSET
// with the words of the cycle that ends at rising edge CYCLE and the fine
// offset (LSB of the 16-bit DCO word) that it ran at.

module woltile_model (
  input  wire [6:0] pins_in,
  output wire [5:0] band_out,
  output wire [5:0] fine_integer,
  output wire [9:0] fine_fraction,
  output wire [2:0] ratio_out,
  output wire [6:0] tres_out,
  output wire [2:0] trim_out,
  output wire       run,
  output wire [3:0] slot,
  output wire       done,
  output wire       fb_on,
  output wire [7:0] status,
  output wire [15:0] noise_step,
  output wire [15:0] noise_input
);

  // ----------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------

  wire clk_ref  = pins_in[6];
  wire clk_fb   = pins_in[5];
  wire rst_n    = pins_in[0];

  // Decisions of the model's comparators, or of the replay file while it
  // lasts
  localparam int REPLAY_LINES = 256;

  logic [3:0] replay_bits [1:REPLAY_LINES];
  int         replay_count;
  int         compared;
  logic       replaying;

  assign replaying = compared >= 1 && compared <= replay_count;

  wire tdc_lo   = replaying ? replay_bits[compared][3] : pins_in[4];
  wire tdc_mid  = replaying ? replay_bits[compared][2] : pins_in[3];
  wire tdc_hi   = replaying ? replay_bits[compared][1] : pins_in[2];
  wire tdc_flag = replaying ? replay_bits[compared][0] : pins_in[1];

  // ----------------------------------------------------------------------------
  // Logic
  // ----------------------------------------------------------------------------

  logic [3:0]        reg_address;
  logic [15:0]       reg_write_data;
  logic              reg_write;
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

  // The sigma-delta is replaced by its fraction, so clk_sd stays low.
  wire clk_sd = 1'b0;

  woltile_ctrl ctrl (.*);

  // ----------------------------------------------------------------------------
  // Noise
  // ----------------------------------------------------------------------------

  logic signed [15:0] step_word;
  logic signed [15:0] input_word;
  logic               noise_enabled;
  logic               noise_failed;
  logic [15:0]        dco_word;
  logic [3:0]         slot_value;

  phase_noise noise (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .run        (run),
    .band       (band),
    .ratio      (ratio),
    .slot       (slot_value),
    .fine_in    (fine_word[19:4]),
    .fine_out   (dco_word),
    .step_word  (step_word),
    .input_word (input_word),
    .enabled    (noise_enabled),
    .failed     (noise_failed)
  );

  // words of the cycle ending at the next edge, for the log
  logic signed [15:0] step_ended;
  logic signed [15:0] input_ended;
  int                 offset_ended;

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      step_ended   <= '0;
      input_ended  <= '0;
      offset_ended <= 0;
    end else begin
      step_ended   <= step_word;
      input_ended  <= input_word;
      offset_ended <= noise.offset;
    end
  end

  // ----------------------------------------------------------------------------
  // Ring start
  // ----------------------------------------------------------------------------

  // The ring fires on the first rising ref edge with dco_arm high and stops
  // as soon as dco_arm falls.
  logic fired;

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) fired <= 1'b0;
    else        fired <= dco_arm;
  end

  // Comparisons since the firing edge: k from edge k after it
  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)     compared <= 0;
    else if (fired) compared <= compared + 1;
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  logic       finished;
  logic       script_error;

  assign band_out      = band;
  assign fine_integer  = dco_word[15:10];
  assign fine_fraction = dco_word[9:0];
  assign ratio_out     = ratio;
  assign tres_out      = tres;
  assign trim_out      = start_trim;
  assign run           = fired & dco_arm;
  assign slot          = slot_value;
  assign done          = finished | script_error | noise_failed;
  assign fb_on         = run;
  assign status        = {dco_arm, locked, gear, cal_busy, cal_fail, code[2], code[1]};
  assign noise_step    = step_word;
  assign noise_input   = input_word;

  // ----------------------------------------------------------------------------
  // Script
  // ----------------------------------------------------------------------------

  localparam int LINES      = 512;
  localparam int OP_SLOT    = 16;
  localparam int OP_WAIT    = 17;
  localparam int OP_READ    = 18;
  localparam int OP_END     = 19;
  localparam int OP_STOP    = 20;
  localparam int OP_TRES    = 21;
  localparam logic [3:0] TRES_INITIAL = 4'h7;

  int    line_delay   [LINES];
  int    line_address [LINES];
  int    line_value   [LINES];
  int    line_count;
  int    log_file;
  string script_path;
  string log_path;
  string replay_path;

  // A bad script raises done at once, so the run stops with its error line
  // in the log and does not run on to its stop time.
  initial begin : read_script
    int handle, fields, delay, address, value, lo, mid, hi, flag;

    line_count   = 0;
    script_error = 1'b0;
    if (!$value$plusargs("script+%s", script_path) || !$value$plusargs("log+%s", log_path)) begin
      $display("ERROR: woltile_model: +script+ and +log+ are both needed");
      script_error = 1'b1;
    end
    handle = $fopen(script_path, "r");
    if (handle == 0) begin
      $display("ERROR: woltile_model: cannot open script %s", script_path);
      script_error = 1'b1;
    end
    while (handle != 0 && !$feof(handle) && !script_error) begin
      fields = $fscanf(handle, "%d %d %d\n", delay, address, value);
      if (fields == 3 && delay >= 1 && address >= 0 && address <= OP_TRES && line_count < LINES) begin
        line_delay[line_count]   = delay;
        line_address[line_count] = address;
        line_value[line_count]   = value;
        line_count++;
      end else if (fields != -1) begin
        $display("ERROR: woltile_model: script line %0d of %s is not a valid line", line_count + 1, script_path);
        script_error = 1'b1;
      end
    end
    if (handle != 0)
      $fclose(handle);

    replay_count = 0;
    if ($value$plusargs("replay+%s", replay_path)) begin
      handle = $fopen(replay_path, "r");
      if (handle == 0) begin
        $display("ERROR: woltile_model: cannot open replay file %s", replay_path);
        script_error = 1'b1;
      end
      while (handle != 0 && !$feof(handle) && !script_error) begin
        fields = $fscanf(handle, "%d %d %d %d\n", lo, mid, hi, flag);
        if (fields == 4 && replay_count < REPLAY_LINES && (lo == 0 || lo == 1) && (mid == 0 || mid == 1)
            && (hi == 0 || hi == 1) && (flag == 0 || flag == 1)) begin
          replay_count++;
          replay_bits[replay_count] = {lo[0], mid[0], hi[0], flag[0]};
        end else if (fields != -1) begin
          $display("ERROR: woltile_model: replay line %0d of %s is not a valid line", replay_count + 1, replay_path);
          script_error = 1'b1;
        end
      end
      if (handle != 0)
        $fclose(handle);
      $display("woltile_model: %0d replayed decisions from %s", replay_count, replay_path);
    end

    log_file = $fopen(log_path, "w");
    if (log_file == 0) begin
      $display("ERROR: woltile_model: cannot open log %s", log_path);
      script_error = 1'b1;
    end
    $display("woltile_model: %0d script lines from %s", line_count, script_path);
  end

  // Actions are driven on the falling edge and taken on the next rising one.
  int         cycle;
  real        edge_ps;
  int         line;
  int         remaining;
  logic       waiting;
  logic       reading;
  int         read_line;
  logic [3:0] read_address;
  logic       stop_pending;
  logic [3:0] stop_slot;

  initial begin
    cycle   = 0;
    edge_ps = 0.0;
  end

  // Edges are counted from reset release, which lies inside the first
  // period, so cycle k is the edge at k reference periods.
  always @(posedge clk_ref) begin
    if (rst_n) begin
      cycle   <= cycle + 1;
      edge_ps <= $realtime;
    end
  end

  // The resolution loop's own conditions for the end of a window are read
  // ahead of its update on the same edge. A window runs from the edge after
  // the last one closed, or after a load, and may hold cycles of lower
  // gears, which it does not count.
  int flags_raw;
  int window_first;

  always @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      flags_raw    <= 0;
      window_first <= 0;
    end else if (ctrl.resolution.load) begin
      flags_raw    <= 0;
      window_first <= cycle + 1;
    end else if (ctrl.resolution.run && ctrl.resolution.gear == 2'd3) begin
      if (ctrl.resolution.window_count == 11'(ctrl.resolution.WINDOW - 1)) begin
        $fwrite(log_file, "w %0d %0d %0d %0d %0d %0d\n", cycle + 1, window_first, ctrl.resolution.flag_total,
                flags_raw + int'(ctrl.resolution.flag), ctrl.resolution.hold, ctrl.resolution.accumulator);
        flags_raw    <= 0;
        window_first <= cycle + 1;
      end else begin
        flags_raw <= flags_raw + int'(ctrl.resolution.flag);
      end
    end
  end

  task automatic next_line;
    line      <= line + 1;
    remaining <= (line + 1 < line_count) ? line_delay[line + 1] - 1 : 0;
  endtask

  always @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      line           <= 0;
      remaining      <= -1;
      waiting        <= 1'b0;
      reading        <= 1'b0;
      read_line      <= 0;
      read_address   <= 4'h0;
      slot_value     <= 4'd0;
      stop_pending   <= 1'b0;
      stop_slot      <= 4'd0;
      finished       <= 1'b0;
      reg_write      <= 1'b0;
      reg_address    <= 4'h0;
      reg_write_data <= 16'h0000;
    end else begin
      reg_write <= 1'b0;
      reading   <= 1'b0;

      if (stop_pending && !dco_arm) begin
        slot_value   <= stop_slot;
        stop_pending <= 1'b0;
      end

      if (reading)
        $fwrite(log_file, "r %0d %0d %0d %0d\n", read_line, cycle, read_address, reg_read_data);

      if (line < line_count && !finished) begin
        if (remaining < 0) begin
          remaining <= line_delay[line] - 1;
        end else if (waiting) begin
          if (!cal_busy) begin
            waiting <= 1'b0;
            $fwrite(log_file, "a %0d %0d %0d %0d\n", line, cycle + 1, line_address[line], line_value[line]);
            next_line();
          end
        end else if (remaining > 0) begin
          remaining <= remaining - 1;
        end else begin
          case (line_address[line])
            OP_SLOT:  slot_value <= 4'(line_value[line]);
            OP_WAIT:  waiting    <= 1'b1;
            OP_READ: begin
              reg_address  <= 4'(line_value[line]);
              read_address <= 4'(line_value[line]);
              read_line    <= line;
              reading      <= 1'b1;
            end
            OP_END:   finished   <= 1'b1;
            OP_STOP: begin
              stop_pending <= 1'b1;
              stop_slot    <= 4'(line_value[line]);
            end
            OP_TRES: begin
              reg_write      <= 1'b1;
              reg_address    <= TRES_INITIAL;
              reg_write_data <= 16'(tres);
            end
            default: begin
              reg_write      <= 1'b1;
              reg_address    <= 4'(line_address[line]);
              reg_write_data <= 16'(line_value[line]);
            end
          endcase
          if (line_address[line] != OP_WAIT) begin
            $fwrite(log_file, "a %0d %0d %0d %0d\n", line, cycle + 1, line_address[line], line_value[line]);
            next_line();
          end
        end
      end

      $fwrite(log_file, "c %0d %0.1f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
              cycle, edge_ps, 2 * (int'(tdc_lo) + int'(tdc_mid) + int'(tdc_hi)) - 3, tdc_flag,
              band, fine_word, ratio, tres, start_trim, dco_arm, run, locked, gear,
              cal_busy, cal_fail, slot_value, ctrl.ratio_target);
      if (noise_enabled)
        $fwrite(log_file, "n %0d %0d %0d %0d\n", cycle, step_ended, input_ended, offset_ended);
      if (replay_count > 0)
        $fwrite(log_file, "s %0d %0d %0d\n", cycle, ctrl.filter.integrator, ctrl.filter.gear_count);
    end
  end

endmodule
