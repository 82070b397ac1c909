// ==============================================================================
// phase_noise.sv  seeded DCO and TDC input noise of the model
// ==============================================================================
`timescale 1ps/1ps

module phase_noise (
  input  wire               clk,
  input  wire               rst_n,
  input  wire               run,
  input  wire        [5:0]  band,
  input  wire        [2:0]  ratio,
  input  wire        [3:0]  slot,
  input  wire        [15:0] fine_in,
  output logic       [15:0] fine_out,
  output logic signed [15:0] step_word,
  output logic signed [15:0] input_word,
  output logic              enabled,
  output logic              failed
);

  // ----------------------------------------------------------------------------
  // Settings
  // ----------------------------------------------------------------------------

  // Words are in fs. The flicker sections are spread evenly in log frequency
  // from 10 kHz to 200 MHz, about two to a decade.
  localparam real   PERIOD_S     = 2.5e-9;
  localparam real   SECTION_LOW  = 10e3;
  localparam real   SECTION_HIGH = 200e6;
  localparam int    SECTIONS     = 8;
  localparam real   WORD_UNIT    = 1e-3;
  localparam real   PI           = 3.14159265358979323846;
  localparam real   FINE_LSBS    = 65536.0;

  real        white_ps;
  real        flicker_ps;
  real        input_ps;
  longint     seed_white;
  longint     seed_flicker;
  longint     seed_input;
  real        pole   [SECTIONS];
  real        drive  [SECTIONS];
  real        section[SECTIONS];
  real        accumulated_ps;
  longint     accumulated_word;
  logic       clipped;
  longint     offset_band;
  real        fmax_ghz;
  real        fmin_ghz;
  real        advance;
  logic       next_given;
  longint     next_band;
  real        next_fmax_ghz;
  real        next_fmin_ghz;

  localparam int WHITE   = 0;
  localparam int FLICKER = 1;
  localparam int INPUT   = 2;

  // ----------------------------------------------------------------------------
  // Random numbers
  // ----------------------------------------------------------------------------

  // $random with a seed variable is the standard's generator, which runs
  // in C and costs a fraction of a 64-bit generator in vvp. Each stream
  // keeps the second value of its Box-Muller pair for the next call.
  int  state_white;
  int  state_flicker;
  int  state_input;
  real spare [3];
  bit  spare_held [3];

  function real uniform(input int stream);
    int value;
    case (stream)
      WHITE:   value = $random(state_white);
      FLICKER: value = $random(state_flicker);
      default: value = $random(state_input);
    endcase
    return ($itor(value) + 2147483648.5) / 4294967296.0;
  endfunction

  function real normal(input int stream);
    real radius, angle;
    if (spare_held[stream]) begin
      spare_held[stream] = 1'b0;
      return spare[stream];
    end
    radius             = $sqrt(-2.0 * $ln(uniform(stream)));
    angle              = 2.0 * PI * uniform(stream);
    spare[stream]      = radius * $sin(angle);
    spare_held[stream] = 1'b1;
    return radius * $cos(angle);
  endfunction

  // ----------------------------------------------------------------------------
  // Plusargs
  // ----------------------------------------------------------------------------

  // Every value is read as text and must parse whole, so that a garbled value
  // stops the run instead of reading as zero.
  task automatic read_real(input string name, output real value, inout logic good);
    string text, rest;
    int    count;
    value = 0.0;
    if (!$value$plusargs({name, "+%s"}, text)) begin
      $display("ERROR: phase_noise: +%s+ is missing", name);
      good = 1'b0;
      return;
    end
    rest  = "";
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1 || !(value >= 0.0 && value < 1e3)) begin
      $display("ERROR: phase_noise: +%s+%s is not a value from 0 to 1000", name, text);
      good = 1'b0;
    end
  endtask

  task automatic read_seed(input string name, output longint value, inout logic good);
    string text, rest;
    int    count, digits;
    value = 0;
    if (!$value$plusargs({name, "+%s"}, text)) begin
      $display("ERROR: phase_noise: +%s+ is missing", name);
      good = 1'b0;
      return;
    end
    digits = 0;
    for (int index = 0; index < text.len(); index++)
      if (text[index] >= "0" && text[index] <= "9")
        digits++;
    rest  = "";
    count = $sscanf(text, "%d%s", value, rest);
    if (count != 1 || digits != text.len() || digits == 0 || digits > 9) begin
      $display("ERROR: phase_noise: +%s+%s is not a seed of 1 to 9 digits", name, text);
      good = 1'b0;
    end
  endtask

  task automatic read_band(input string name, output longint value, inout logic good);
    read_seed(name, value, good);
    if (good && value > 63) begin
      $display("ERROR: phase_noise: +%s+%0d is not a band from 0 to 63", name, value);
      good = 1'b0;
    end
  endtask

  initial begin : read_settings
    string text;
    logic  good;
    real   ratio, variance;

    failed     = 1'b0;
    next_given = 1'b0;
    enabled    = $value$plusargs("noise+%s", text);
    if (enabled && text != "on") begin
      $display("ERROR: phase_noise: +noise+%s, only +noise+on is known", text);
      failed = 1'b1;
    end

    good = 1'b1;
    if (enabled) begin
      read_real("noise_white_ps",   white_ps,   good);
      read_real("noise_flicker_ps", flicker_ps, good);
      read_real("noise_input_ps",   input_ps,   good);
      read_seed("noise_seed_white",   seed_white,   good);
      read_seed("noise_seed_flicker", seed_flicker, good);
      read_seed("noise_seed_input",   seed_input,   good);
      read_band("noise_band",         offset_band,  good);
      read_real("noise_fmax_ghz",     fmax_ghz,     good);
      read_real("noise_fmin_ghz",     fmin_ghz,     good);
      read_real("noise_advance",      advance,      good);
      if (good && !(fmax_ghz > fmin_ghz && fmin_ghz > 0.0)) begin
        $display("ERROR: phase_noise: fine gain from %0.6f to %0.6f GHz does not fall", fmax_ghz, fmin_ghz);
        good = 1'b0;
      end
      if (good && advance >= 0.5) begin
        $display("ERROR: phase_noise: advance %0.6f is not below half a period", advance);
        good = 1'b0;
      end

      // A second band, for the N of a DVFS step
      next_given = $test$plusargs("noise_next_band+");
      if (next_given) begin
        read_band("noise_next_band",     next_band,     good);
        read_real("noise_next_fmax_ghz", next_fmax_ghz, good);
        read_real("noise_next_fmin_ghz", next_fmin_ghz, good);
        if (good && !(next_fmax_ghz > next_fmin_ghz && next_fmin_ghz > 0.0)) begin
          $display("ERROR: phase_noise: fine gain from %0.6f to %0.6f GHz does not fall", next_fmax_ghz, next_fmin_ghz);
          good = 1'b0;
        end
      end
      if (!good)
        failed = 1'b1;
    end else begin
      white_ps     = 0.0;
      flicker_ps   = 0.0;
      input_ps     = 0.0;
      seed_white   = 1;
      seed_flicker = 2;
      seed_input   = 3;
      offset_band  = 0;
      fmax_ghz     = 1.0;
      fmin_ghz     = 0.5;
      advance      = 0.0;
    end
    if (!next_given) begin
      next_band     = 0;
      next_fmax_ghz = fmax_ghz;
      next_fmin_ghz = fmin_ghz;
    end

    state_white   = int'(seed_white);
    state_flicker = int'(seed_flicker);
    state_input   = int'(seed_input);
    spare_held[WHITE]   = 1'b0;
    spare_held[FLICKER] = 1'b0;
    spare_held[INPUT]   = 1'b0;

    // flicker_ps^2 is the step variance a neper of section spread, so each
    // section carries flicker_ps^2 * ln(ratio) and starts from its
    // stationary spread, which avoids a start-up drift over the slowest one.
    ratio    = $pow(SECTION_HIGH / SECTION_LOW, 1.0 / (SECTIONS - 1));
    variance = flicker_ps * flicker_ps * $ln(ratio);
    for (int index = 0; index < SECTIONS; index++) begin
      pole[index]    = $exp(-2.0 * PI * SECTION_LOW * $pow(ratio, index) * PERIOD_S);
      drive[index]   = $sqrt(variance * (1.0 - pole[index] * pole[index]));
      section[index] = $sqrt(variance) * normal(FLICKER);
    end

    accumulated_ps   = 0.0;
    accumulated_word = 0;
    if (enabled && !failed)
      $display("phase_noise: white %0.5f ps, flicker %0.5f ps, input %0.5f ps a cycle, seeds %0d %0d %0d, band %0d from %0.6f to %0.6f GHz, advance %0.5f",
               white_ps, flicker_ps, input_ps, seed_white, seed_flicker, seed_input,
               offset_band, fmax_ghz, fmin_ghz, advance);
    if (enabled && !failed && next_given)
      $display("phase_noise: next band %0d from %0.6f to %0.6f GHz", next_band, next_fmax_ghz, next_fmin_ghz);
  end

  // ----------------------------------------------------------------------------
  // One draw a reference cycle
  // ----------------------------------------------------------------------------

  // The step word is the change of the rounded sum, so the rounding of each
  // word does not accumulate.
  function automatic logic signed [15:0] clip(input longint value);
    if (value > 32767 || value < -32768) begin
      $display("ERROR: phase_noise: word %0d is outside 16 bits", value);
      clipped = 1'b1;
      return value > 0 ? 16'sd32767 : -16'sd32768;
    end
    return 16'(value);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_word  <= '0;
      input_word <= '0;
    end else if (enabled && !failed) begin : draw
      real    step_ps;
      longint word;
      step_ps = white_ps * normal(WHITE);
      for (int index = 0; index < SECTIONS; index++) begin
        section[index] = pole[index] * section[index] + drive[index] * normal(FLICKER);
        step_ps += section[index];
      end
      accumulated_ps += step_ps;
      word             = longint'($floor(accumulated_ps / WORD_UNIT + 0.5));
      clipped          = 1'b0;
      step_word  <= clip(word - accumulated_word);
      input_word <= clip(longint'($floor(input_ps * normal(INPUT) / WORD_UNIT + 0.5)));
      accumulated_word = word;
      if (clipped)
        failed <= 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Noise as a fine offset
  // ----------------------------------------------------------------------------

  // Both noise words act on the DCO as one phase step a cycle, added to the
  // fine word as an offset held for that cycle. The sum of the steps follows
  // the DCO noise plus the input noise of the next decision. A word reaches
  // the DCO an advance fraction of a period after its edge, so a sample misses
  // that fraction of the newest step, and owed_ps keeps what the samples
  // still lack. The ring period is inverted exactly, so the rounding of the
  // offset to one fine LSB is all that is left, and it is carried.
  real  owed_ps;
  int   offset;
  logic offset_bad;
  logic band_known;
  real  high_ghz;
  real  low_ghz;

  function automatic real ring_ps(input real word, input int n, input real high, input real low);
    return n * 1e3 / (high - (high - low) * word / FINE_LSBS);
  endfunction

  // fine gain of the band in use
  always @* begin
    band_known = 1'b1;
    high_ghz   = fmax_ghz;
    low_ghz    = fmin_ghz;
    if (band != 6'(offset_band)) begin
      band_known = next_given && band == 6'(next_band);
      high_ghz   = next_fmax_ghz;
      low_ghz    = next_fmin_ghz;
    end
  end

  always @* begin : fine_offset
    real    wanted_ps, target_ghz, current_ghz;
    int     n;
    longint word;
    offset     = 0;
    offset_bad = 1'b0;
    if (enabled && !failed && run) begin
      n           = int'(ratio) + 8;
      wanted_ps   = step_word * WORD_UNIT + (owed_ps + input_word * WORD_UNIT) / (1.0 - advance);
      current_ghz = high_ghz - (high_ghz - low_ghz) * fine_in / FINE_LSBS;
      target_ghz  = n * 1e3 / (ring_ps(fine_in, n, high_ghz, low_ghz) + wanted_ps);
      word        = longint'($floor((current_ghz - target_ghz) / (high_ghz - low_ghz) * FINE_LSBS + 0.5));
      offset_bad  = !band_known || slot != 4'd0
                    || word + longint'(fine_in) > 65535 || word + longint'(fine_in) < 0;
      offset      = offset_bad ? 0 : int'(word);
    end
  end

  assign fine_out = 16'(int'(fine_in) + offset);

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      owed_ps <= 0.0;
    end else if (enabled && !failed) begin
      if (offset_bad) begin
        $display("ERROR: phase_noise: fine word %0d, band %0d or slot %0d leaves no room for the noise offset",
                 fine_in, band, slot);
        failed <= 1'b1;
      end
      if (run)
        owed_ps <= owed_ps + step_word * WORD_UNIT
                   - (ring_ps(fine_out, int'(ratio) + 8, high_ghz, low_ghz) - ring_ps(fine_in, int'(ratio) + 8, high_ghz, low_ghz));
      else
        owed_ps <= 0.0;
    end
  end

endmodule
