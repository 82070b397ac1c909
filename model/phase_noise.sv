// ==============================================================================
// phase_noise.sv  seeded DCO and TDC input noise of the model
// ==============================================================================
`timescale 1ps/1ps

module phase_noise (
  input  wire               clk,
  input  wire               rst_n,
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

  initial begin : read_settings
    string text;
    logic  good;
    real   ratio, variance;

    failed  = 1'b0;
    enabled = $value$plusargs("noise+%s", text);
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
      if (!good)
        failed = 1'b1;
    end else begin
      white_ps     = 0.0;
      flicker_ps   = 0.0;
      input_ps     = 0.0;
      seed_white   = 1;
      seed_flicker = 2;
      seed_input   = 3;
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
      $display("phase_noise: white %0.5f ps, flicker %0.5f ps, input %0.5f ps a cycle, seeds %0d %0d %0d",
               white_ps, flicker_ps, input_ps, seed_white, seed_flicker, seed_input);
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

endmodule
