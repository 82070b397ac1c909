// ==============================================================================
// woltile_ctrl.sv  woltile loop logic top level
// ==============================================================================
module woltile_ctrl (
  input  logic              clk_ref,
  input  logic              clk_sd,
  input  logic              rst_n,

  input  logic              tdc_lo,
  input  logic              tdc_mid,
  input  logic              tdc_hi,
  input  logic              tdc_flag,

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
  output logic signed [2:0] code
);

  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------

  logic rst_ref_n;
  logic rst_sd_n;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync sd_reset  (.clk(clk_sd),  .rst_n(rst_n), .rst_sync_n(rst_sd_n));

  // ----------------------------------------------------------------------------
  // TDC capture
  // ----------------------------------------------------------------------------

  // Captured on the falling edge because the decisions settle inside the
  // clock insertion delay of the rising edge.
  logic       lo_captured;
  logic       mid_captured;
  logic       hi_captured;
  logic       flag_captured;
  logic [1:0] late_count;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      lo_captured   <= 1'b0;
      mid_captured  <= 1'b0;
      hi_captured   <= 1'b0;
      flag_captured <= 1'b0;
    end else begin
      lo_captured   <= tdc_lo;
      mid_captured  <= tdc_mid;
      hi_captured   <= tdc_hi;
      flag_captured <= tdc_flag;
    end
  end

  assign late_count = 2'(lo_captured) + 2'(mid_captured) + 2'(hi_captured);
  assign code       = $signed({late_count, 1'b0} - 3'd3);

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  logic        enable;
  logic        loss_enable;
  logic [5:0]  band_preset;
  logic [5:0]  integer_preset;
  logic [13:0] fraction_preset;
  logic [3:0]  track_shift;
  logic [6:0]  tres_initial;
  logic [7:0]  lock_threshold;
  logic [9:0]  loss_threshold;
  logic [2:0]  flag_count;
  logic [19:0] fine_word;
  logic        tres_half;

  registers control_registers (
    .clk             (clk_ref),
    .rst_n           (rst_ref_n),
    .address         (reg_address),
    .write_data      (reg_write_data),
    .write           (reg_write),
    .read_data       (reg_read_data),
    .enable          (enable),
    .loss_enable     (loss_enable),
    .ratio           (ratio),
    .band_preset     (band_preset),
    .integer_preset  (integer_preset),
    .fraction_preset (fraction_preset),
    .track_shift     (track_shift),
    .start_trim      (start_trim),
    .tres_initial    (tres_initial),
    .lock_threshold  (lock_threshold),
    .loss_threshold  (loss_threshold),
    .locked          (locked),
    .gear            (gear),
    .dco_arm         (dco_arm),
    .flag_count      (flag_count),
    .fine_word       (fine_word),
    .tres            (tres),
    .tres_half       (tres_half)
  );

  // ----------------------------------------------------------------------------
  // Start sequence
  // ----------------------------------------------------------------------------

  // The DCO fires on the reference edge after dco_arm rises and its first
  // feedback edge meets the edge after that. The code captured before then
  // reads late, so the loop runs from the edge following that comparison.
  typedef enum logic [2:0] {
    IDLE,
    ARM,
    FIRE,
    SETTLE,
    RUN
  } start_state_t;

  start_state_t state;
  logic         start_load;
  logic         run;

  assign start_load = enable && state == IDLE;
  assign run        = state == RUN;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      state   <= IDLE;
      dco_arm <= 1'b0;
      band    <= '0;
    end else if (!enable) begin
      state   <= IDLE;
      dco_arm <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          band  <= band_preset;
          state <= ARM;
        end
        ARM: begin
          dco_arm <= 1'b1;
          state   <= FIRE;
        end
        FIRE:    state <= SETTLE;
        SETTLE:  state <= RUN;
        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Loops
  // ----------------------------------------------------------------------------

  loop_filter filter (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .load        (start_load),
    .preset      ({integer_preset, fraction_preset}),
    .run         (run),
    .code        (code),
    .locked      (locked),
    .track_shift (track_shift),
    .gear        (gear),
    .fine_word   (fine_word),
    .fine        (fine)
  );

  lock_detect detector (
    .clk            (clk_ref),
    .rst_n          (rst_ref_n),
    .run            (run),
    .code           (code),
    .loss_enable    (loss_enable),
    .lock_threshold (lock_threshold),
    .loss_threshold (loss_threshold),
    .locked         (locked)
  );

  resolution_loop resolution (
    .clk             (clk_ref),
    .rst_n           (rst_ref_n),
    .load            (start_load),
    .tres_initial    (tres_initial),
    .run             (run),
    .gear            (gear),
    .flag            (flag_captured),
    .tres            (tres),
    .tres_half       (tres_half),
    .flag_count_last (flag_count)
  );

  sigma_delta modulator (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .fraction  (fine_word[13:4]),
    .clk_sd    (clk_sd),
    .rst_sd_n  (rst_sd_n),
    .dither    (dither)
  );

endmodule
