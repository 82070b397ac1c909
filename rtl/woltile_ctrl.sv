// ==============================================================================
// woltile_ctrl.sv  woltile loop logic top level
// ==============================================================================
module woltile_ctrl (
  input  logic              clk_ref,
  input  logic              clk_fb,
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
  output logic signed [2:0] code,
  output logic [19:0]       fine_word,
  output logic              cal_busy,
  output logic              cal_fail
);

  // ----------------------------------------------------------------------------
  // Resets
  // ----------------------------------------------------------------------------

  logic rst_ref_n;
  logic rst_fb_n;
  logic rst_sd_n;

  reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync fb_reset  (.clk(clk_fb),  .rst_n(rst_n), .rst_sync_n(rst_fb_n));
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
  logic        standby;
  logic        calibrate;
  logic        ratio_written;
  logic [2:0]  ratio_target;
  logic [5:0]  band_preset;
  logic [5:0]  integer_preset;
  logic [13:0] fraction_preset;
  logic [3:0]  track_shift;
  logic [2:0]  trim_preset;
  logic [6:0]  tres_initial;
  logic [7:0]  lock_threshold;
  logic [9:0]  loss_threshold;
  logic [2:0]  table_index;
  logic [2:0]  flag_count;
  logic        tres_half;
  logic        cal_done;
  logic [15:0] table_entry;
  logic [9:0]  band_count;

  registers control_registers (
    .clk             (clk_ref),
    .rst_n           (rst_ref_n),
    .address         (reg_address),
    .write_data      (reg_write_data),
    .write           (reg_write),
    .read_data       (reg_read_data),
    .enable          (enable),
    .loss_enable     (loss_enable),
    .standby         (standby),
    .calibrate       (calibrate),
    .ratio_written   (ratio_written),
    .ratio           (ratio_target),
    .band_preset     (band_preset),
    .integer_preset  (integer_preset),
    .fraction_preset (fraction_preset),
    .track_shift     (track_shift),
    .start_trim      (trim_preset),
    .tres_initial    (tres_initial),
    .lock_threshold  (lock_threshold),
    .loss_threshold  (loss_threshold),
    .table_index     (table_index),
    .locked          (locked),
    .gear            (gear),
    .dco_arm         (dco_arm),
    .flag_count      (flag_count),
    .fine_word       (fine_word),
    .tres            (tres),
    .tres_half       (tres_half),
    .cal_busy        (cal_busy),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .table_entry     (table_entry),
    .band_count      (band_count)
  );

  // ----------------------------------------------------------------------------
  // Sequencer and code table
  // ----------------------------------------------------------------------------

  logic        start_load;
  logic [19:0] start_preset;
  logic        run;
  logic        tres_keep;
  logic [19:0] integrator;
  logic [9:0]  fraction_next;
  logic        count_start;
  logic        count_done;
  logic        table_clear_all;
  logic        table_clear;
  logic        table_write;
  logic [2:0]  table_write_index;
  logic [5:0]  table_write_band;
  logic [19:0] table_write_integrator;
  logic [2:0]  table_write_trim;
  logic        entry_valid;
  logic [5:0]  entry_band;
  logic [19:0] entry_integrator;
  logic [2:0]  entry_trim;
  logic        entry_pending;
  logic        table_busy;
  logic        table_shift;
  logic [15:0] table_shift_drift;
  logic        table_shift_keep;
  logic [5:0]  table_shift_band;
  logic [19:0] table_shift_integrator;
  logic [2:0]  table_shift_index;
  logic        aid_beyond;
  logic [21:0] aid_wanted;

  // ----------------------------------------------------------------------------
  // Lock at the pins
  // ----------------------------------------------------------------------------

  // The loops run on the detector's own lock. The pin and STATUS also need
  // the ratio in use to equal RATIO, so that lock drops on the edge that
  // takes a ratio write and never reads high for a ratio the ring is not
  // running.
  logic loop_locked;
  logic window_good;

  assign locked = loop_locked && ratio == ratio_target;

  sequencer control (
    .clk                    (clk_ref),
    .rst_n                  (rst_ref_n),
    .enable                 (enable),
    .standby                (standby),
    .calibrate              (calibrate),
    .ratio_written          (ratio_written),
    .ratio_written_value    (reg_write_data[2:0]),
    .ratio_target           (ratio_target),
    .band_preset            (band_preset),
    .integrator_preset      ({integer_preset, fraction_preset}),
    .trim_preset            (trim_preset),
    .locked                 (loop_locked),
    .window_good            (window_good),
    .gear                   (gear),
    .integrator             (integrator),
    .aid_beyond             (aid_beyond),
    .aid_wanted             (aid_wanted),
    .code_early             (code[2]),
    .filter_load            (start_load),
    .filter_preset          (start_preset),
    .run                    (run),
    .tres_keep              (tres_keep),
    .count_start            (count_start),
    .count_done             (count_done),
    .count                  (band_count),
    .table_clear_all        (table_clear_all),
    .table_clear            (table_clear),
    .table_write            (table_write),
    .table_write_index      (table_write_index),
    .table_write_band       (table_write_band),
    .table_write_integrator (table_write_integrator),
    .table_write_trim       (table_write_trim),
    .entry_valid            (entry_valid),
    .entry_band             (entry_band),
    .entry_integrator       (entry_integrator),
    .entry_trim             (entry_trim),
    .entry_pending          (entry_pending),
    .table_busy             (table_busy),
    .table_shift            (table_shift),
    .table_shift_drift      (table_shift_drift),
    .table_shift_keep       (table_shift_keep),
    .table_shift_band       (table_shift_band),
    .table_shift_integrator (table_shift_integrator),
    .table_shift_index      (table_shift_index),
    .band                   (band),
    .ratio                  (ratio),
    .start_trim             (start_trim),
    .dco_arm                (dco_arm),
    .cal_busy               (cal_busy),
    .cal_done               (cal_done),
    .cal_fail               (cal_fail)
  );

  code_table codes (
    .clk              (clk_ref),
    .rst_n            (rst_ref_n),
    .clear_all        (table_clear_all),
    .clear            (table_clear),
    .write            (table_write),
    .write_index      (table_write_index),
    .write_band       (table_write_band),
    .write_integrator (table_write_integrator),
    .write_trim       (table_write_trim),
    .shift            (table_shift),
    .shift_drift      (table_shift_drift),
    .shift_index      (table_shift_index),
    .shift_keep       (table_shift_keep),
    .shift_band       (table_shift_band),
    .shift_integrator (table_shift_integrator),
    .shift_trim       (start_trim),
    .shift_first      (ratio_target),
    .shift_busy       (table_busy),
    .read_index       (ratio_target),
    .read_valid       (entry_valid),
    .read_pending     (entry_pending),
    .read_band        (entry_band),
    .read_integrator  (entry_integrator),
    .read_trim        (entry_trim),
    .status_index     (table_index),
    .status_entry     (table_entry)
  );

  band_counter counter (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .start     (count_start),
    .done      (count_done),
    .count     (band_count),
    .clk_fb    (clk_fb),
    .rst_fb_n  (rst_fb_n)
  );

  logic       fb_single;
  logic       fb_slip;
  logic       fb_slip_fast;
  logic       aid_valid;
  logic       aid_up;
  logic [9:0] aid_step;

  edge_count fb_edges (
    .clk_ref   (clk_ref),
    .rst_ref_n (rst_ref_n),
    .run       (run),
    .single    (fb_single),
    .slip      (fb_slip),
    .slip_fast (fb_slip_fast),
    .clk_fb    (clk_fb),
    .rst_fb_n  (rst_fb_n)
  );

  slip_aid aid (
    .clk        (clk_ref),
    .rst_n      (rst_ref_n),
    .run        (run),
    .slip       (fb_slip),
    .slip_fast  (fb_slip_fast),
    .step_valid (aid_valid),
    .step_up    (aid_up),
    .step       (aid_step)
  );

  // ----------------------------------------------------------------------------
  // Loops
  // ----------------------------------------------------------------------------

  loop_filter filter (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .load        (start_load),
    .preset      (start_preset),
    .run         (run),
    .code        (code),
    .locked      (loop_locked),
    .track_shift (track_shift),
    .aid_valid   (aid_valid),
    .aid_up      (aid_up),
    .aid_step    (aid_step),
    .aid_beyond  (aid_beyond),
    .aid_wanted  (aid_wanted),
    .gear        (gear),
    .integrator  (integrator),
    .fine_word     (fine_word),
    .fraction_next (fraction_next),
    .fine          (fine)
  );

  lock_detect detector (
    .clk            (clk_ref),
    .rst_n          (rst_ref_n),
    .run            (run),
    .code           (code),
    .fb_single      (fb_single),
    .fb_slip        (fb_slip),
    .kick           (aid_valid),
    .loss_enable    (loss_enable),
    .lock_threshold (lock_threshold),
    .loss_threshold (loss_threshold),
    .locked         (loop_locked),
    .window_good    (window_good)
  );

  resolution_loop resolution (
    .clk             (clk_ref),
    .rst_n           (rst_ref_n),
    .load            (start_load),
    .keep            (tres_keep),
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
    .fraction  (fraction_next),
    .clk_sd    (clk_sd),
    .rst_sd_n  (rst_sd_n),
    .dither    (dither)
  );

endmodule
