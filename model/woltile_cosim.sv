// ==============================================================================
// woltile_cosim.sv  d_cosim wrapper of woltile_ctrl for ngspice
// ==============================================================================
`timescale 1ps/1ps

// ------------------------------------------------------------------------------
// Pin order
// ------------------------------------------------------------------------------
//
// d_cosim with the Icarus shim (ivlng) puts the first pin of a vector on the
// most significant bit of the port, and concatenates the output ports in the
// order declared below. The shim hangs on a port wider than 32 bits, so the
// 90 outputs are split into three ports that read as one vector.
//
//   input   pin  0..7    clk_ref clk_fb clk_sd tdc_lo tdc_mid tdc_hi tdc_flag
//                        rst_n
//   output  pin  0..5    band[5] .. band[0]
//           pin  6..68   fine[62] .. fine[0]          (fine[k] on pin 68-k)
//           pin 69       dither
//           pin 70..72   ratio[2] .. ratio[0]         (p2 p1 p0)
//           pin 73..79   tres[6] .. tres[0]
//           pin 80       dco_arm
//           pin 81..83   start_trim[2] .. start_trim[0]
//           pin 84       locked
//           pin 85..86   gear[1] gear[0]
//           pin 87..89   code_lo code_mid code_hi     (captured code)
//
// With +trace+PATH the wrapper writes one line a reference cycle, on the
// falling edge after rising edge EDGE (edges counted from reset release):
//   s EDGE ARM LO MID HI FLAG INTEGRATOR FINE_WORD GEAR GEAR_COUNT LOCKED
// ARM is dco_arm after that edge, LO to FLAG the TDC decisions of that edge,
// which the logic captures on this falling edge, and the rest the loop
// filter's state after the edge's update. The ring fires on the edge after
// the first line with ARM high. The loop bench starts the model's step run
// from these lines.
//
// Presets come from plusargs in sim_args. The first argument must carry the
// .vvp suffix, because ivlng opens the file by that exact name:
//   sim_args=["woltile_cosim.vvp" "+ratio=7" "+band=40" "+integ=32.5"]
// The register block is held in reset while rst_n is low, so the presets are
// written on the 4th to 12th falling clk_ref edges after rst_n rises and the
// enable on the 13th. dco_arm rises on the third rising edge after that.

module woltile_cosim (
  input  wire  [7:0]  pins_in,
  output wire  [31:0] pins_out_band_fine,
  output wire  [31:0] pins_out_fine,
  output wire  [25:0] pins_out_fine_status
);

  // ----------------------------------------------------------------------------
  // Inputs
  // ----------------------------------------------------------------------------

  wire clk_ref  = pins_in[7];
  wire clk_fb   = pins_in[6];
  wire clk_sd   = pins_in[5];
  wire tdc_lo   = pins_in[4];
  wire tdc_mid  = pins_in[3];
  wire tdc_hi   = pins_in[2];
  wire tdc_flag = pins_in[1];
  wire rst_n    = pins_in[0];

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

  woltile_ctrl ctrl (
    .clk_ref        (clk_ref),
    .clk_fb         (clk_fb),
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
    .code           (code),
    .fine_word      (),
    .cal_busy       (),
    .cal_fail       ()
  );

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  wire code_lo  = code != -3'sd3;
  wire code_mid = code > 3'sd0;
  wire code_hi  = code == 3'sd3;

  assign pins_out_band_fine   = {band, fine[62:37]};
  assign pins_out_fine        = fine[36:5];
  assign pins_out_fine_status = {fine[4:0], dither, ratio, tres, dco_arm, start_trim,
                                 locked, gear, code_lo, code_mid, code_hi};

  // ----------------------------------------------------------------------------
  // Presets
  // ----------------------------------------------------------------------------

  localparam int WRITES     = 10;
  localparam int RESET_WAIT = 1;

  logic [3:0]  write_address [WRITES];
  logic [15:0] write_value   [WRITES];
  int          write_count;

  // Registers are written only where the value differs from the reset value,
  // and the control register last, so a loop deck fires the ring early.
  task automatic add_write(input logic [3:0] address, input int value, input int reset_value);
    if (value != reset_value) begin
      write_address[write_count] = address;
      write_value[write_count]   = 16'(value);
      write_count++;
    end
  endtask

  initial begin : read_presets
    int  ratio_value, band_value, gain_value, trim_value, tres_value;
    int  lock_value, loss_value, loss_enable_value, enable_value;
    real integ_value;
    int  integ_scaled;

    ratio_value       = 7;
    band_value        = 32;
    integ_value       = 32.0;
    gain_value        = 6;
    trim_value        = 0;
    tres_value        = 127;
    lock_value        = 16;
    loss_value        = 760;
    loss_enable_value = 1;
    enable_value      = 1;

    void'($value$plusargs("ratio=%d",       ratio_value));
    void'($value$plusargs("band=%d",        band_value));
    void'($value$plusargs("integ=%f",       integ_value));
    void'($value$plusargs("gain=%d",        gain_value));
    void'($value$plusargs("trim=%d",        trim_value));
    void'($value$plusargs("tres=%d",        tres_value));
    void'($value$plusargs("lock_sum=%d",    lock_value));
    void'($value$plusargs("loss_sum=%d",    loss_value));
    void'($value$plusargs("loss_enable=%d", loss_enable_value));
    void'($value$plusargs("enable=%d",      enable_value));

    // Integrator in 6.14, rounded to the nearest LSB
    integ_scaled = $rtoi(integ_value * 16384.0 + 0.5);

    write_count = 0;
    add_write(4'h1, ratio_value,                 7);
    add_write(4'h2, band_value,                  32);
    add_write(4'h3, integ_scaled >> 14,          32);
    add_write(4'h4, integ_scaled & 16'h3FFF,     0);
    add_write(4'h5, gain_value,                  6);
    add_write(4'h6, trim_value,                  0);
    add_write(4'h7, tres_value,                  127);
    add_write(4'h8, lock_value,                  16);
    add_write(4'h9, loss_value,                  760);
    write_address[write_count] = 4'h0;
    write_value[write_count]   = 16'({loss_enable_value[0], enable_value[0]});
    write_count++;

    $display("woltile_cosim: ratio %0d band %0d integ %0.5f gain %0d trim %0d tres %0d, %0d register writes",
             ratio_value, band_value, integ_scaled / 16384.0, gain_value, trim_value, tres_value, write_count);
  end

  // Register writes, driven on the falling edge and taken on the rising edge
  int write_step;

  always @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      write_step     <= 0;
      reg_write      <= 1'b0;
      reg_address    <= 4'h0;
      reg_write_data <= 16'h0000;
    end else if (write_step < RESET_WAIT + write_count) begin
      write_step <= write_step + 1;
      if (write_step >= RESET_WAIT) begin
        reg_write      <= 1'b1;
        reg_address    <= write_address[write_step - RESET_WAIT];
        reg_write_data <= write_value[write_step - RESET_WAIT];
      end
    end else begin
      reg_write <= 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Trace
  // ----------------------------------------------------------------------------

  int    trace_file;
  int    edge_count;
  string trace_path;

  initial begin
    trace_file = 0;
    edge_count = 0;
    if ($value$plusargs("trace+%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "woltile_cosim: cannot open trace %s", trace_path);
    end
  end

  always @(posedge clk_ref) begin
    if (rst_n)
      edge_count <= edge_count + 1;
  end

  always @(negedge clk_ref) begin
    if (rst_n && trace_file != 0)
      $fwrite(trace_file, "s %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", edge_count, dco_arm,
              tdc_lo, tdc_mid, tdc_hi, tdc_flag, ctrl.filter.integrator, ctrl.fine_word, gear,
              ctrl.filter.gear_count, locked);
    if (rst_n && trace_file != 0)
      $fflush(trace_file);
  end

endmodule
