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
  input  logic        window_good,
  input  logic [1:0]  gear,
  input  logic [19:0] integrator,
  input  logic        aid_beyond,
  input  logic [21:0] aid_wanted,
  input  logic        code_early,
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
  input  logic        entry_pending,
  input  logic        table_busy,
  output logic        table_shift,
  output logic [15:0] table_shift_drift,
  output logic        table_shift_keep,
  output logic [5:0]  table_shift_band,
  output logic [19:0] table_shift_integrator,
  output logic [2:0]  table_shift_index,

  output logic [5:0]  band,
  output logic [2:0]  ratio,
  output logic [2:0]  start_trim,
  output logic        dco_arm,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_fail
);

  localparam logic [2:0]  SEARCH_RATIO = 3'd7;
  localparam logic [5:0]  SEARCH_BELOW = 6'd16;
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
    TRIM_START,
    TRIM_FIRE,
    TRIM_SETTLE,
    TRIM_SAMPLE,
    NEXT_RATIO
  } state_t;

  typedef enum logic [1:0] {
    NORMAL,
    CALIBRATE,
    RESEARCH
  } mode_t;

  state_t state;
  mode_t  mode;
  logic   acquiring;

  assign acquiring = mode != NORMAL;

  // ----------------------------------------------------------------------------
  // Search arithmetic
  // ----------------------------------------------------------------------------

  // Counts at ratio 15 over 256 reference cycles are compared as 15 x count
  // against 256 x N, so the target needs no division. The band below is
  // kept as its shortfall, because the target holds through one search.
  logic [2:0]  cal_index;
  logic [5:0]  search_band;
  logic        have_below;
  logic [13:0] below_shortfall;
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
  assign band_step     = excess + below_shortfall;

  // ----------------------------------------------------------------------------
  // Loop watch
  // ----------------------------------------------------------------------------

  logic        rail;
  logic        acquire_fail;
  logic        ratio_step;
  logic [4:0]  saturate_count;
  logic [9:0]  cycle_count;
  logic [5:0]  chosen_band;
  logic        research_blocked;
  logic [2:0]  ratio_next;

  assign rail         = integrator == '0 || integrator == RAIL_HIGH;
  assign acquire_fail = rail || cycle_count == 10'(ACQUIRE_LIMIT - 1);
  assign ratio_next   = ratio_written ? ratio_written_value : ratio_target;
  assign ratio_step   = ratio_next != ratio;

  // ----------------------------------------------------------------------------
  // Ratio step readiness
  // ----------------------------------------------------------------------------

  // The table is shifted by the drift of the codes held in lock, so a ratio
  // step waits until the loop has stayed locked for a whole code window after
  // the write, with the code sum of that window within the lock threshold. A
  // supply step just before the write shows up in that window as a run of
  // outer codes or a slip, and the step then waits for the relock at the old
  // N. A loop that never locks again takes the step after the acquisition
  // limit.
  localparam int STEADY_CYCLES = 16;

  logic [4:0] steady_count;
  logic [9:0] ratio_wait;
  logic       ratio_ready;

  assign ratio_ready = !ratio_written
                    && (steady_count == 5'(STEADY_CYCLES) && window_good || ratio_wait == 10'(ACQUIRE_LIMIT - 1));

  // ----------------------------------------------------------------------------
  // Band step from the frequency aid
  // ----------------------------------------------------------------------------

  // Where the aid wants the integrator beyond the fine range, the ring is
  // stopped and started again up to seven bands away, with the integrator
  // moved by the fine loads of those bands. A band holds about 180 / N fine
  // loads (12 at 6.0 GHz, 23 at 3.2 GHz), in sixteenths of a load here. A
  // larger error, or one past band 0 or 63, runs a band search instead. The
  // aid's result is registered first, so that the band arithmetic has a
  // whole cycle.
  localparam int BAND_STEPS_MAX = 7;

  logic                     aid_seen;
  logic signed [21:0]       wanted;
  logic                     wanted_low;
  logic [11:0]              beyond_rough;
  logic                     beyond_carry;
  logic [11:0]              beyond_sixteenths;
  logic [11:0]              band_loads;
  logic [BAND_STEPS_MAX-1:0][11:0] band_multiple;
  logic [BAND_STEPS_MAX-1:0] over;
  logic [2:0]               band_steps;
  logic [11:0]              band_shift;
  logic [21:0]              shift_wide;
  logic [21:0]              restart_wanted;
  logic [6:0]               restart_band_wide;
  logic                     band_step_fits;
  logic                     restart_pending;

  assign wanted_low        = wanted < 0;

  // Sixteenths beyond the range, -wanted below it and wanted - RAIL_HIGH
  // above it, from the upper twelve bits and the carry of the lower ten
  assign beyond_rough      = wanted_low ? ~wanted[21:10] : wanted[21:10] - 12'h400;
  assign beyond_carry      = wanted_low ? wanted[9:0] == '0 : &wanted[9:0];
  assign beyond_sixteenths = beyond_rough + 12'(beyond_carry);

  logic [8:0] loads_of_ratio;

  band_loads ratio_loads (.ratio(ratio), .loads(loads_of_ratio));

  assign band_loads = 12'(loads_of_ratio);

  // Multiples compared side by side
  for (genvar index = 0; index < BAND_STEPS_MAX; index++) begin : multiples
    assign band_multiple[index] = 12'(band_loads * (index + 1));
    assign over[index]          = beyond_sixteenths >= band_multiple[index];
  end

  always_comb begin
    band_steps = 3'd1;
    for (int index = 0; index < BAND_STEPS_MAX - 1; index++)
      if (over[index]) band_steps = 3'(index + 2);
  end

  assign band_shift        = band_multiple[band_steps - 3'd1];
  assign shift_wide        = {band_shift, 10'd0};

  // A slow ring goes up in band and a fast one down
  assign restart_wanted    = wanted_low ? 22'(wanted + $signed(shift_wide)) : 22'(wanted - $signed(shift_wide));
  assign restart_band_wide = wanted_low ? {1'b0, band} + 7'(band_steps) : {1'b0, band} - 7'(band_steps);
  assign band_step_fits    = !over[BAND_STEPS_MAX - 1] && !restart_band_wide[6];

  // The ring is taken as too slow where the aid points below the range, or
  // otherwise where the integrator lies in the lower half of it.
  logic slow;

  assign slow = aid_seen ? wanted_low : !integrator[19];

  // An integrator held at a rail moves one band the same way
  logic [6:0]  rail_band_wide;
  logic [19:0] rail_integrator;
  logic        rail_step_fits;

  assign rail_band_wide  = (integrator == '0) ? {1'b0, band} + 7'd1 : {1'b0, band} - 7'd1;
  assign rail_integrator = (integrator == '0) ? {band_loads[9:0], 10'd0} : RAIL_HIGH - {band_loads[9:0], 10'd0};
  assign rail_step_fits  = !rail_band_wide[6];

  // ----------------------------------------------------------------------------
  // Drift of the active ratio
  // ----------------------------------------------------------------------------

  // The base holds the codes that the active N started from after its entry
  // was last shifted, and it survives band restarts and re-searches of that
  // N, which replace the entry. The drift of the codes last held in lock from
  // the base is kept in sixteenths of a fine load, a fixed fraction of
  // frequency, with each band worth the band_loads of the active N. Sixteen
  // bits hold 63 bands at N = 8 without a wrap.
  logic               base_valid;
  logic [2:0]         base_index;
  logic [5:0]         base_band;
  logic [9:0]         base_fine;
  logic               held_locked;
  logic [5:0]         held_band;
  logic [19:0]        held_integrator;
  logic signed [15:0] drift;
  logic signed [6:0]  band_moved;
  logic signed [15:0] band_worth;
  logic signed [15:0] drift_base;
  logic signed [15:0] drift_now;
  logic               hold;
  logic               shift_due;

  assign band_moved = $signed({1'b0, band}) - $signed({1'b0, base_band});
  assign band_worth = 16'(band_moved) * $signed({7'd0, band_loads[8:0]});
  assign drift_base = $signed(16'(base_fine)) + band_worth;
  assign drift_now  = $signed(16'(integrator[19:10])) - drift_base;
  assign hold       = state == RUN && !acquiring && locked && base_valid;

  // A band restart keeps the frequency that the aid wants, so its codes carry
  // the drift of that wanted integrator in the band in use.
  logic signed [15:0] drift_wanted;

  assign drift_wanted = $signed({{4{wanted[21]}}, wanted[21:10]}) - drift_base;

  // A shift waits for the last one to finish, because its drift is taken from
  // a new base.
  assign shift_due              = base_valid && !table_busy;
  assign table_shift_drift      = drift;
  assign table_shift_keep       = held_locked;
  assign table_shift_band       = held_band;
  assign table_shift_integrator = held_integrator;
  assign table_shift_index      = base_index;

  // ----------------------------------------------------------------------------
  // Start trim search
  // ----------------------------------------------------------------------------

  // Each restart from the stored codes tries one more trim bit, from the top,
  // and keeps it where the first code still reads early. The result is the
  // largest trim whose first time error is negative.
  logic [19:0] trim_integrator;
  logic [2:0]  trim_bit;
  logic [2:0]  trim_result;
  logic        trim_done;

  assign trim_result = code_early ? start_trim : (start_trim & ~trim_bit);
  assign trim_done   = state == TRIM_SAMPLE && trim_bit == 3'b001;

  assign run         = state == RUN;
  assign filter_load = state == START || state == SEARCH_ARM || state == TRIM_START;
  assign count_start = state == SEARCH_SETTLE && cycle_count == '0;

  always_comb begin
    if (state == SEARCH_ARM)      filter_preset = FINE_MID;
    else if (state == TRIM_START) filter_preset = trim_integrator;
    else if (acquiring)           filter_preset = FINE_MID;
    else if (restart_pending)     filter_preset = held_integrator;
    else if (entry_valid)         filter_preset = entry_integrator;
    else                          filter_preset = integrator_preset;
  end

  assign table_write_index      = cal_index;
  assign table_write_band       = band;
  assign table_write_integrator = trim_done ? trim_integrator : integrator;
  assign table_write_trim       = trim_done ? trim_result : start_trim;
  assign table_write            = (state == RUN && acquiring && gear == 2'd3 && !acquire_fail) || trim_done;

  // Ratio step taken ahead of the state cases
  logic ratio_step_taken;

  assign ratio_step_taken = !acquiring && ratio_step
                         && ((state == FIRE || state == SETTLE || state == RUN) && (ratio_ready || !base_valid)
                             || state == START && base_valid && !restart_pending);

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
      chosen_band      <= '0;
      saturate_count   <= '0;
      cycle_count      <= '0;
      research_blocked <= 1'b0;
      table_clear_all  <= 1'b0;
      table_clear      <= 1'b0;
      trim_bit         <= '0;
      restart_pending    <= 1'b0;
      aid_seen           <= 1'b0;
      base_valid         <= 1'b0;
      base_index         <= '0;
      base_band          <= '0;
      base_fine          <= '0;
      held_locked        <= 1'b0;
      table_shift        <= 1'b0;
      steady_count       <= '0;
      ratio_wait         <= '0;
    end else begin
      table_clear_all <= 1'b0;
      table_clear     <= 1'b0;
      table_shift     <= 1'b0;
      aid_seen        <= aid_beyond;

      if (hold) begin
        held_locked     <= 1'b1;
      end

      // A search of the active N replaces its entry, so the held codes and
      // the drift move to the search result.
      if (table_write && mode == RESEARCH && base_valid) begin
        held_locked     <= 1'b1;
      end

      if (ratio_written || state != RUN || !locked)
        steady_count <= '0;
      else if (steady_count != 5'(STEADY_CYCLES))
        steady_count <= steady_count + 5'd1;

      if (ratio_written)
        ratio_wait <= '0;
      else if (ratio_wait != 10'(ACQUIRE_LIMIT - 1))
        ratio_wait <= ratio_wait + 10'd1;

      if (!enable) begin
        state            <= IDLE;
        mode             <= NORMAL;
        dco_arm          <= 1'b0;
        cal_busy         <= 1'b0;
        research_blocked <= 1'b0;
        base_valid       <= 1'b0;
        restart_pending  <= 1'b0;
        ratio            <= ratio_target;
        start_trim       <= entry_valid ? entry_trim : trim_preset;

      end else if (calibrate) begin
        // Cold start of every ratio, upward from band 0
        state            <= SEARCH_ARM;
        mode             <= CALIBRATE;
        dco_arm          <= 1'b0;
        cal_busy         <= 1'b1;
        cal_done         <= 1'b0;
        cal_fail         <= 1'b0;
        research_blocked <= 1'b0;
        cal_index        <= '0;
        search_band      <= '0;
        have_below       <= 1'b0;
        base_valid       <= 1'b0;
        restart_pending  <= 1'b0;
        table_clear_all  <= 1'b1;

      end else if (!acquiring && standby && state != STANDBY) begin
        // A band restart pending here was found for the ring before standby.
        // Where the aid has one ready on this edge, its codes are held
        // instead of the codes of the last lock.
        state           <= STANDBY;
        dco_arm         <= 1'b0;
        restart_pending <= 1'b0;
        if (state == RUN && aid_seen && band_step_fits) begin
          held_locked     <= 1'b1;
        end

      end else if (ratio_step_taken) begin
        // Ratio step: shift the table by the drift while the ring still runs
        // at the old N, then stop and load the new codes with the next arm.
        // A start after a search of the old N shifts from the search result.
        if (base_valid) begin
          if (shift_due) begin
            table_shift <= 1'b1;
            base_valid  <= 1'b0;
          end
        end else if (!table_shift && !entry_pending) begin
          state   <= START;
          dco_arm <= 1'b0;
        end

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
            if (shift_due) begin
              table_shift <= 1'b1;
              base_valid  <= 1'b0;
            end else if (!standby && !base_valid) begin
              state <= START;
            end
          end

          // An entry still being shifted holds the start
          START: if (acquiring || restart_pending || !(entry_pending || table_shift)) begin
            if (!acquiring && !base_valid) begin
              base_valid      <= 1'b1;
              base_index      <= ratio_target;
              base_band       <= entry_valid ? entry_band : band_preset;
              base_fine       <= filter_preset[19:10];
              held_locked     <= 1'b0;
            end
            dco_arm         <= 1'b1;
            restart_pending <= 1'b0;
            saturate_count  <= '0;
            cycle_count     <= '0;
            state           <= FIRE;
            if (acquiring) begin
              band       <= chosen_band;
              ratio      <= cal_index;
              start_trim <= trim_preset;
            end else if (restart_pending) begin
              // Same N and trim, even where RATIO has been written since
              band <= held_band;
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
              cycle_count <= cycle_count + 10'd1;
              if (acquire_fail) begin
                cal_fail <= 1'b1;
                dco_arm  <= 1'b0;
                state    <= NEXT_RATIO;
              end else if (gear == 2'd3) begin
                trim_bit        <= 3'b100;
                start_trim      <= 3'b100;
                dco_arm         <= 1'b0;
                state           <= TRIM_START;
              end
            end else begin
              // A loop that slips holds no rail, so a lock that has not come
              // within the acquisition limit also starts a search.
              saturate_count <= rail ? saturate_count + 5'd1 : '0;
              cycle_count    <= locked ? '0 : cycle_count + 10'd1;
              if (aid_seen && band_step_fits) begin
                // Stop, and start again in the band that the aid points to.
                // The start takes the held codes, which also serve a
                // standby or a ratio step that comes before lock returns.
                restart_pending    <= 1'b1;
                dco_arm            <= 1'b0;
                state              <= START;
                held_locked        <= 1'b1;
              end else if (saturate_count == 5'(SATURATE_CYCLES - 1) && rail_step_fits) begin
                // Integrator held at a rail: one band the same way, at the
                // same frequency and so the same drift
                restart_pending    <= 1'b1;
                dco_arm            <= 1'b0;
                state              <= START;
                held_locked        <= 1'b1;
              end else if ((aid_seen || saturate_count == 5'(SATURATE_CYCLES - 1)
                            || cycle_count == 10'(ACQUIRE_LIMIT - 1)) && !research_blocked) begin
                // Search this ratio again, upward from the band in use where
                // the ring is too slow, and otherwise from 16 bands lower,
                // about 9 % of frequency at 6.0 GHz and 17 % at 3.2 GHz.
                state       <= SEARCH_ARM;
                mode        <= RESEARCH;
                dco_arm     <= 1'b0;
                cal_busy    <= 1'b1;
                cal_index   <= ratio;
                search_band <= slow ? band : (band > SEARCH_BELOW) ? band - SEARCH_BELOW : '0;
                have_below  <= 1'b0;
                table_clear <= 1'b1;
              end
            end
          end

          SEARCH_ARM: begin
            band        <= search_band;
            ratio       <= SEARCH_RATIO;
            dco_arm     <= 1'b1;
            cycle_count <= 10'(SETTLE_CYCLES - 1);
            state       <= SEARCH_SETTLE;
          end

          SEARCH_SETTLE: begin
            cycle_count <= cycle_count - 10'd1;
            if (cycle_count == '0) state <= SEARCH_COUNT;
          end

          SEARCH_COUNT: if (count_done) begin
            dco_arm <= 1'b0;
            if (!above && search_band != 6'd63) begin
              search_band     <= search_band + 6'd1;
              have_below      <= 1'b1;
              state           <= SEARCH_ARM;
            end else if (!above) begin
              // Top band still short: usable only within one band step
              if (have_below && shortfall <= band_step) begin
                chosen_band <= search_band;
                state       <= START;
              end else begin
                cal_fail <= 1'b1;
                state    <= NEXT_RATIO;
              end
            end else if (!have_below || excess <= below_shortfall) begin
              chosen_band <= search_band;
              state       <= START;
            end else begin
              chosen_band <= search_band - 6'd1;
              search_band <= search_band - 6'd1;
              state       <= START;
            end
          end

          TRIM_START: begin
            dco_arm <= 1'b1;
            state   <= TRIM_FIRE;
          end

          TRIM_FIRE:   state <= TRIM_SETTLE;
          TRIM_SETTLE: state <= TRIM_SAMPLE;

          TRIM_SAMPLE: begin
            dco_arm    <= 1'b0;
            start_trim <= trim_result | (trim_bit >> 1);
            trim_bit   <= trim_bit >> 1;
            if (trim_done) begin
              start_trim <= trim_result;
              if (mode == RESEARCH) begin
                mode     <= NORMAL;
                cal_busy <= 1'b0;
                state    <= START;
              end else begin
                state <= NEXT_RATIO;
              end
            end else begin
              state <= TRIM_START;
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

  // ----------------------------------------------------------------------------
  // Held codes and search data
  // ----------------------------------------------------------------------------

  // These registers have no reset, so they map to plain flops without tie
  // cells. Each is read only behind a reset flag or state that is set on the
  // edge of its first write (aid_seen, restart_pending, held_locked,
  // base_valid, have_below, TRIM_START). The branches must follow the state
  // machine above.
  always_ff @(posedge clk) begin
    wanted <= $signed(aid_wanted);

    if (hold) begin
      held_band       <= band;
      held_integrator <= integrator;
      drift           <= drift_now;
    end

    if (table_write && mode == RESEARCH && base_valid) begin
      held_band       <= band;
      held_integrator <= table_write_integrator;
      drift           <= drift_now;
    end

    if (enable && !calibrate) begin
      if (!acquiring && standby && state != STANDBY) begin
        if (state == RUN && aid_seen && band_step_fits) begin
          held_band       <= restart_band_wide[5:0];
          held_integrator <= restart_wanted[19:0];
          drift           <= drift_wanted;
        end
      end else if (!ratio_step_taken) begin
        case (state)
          START: if (acquiring || restart_pending || !(entry_pending || table_shift)) begin
            if (!acquiring && !base_valid) begin
              held_band       <= entry_valid ? entry_band : band_preset;
              held_integrator <= filter_preset;
              drift           <= '0;
            end
          end

          RUN: begin
            if (acquiring) begin
              if (!acquire_fail && gear == 2'd3) trim_integrator <= integrator;
            end else if (aid_seen && band_step_fits) begin
              held_band       <= restart_band_wide[5:0];
              held_integrator <= restart_wanted[19:0];
              drift           <= drift_wanted;
            end else if (saturate_count == 5'(SATURATE_CYCLES - 1) && rail_step_fits) begin
              held_band       <= rail_band_wide[5:0];
              held_integrator <= rail_integrator;
              drift           <= drift_now;
            end
          end

          SEARCH_COUNT: if (count_done && !above && search_band != 6'd63) below_shortfall <= shortfall;

          default: ;
        endcase
      end
    end
  end

endmodule
