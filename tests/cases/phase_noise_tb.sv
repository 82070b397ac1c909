// ==============================================================================
// phase_noise_tb.sv  sample dump of the phase model noise source
// ==============================================================================
`timescale 1ps/1ps

module phase_noise_tb;

  logic              clk;
  logic              rst_n;
  logic signed [15:0] step_word;
  logic signed [15:0] input_word;
  logic              enabled;
  logic              failed;
  int                cycles;
  int                handle;
  string             path;

  phase_noise noise (.*);

  initial begin
    clk   = 1'b0;
    rst_n = 1'b0;
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", path)) begin
      $display("ERROR: phase_noise_tb: +cycles= and +out= are both needed");
      $finish;
    end
    handle = $fopen(path, "w");
    #1250 rst_n = 1'b1;
    repeat (cycles) begin
      #1250 clk = 1'b1;
      #1250 clk = 1'b0;
      if (failed)
        break;
      $fwrite(handle, "%0d %0d\n", step_word, input_word);
    end
    $fclose(handle);
    $display("phase_noise_tb: enabled %0d failed %0d", enabled, failed);
    $finish;
  end

endmodule
