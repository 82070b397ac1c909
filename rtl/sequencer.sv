// ==============================================================================
// sequencer.sv  start, band search, standby and ratio step control
// ==============================================================================
module sequencer #(
  parameter int SETTLE_CYCLES   = 4,
  parameter int ACQUIRE_LIMIT   = 1024,
  parameter int SATURATE_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        standby,
  input  logic        calibrate,
  input  logic        ratio_written,
  input  logic [2:0]  ratio_written_value,
  input  logic [2:0]  ratio_target,
  input  logic [5:0]  band_preset,
  input  logic [19:0] integrator_preset,
  input  logic [2:0]  trim_preset,

  input  logic        locked,
  input  logic [1:0]  gear,
  input  logic [19:0] integrator,
  output logic        filter_load,
  output logic [19:0] filter_preset,
  output logic        run,
  output logic        tres_keep,

  output logic        count_start,
  input  logic        count_done,
  input  logic [9:0]  count,

  output logic        table_clear_all,
  output logic        table_clear,
  output logic        table_write,
  output logic [2:0]  table_write_index,
  output logic [5:0]  table_write_band,
  output logic [19:0] table_write_integrator,
  output logic [2:0]  table_write_trim,
  input  logic        entry_valid,
  input  logic [5:0]  entry_band,
  input  logic [19:0] entry_integrator,
  input  logic [2:0]  entry_trim,

  output logic [5:0]  band,
  output logic [2:0]  ratio,
  output logic [2:0]  start_trim,
  output logic        dco_arm,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_fail
);

  localparam logic [2:0]  SEARCH_RATIO = 3'd7;
  localparam logic [19:0] FINE_MID     = 20'(32) << 14;
  localparam logic [19:0] RAIL_HIGH    = '1;

  typedef enum logic [3:0] {
    IDLE,
    STANDBY,
    START,
    FIRE,
    SETTLE,
    RUN,
    SEARCH_ARM,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    NEXT_RATIO
  } state_t;

  typedef enum logic [1:0] {
    NORMAL,
    CALIBRATE,
    RESEARCH
  } mode_t;

  state_t state;
  mode_t  mode;

  // ----------------------------------------------------------------------------
  // Search arithmetic
  // ----------------------------------------------------------------------------

  // Counts at ratio 15 over 256 reference cycles are compared as 15 x count
  // against 256 x N, so the target needs no division.
  logic [2:0]  cal_index;
  logic [5:0]  search_band;
  logic        have_below;
  logic [13:0] below_scaled;
  logic [13:0] count_scaled;
  logic [13:0] target_scaled;
  logic        above;
  logic [13:0] excess;
  logic [13:0] shortfall;
  logic [13:0] band_step;

  assign count_scaled  = 14'(count) * 14'd15;
  assign target_scaled = 14'(4'd8 + {1'b0, cal_index}) << 8;
  assign above         = count_scaled >= target_scaled;
  assign excess        = count_scaled - target_scaled;
  assign shortfall     = target_scaled - count_scaled;
  assign band_step     = count_scaled - below_scaled;

  // ----------------------------------------------------------------------------
  // Loop watch
  // ----------------------------------------------------------------------------

  logic        rail;
  logic        acquire_fail;
  logic        ratio_step;
  logic [4:0]  saturate_count;
  logic [9:0]  acquire_count;
  logic [5:0]  chosen_band;
  logic        research_blocked;
  logic [2:0]  ratio_next;

  assign rail       = integrator == '0 || integrator == RAIL_HIGH;
  assign acquire_fail = rail || acquire_count == 10'(ACQUIRE_LIMIT - 1);
  assign ratio_next = ratio_written ? ratio_written_value : ratio_target;
  assign ratio_step = ratio_next != ratio;

  // ----------------------------------------------------------------------------
  // Strobes
  // ----------------------------------------------------------------------------

  logic acquiring;

  assign acquiring     = mode != NORMAL;
  assign run           = state == RUN;
  assign filter_load   = state == START || state == SEARCH_ARM;
  assign count_start   = state == SEARCH_SETTLE && acquire_count == '0;

  always_comb begin
    if (state == SEARCH_ARM)  filter_preset = FINE_MID;
    else if (acquiring)       filter_preset = FINE_MID;
    else if (entry_valid)     filter_preset = entry_integrator;
    else                      filter_preset = integrator_preset;
  end

  assign table_write_index      = cal_index;
  assign table_write_band       = band;
  assign table_write_integrator = integrator;
  assign table_write_trim       = start_trim;
  assign table_write            = state == RUN && acquiring && gear == 2'd3 && !acquire_fail;

  // ----------------------------------------------------------------------------
  // State machine
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      mode             <= NORMAL;
      dco_arm          <= 1'b0;
      band             <= '0;
      ratio            <= SEARCH_RATIO;
      start_trim       <= '0;
      cal_busy         <= 1'b0;
      cal_done         <= 1'b0;
      cal_fail         <= 1'b0;
      tres_keep        <= 1'b0;
      cal_index        <= '0;
      search_band      <= '0;
      have_below       <= 1'b0;
      below_scaled     <= '0;
      chosen_band      <= '0;
      saturate_count   <= '0;
      acquire_count    <= '0;
      research_blocked <= 1'b0;
      table_clear_all  <= 1'b0;
      table_clear      <= 1'b0;
    end else begin
      table_clear_all <= 1'b0;
      table_clear     <= 1'b0;

      if (!enable) begin
        state            <= IDLE;
        mode             <= NORMAL;
        dco_arm          <= 1'b0;
        cal_busy         <= 1'b0;
        research_blocked <= 1'b0;
        ratio            <= ratio_target;
        start_trim       <= entry_valid ? entry_trim : trim_preset;

      end else if (calibrate) begin
        // Cold start of every ratio, upward from band 0
        state           <= SEARCH_ARM;
        mode            <= CALIBRATE;
        dco_arm         <= 1'b0;
        cal_busy        <= 1'b1;
        cal_done        <= 1'b0;
        cal_fail        <= 1'b0;
        research_blocked <= 1'b0;
        cal_index       <= '0;
        search_band     <= '0;
        have_below      <= 1'b0;
        table_clear_all <= 1'b1;

      end else if (!acquiring && standby && state != STANDBY) begin
        state   <= STANDBY;
        dco_arm <= 1'b0;

      end else if (!acquiring && ratio_step
                   && (state == FIRE || state == SETTLE || state == RUN)) begin
        // Ratio step: stop now, load the new codes with the next arm
        state   <= START;
        dco_arm <= 1'b0;

      end else begin
        case (state)
          IDLE: begin
            ratio      <= ratio_target;
            start_trim <= entry_valid ? entry_trim : trim_preset;
            state      <= START;
          end

          STANDBY: begin
            ratio      <= ratio_target;
            start_trim <= entry_valid ? entry_trim : trim_preset;
            if (!standby) state <= START;
          end

          START: begin
            dco_arm        <= 1'b1;
            saturate_count <= '0;
            acquire_count  <= '0;
            state          <= FIRE;
            if (acquiring) begin
              band       <= chosen_band;
              ratio      <= cal_index;
              start_trim <= trim_preset;
            end else if (entry_valid) begin
              band       <= entry_band;
              ratio      <= ratio_target;
              start_trim <= entry_trim;
            end else begin
              band       <= band_preset;
              ratio      <= ratio_target;
              start_trim <= trim_preset;
            end
          end

          FIRE:   state <= SETTLE;
          SETTLE: state <= RUN;

          RUN: begin
            if (acquiring) begin
              acquire_count <= acquire_count + 10'd1;
              if (acquire_fail) begin
                cal_fail <= 1'b1;
                dco_arm  <= 1'b0;
                state    <= NEXT_RATIO;
              end else if (gear == 2'd3) begin
                if (mode == RESEARCH) begin
                  mode     <= NORMAL;
                  cal_busy <= 1'b0;
                end else begin
                  dco_arm <= 1'b0;
                  state   <= NEXT_RATIO;
                end
              end
            end else begin
              saturate_count <= (!locked && rail) ? saturate_count + 5'd1 : '0;
              if (saturate_count == 5'(SATURATE_CYCLES - 1) && !research_blocked) begin
                // Fine code held at a rail: search this ratio again
                state       <= SEARCH_ARM;
                mode        <= RESEARCH;
                dco_arm     <= 1'b0;
                cal_busy    <= 1'b1;
                cal_index   <= ratio;
                search_band <= '0;
                have_below  <= 1'b0;
                table_clear <= 1'b1;
              end
            end
          end

          SEARCH_ARM: begin
            band          <= search_band;
            ratio         <= SEARCH_RATIO;
            dco_arm       <= 1'b1;
            acquire_count <= 10'(SETTLE_CYCLES - 1);
            state         <= SEARCH_SETTLE;
          end

          SEARCH_SETTLE: begin
            acquire_count <= acquire_count - 10'd1;
            if (acquire_count == '0) state <= SEARCH_COUNT;
          end

          SEARCH_COUNT: if (count_done) begin
            dco_arm <= 1'b0;
            if (!above && search_band != 6'd63) begin
              search_band  <= search_band + 6'd1;
              below_scaled <= count_scaled;
              have_below   <= 1'b1;
              state        <= SEARCH_ARM;
            end else if (!above) begin
              // Top band still short: usable only within one band step
              if (have_below && shortfall <= band_step) begin
                chosen_band <= search_band;
                state       <= START;
              end else begin
                cal_fail <= 1'b1;
                state    <= NEXT_RATIO;
              end
            end else if (!have_below || excess <= target_scaled - below_scaled) begin
              chosen_band <= search_band;
              state       <= START;
            end else begin
              chosen_band <= search_band - 6'd1;
              search_band <= search_band - 6'd1;
              state       <= START;
            end
          end

          NEXT_RATIO: begin
            have_below <= 1'b0;
            if (mode == CALIBRATE && cal_index != 3'd7) begin
              cal_index <= cal_index + 3'd1;
              state     <= SEARCH_ARM;
            end else begin
              if (mode == CALIBRATE) begin
                cal_done  <= 1'b1;
                tres_keep <= 1'b1;
              end else begin
                research_blocked <= 1'b1;
              end
              mode     <= NORMAL;
              cal_busy <= 1'b0;
              state    <= START;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
