// ==============================================================================
// phase_noise_tb.sv  sample dump of the phase model noise source
// ==============================================================================
`timescale 1ps/1ps

module phase_noise_tb;

  logic              clk;
  logic              rst_n;
  logic              run;
  logic [5:0]        band;
  logic [2:0]        ratio;
  logic [3:0]        slot;
  logic [15:0]       fine_in;
  logic [15:0]       fine_out;
  logic signed [15:0] step_word;
  logic signed [15:0] input_word;
  logic              enabled;
  logic              failed;
  int                cycles;
  int                handle;
  int                fine_base;
  int                pattern;
  int                band_value;
  string             path;

  phase_noise noise (.*);

  // The fine word swings about its base as a bang-bang loop's does.
  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    run   = 1'b0;
    ratio = 3'd7;
    slot  = 4'd0;
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", path)) begin
      $display("ERROR: phase_noise_tb: +cycles= and +out= are both needed");
      $finish;
    end
    if (!$value$plusargs("fine=%d", fine_base))
      fine_base = 32768;
    if (!$value$plusargs("pattern=%d", pattern))
      pattern = 1;
    if (!$value$plusargs("band=%d", band_value))
      band_value = 0;
    band    = 6'(band_value);
    fine_in = 16'(fine_base);
    handle  = $fopen(path, "w");
    #1250 rst_n = 1'b1;
    repeat (cycles) begin
      #1250 clk = 1'b1;
      #1    run = 1'b1;
      fine_in = 16'(fine_base + ($random(pattern) % 2) * 100);
      #1249 clk = 1'b0;
      if (failed)
        break;
      $fwrite(handle, "%0d %0d %0d %0d\n", step_word, input_word, fine_in, fine_out);
    end
    $fclose(handle);
    $display("phase_noise_tb: enabled %0d failed %0d", enabled, failed);
    $finish;
  end

endmodule
