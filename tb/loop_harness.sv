// ==============================================================================
// loop_harness.sv  loop logic closed around the phase model
// ==============================================================================
`timescale 1ps/1fs

module loop_harness #(
  parameter real REF_PERIOD = 2500.0
) (
  input  logic              clk_ref,
  input  logic              clk_sd,
  input  logic              rst_n,
  input  logic [3:0]        reg_address,
  input  logic [15:0]       reg_write_data,
  input  logic              reg_write,
  output logic [15:0]       reg_read_data,
  output logic [5:0]        band,
  output logic [62:0]       fine,
  output logic              dither,
  output logic [2:0]        ratio,
  output logic [6:0]        tres,
  output logic              dco_arm,
  output logic [2:0]        start_trim,
  output logic              locked,
  output logic [1:0]        gear,
  output logic signed [2:0] code,
  output logic [19:0]       fine_word,
  output logic              cal_busy,
  output logic              cal_fail
);

  logic clk_fb;
  logic tdc_lo;
  logic tdc_mid;
  logic tdc_hi;
  logic tdc_flag;

  woltile_ctrl dut (.*);

  dco_phase_model #(.REF_PERIOD(REF_PERIOD)) model (
    .clk_ref    (clk_ref),
    .clk_sd     (clk_sd),
    .dco_arm    (dco_arm),
    .band       (band),
    .fine       (fine),
    .dither     (dither),
    .ratio      (ratio),
    .start_trim (start_trim),
    .tres       (tres),
    .searching  (dut.control.state == dut.control.SEARCH_ARM || dut.control.state == dut.control.SEARCH_SETTLE
                 || dut.control.state == dut.control.SEARCH_COUNT),
    .clk_fb     (clk_fb),
    .tdc_lo     (tdc_lo),
    .tdc_mid    (tdc_mid),
    .tdc_hi     (tdc_hi),
    .tdc_flag   (tdc_flag)
  );

endmodule
