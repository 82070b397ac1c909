// ==============================================================================
// loop_filter.sv  proportional-integral loop filter with staged gears
// ==============================================================================
module loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [19:0]       preset,
  input  logic              run,
  input  logic signed [2:0] code,
  input  logic              locked,
  input  logic [3:0]        track_shift,
  input  logic              aid_valid,
  input  logic              aid_up,
  input  logic [9:0]        aid_step,
  output logic              aid_beyond,
  output logic [21:0]       aid_wanted,
  output logic [1:0]        gear,
  output logic [19:0]       integrator,
  output logic [19:0]       fine_word,
  output logic [9:0]        fraction_next,
  output logic [62:0]       fine
);

  localparam int          GEAR1_CYCLES = 48;
  localparam int          GEAR2_CYCLES = 96;
  localparam int          RIDE_CYCLES  = 16;
  localparam int          RIDE_TRACK   = 10;
  localparam int          RIDE_ON      = 9;
  localparam logic [19:0] WORD_MAX     = '1;

  // ----------------------------------------------------------------------------
  // Gains
  // ----------------------------------------------------------------------------

  // Shifts are in integrator LSBs (2^-14 of a fine load). The tracking shift k
  // is limited to 8, because beyond it alpha = 2^-(k+6) falls below the LSB.
  logic [3:0] track_limited;
  logic [3:0] proportional_shift;
  logic [3:0] integral_shift;

  assign track_limited = (track_shift > 4'd8) ? 4'd8 : track_shift;

  // For at most 8 cycles after a start, until the code first changes sign, the
  // first gear runs proportional only with beta = 2, so the approach from the
  // start error winds up no integral. A relock after loss of lock keeps the
  // integral, because it may have a frequency error to remove.
  logic       approach;
  logic       integrate;
  logic       last_sign;
  logic       seen;
  logic [2:0] approach_count;

  logic integrate_after;

  assign integrate       = !(gear == 2'd0 && approach);
  assign integrate_after = (seen && code[2] != last_sign) || approach_count == 3'd0 || gear != 2'd0;

  always_comb begin
    case (gear)
      2'd0:    begin
        proportional_shift = approach ? 4'd15 : 4'd14;
        integral_shift     = 4'd10;
      end
      2'd1:    begin proportional_shift = 4'd14; integral_shift = 4'd8;  end
      2'd2:    begin proportional_shift = 4'd11; integral_shift = 4'd5;  end
      default: begin
        proportional_shift = 4'd14 - track_limited;
        integral_shift     = 4'd8 - track_limited;
      end
    endcase
  end

  // ----------------------------------------------------------------------------
  // Datapath
  // ----------------------------------------------------------------------------

  function automatic logic [19:0] saturate(input logic signed [21:0] value);
    if (value < 0)                               return '0;
    else if (value > $signed({2'b00, WORD_MAX})) return WORD_MAX;
    else                                         return value[19:0];
  endfunction

  function automatic logic [62:0] thermometer(input logic [5:0] count);
    logic [62:0] loads;
    for (int index = 0; index < 63; index++)
      loads[index] = (index < count);
    return loads;
  endfunction

  // The code is captured on the falling reference edge, half a period before
  // these registers load. Every sum is worked out for each of the four codes
  // from the registered state, and the code selects one before saturation.
  logic signed [21:0]       integrator_wide;
  logic [3:0]               proportional_above;
  logic [3:0][21:0]         fine_by_code;
  logic [3:0][21:0]         integrator_by_code;
  logic [1:0]               code_index;
  logic [19:0]              fine_next;
  logic [19:0]              integrator_next;

  assign integrator_wide = $signed({2'b00, integrator});

  // The proportional shift is never below 6, so the six low bits of the fine
  // word pass through.
  assign proportional_above = proportional_shift - 4'd6;

  for (genvar index = 0; index < 4; index++) begin : by_code
    localparam logic signed [15:0] FINE_CODE     = 16'(2 * index - 3);
    localparam logic signed [21:0] INTEGRAL_CODE = 22'(2 * index - 3);

    logic signed [15:0] fine_high;

    assign fine_high = $signed({2'b00, integrator[19:6]}) - (FINE_CODE <<< proportional_above);

    assign fine_by_code[index]       = {fine_high, integrator[5:0]};
    assign integrator_by_code[index] = integrator_wide - (INTEGRAL_CODE <<< integral_shift);
  end

  // Codes -3, -1, +1 and +3. The selected sum is saturated once.
  assign code_index      = {~code[2], code[1]};
  assign fine_next       = saturate(fine_by_code[code_index]);
  assign integrator_next = integrate ? saturate(integrator_by_code[code_index]) : integrator;

  // The fine loads follow the next fine word through one decoder, and the
  // sigma-delta's holding registers take its fraction on the same edge, so
  // that integer and fraction leave together.
  logic [19:0] word_next;
  logic [5:0]  fine_loads;

  assign word_next     = load ? preset : run ? fine_next : fine_word;
  assign fine_loads    = word_next[19:14];
  assign fraction_next = word_next[13:4];

  // Frequency aid from the slip rate, in sixteenths of a fine load. A ring
  // that slips fast needs more loads.
  logic signed [21:0] aid_wide;
  logic [19:0]        integrator_aided;

  assign aid_wide         = $signed({2'b00, aid_step, 10'd0});
  assign aid_wanted       = aid_up ? integrator_wide + aid_wide : integrator_wide - aid_wide;
  assign integrator_aided = saturate(aid_wanted);
  assign aid_beyond       = aid_valid && (aid_wanted[21] || aid_wanted[20]);

  // Mean of the last 16 fine words. In the first gear the proportional path
  // carries the frequency error, so the integrator alone lags the ring.
  // The running sum leaves out the newest word, which is added back from its
  // register, so no sum waits on the code of the half period.
  logic [15:0][19:0] history;
  logic [19:0]       fill_held;
  logic [4:0]        shifted;
  logic [19:0]       newest;
  logic [19:0]       oldest;
  logic [23:0]       older_sum;
  logic [23:0]       history_rounded;
  logic [19:0]       history_mean;
  logic [23:0]       older_next;
  logic              fill;
  logic [19:0]       fill_word;
  logic [23:0]       fill_sum;

  // A fill is kept as one word, and the words shifted in since then replace
  // it from the newest end.
  assign newest = shifted != '0 ? history[0] : fill_held;
  assign oldest = shifted == 5'd16 ? history[15] : fill_held;

  assign history_rounded = older_sum + 24'(newest);
  assign history_mean    = history_rounded[23:4];
  assign older_next      = history_rounded - 24'(oldest);

  // Fifteen copies of the fill word, with the rounding offset
  assign fill      = load || run && (aid_valid || approach);
  assign fill_word = load ? preset : aid_valid ? integrator_aided : integrator;
  assign fill_sum  = {fill_word, 4'b1000} - 24'(fill_word);

  // ----------------------------------------------------------------------------
  // Gear sequence
  // ----------------------------------------------------------------------------

  logic [6:0] gear_count;
  logic [6:0] gear_count_next;
  logic [1:0] gear_next;
  logic       gear_step;
  logic       load_mean;

  // A frequency step in lock gives a run of outer codes of one sign, which
  // the later gears cannot follow before the phase slips. After RIDE_CYCLES
  // of them in gear 1 or 2 the loop falls back to gear 0 with lock held, and
  // stays there until the code turns.
  //
  // Tracking steps back to gear 2 after RIDE_TRACK such codes, and falls on
  // to gear 0 only if the run goes on for RIDE_ON more. The phase noise of a
  // ring near the bound makes runs of about ten outer codes in tracking, which
  // gear 2 ends within a few cycles, while a frequency step beyond the reach
  // of gear 2 runs on.
  logic [4:0] run_count;
  logic [4:0] ride_length;
  logic       run_sign;
  logic       outer;
  logic       ride_back;
  logic       riding;

  assign outer     = code == 3'sd3 || code == -3'sd3;
  assign ride_length = riding ? 5'(RIDE_ON) : gear == 2'd3 ? 5'(RIDE_TRACK) : 5'(RIDE_CYCLES);
  assign ride_back   = gear != 2'd0 && locked && run_count == ride_length;

  // Only the step out of the first gear and a fall back into it load the
  // 16-cycle mean. Later the integrator is nearer the ring frequency than a
  // mean that also carries the phase change over its window.
  assign load_mean = gear_step && (gear == 2'd0 || gear_next == 2'd0);

  always_comb begin
    gear_next       = gear;
    gear_count_next = (gear_count == 7'd0) ? 7'd0 : gear_count - 7'd1;
    gear_step       = 1'b0;
    if (gear != 2'd0 && !locked || ride_back && gear != 2'd3) begin
      gear_next = 2'd0;
      gear_step = 1'b1;
    end else if (ride_back) begin
      gear_next       = 2'd2;
      gear_count_next = 7'(GEAR2_CYCLES - 1);
      gear_step       = 1'b1;
    end else begin
      case (gear)
        2'd0: if (locked && !riding) begin
          gear_next       = 2'd1;
          gear_count_next = 7'(GEAR1_CYCLES - 1);
          gear_step       = 1'b1;
        end
        2'd1: if (gear_count == 7'd0) begin
          gear_next       = 2'd2;
          gear_count_next = 7'(GEAR2_CYCLES - 1);
          gear_step       = 1'b1;
        end
        2'd2: if (gear_count == 7'd0) begin
          gear_next = 2'd3;
          gear_step = 1'b1;
        end
        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      approach       <= 1'b1;
      approach_count <= 3'd7;
      last_sign   <= 1'b0;
      seen        <= 1'b0;
      gear        <= 2'd0;
      gear_count  <= 7'd0;
      integrator  <= '0;
      fine_word   <= '0;
      run_count   <= '0;
      run_sign    <= 1'b0;
      riding      <= 1'b0;
    end else if (load) begin
      approach       <= 1'b1;
      approach_count <= 3'd7;
      last_sign   <= 1'b0;
      seen        <= 1'b0;
      gear        <= 2'd0;
      gear_count  <= 7'd0;
      integrator  <= preset;
      fine_word   <= preset;
      run_count   <= '0;
      run_sign    <= 1'b0;
      riding      <= 1'b0;
    end else if (run) begin
      if (gear_step || !outer)
        run_count <= '0;
      else if (run_count == '0 || code[2] == run_sign)
        run_count <= (run_count == 5'(RIDE_CYCLES)) ? run_count : run_count + 5'd1;
      else
        run_count <= 5'd1;
      if (outer)
        run_sign <= code[2];
      if (ride_back)
        riding <= 1'b1;
      else if (!locked || code[2] != run_sign)
        riding <= 1'b0;

      seen        <= 1'b1;
      last_sign   <= code[2];
      approach_count <= approach_count - 3'd1;
      if (integrate_after)
        approach <= 1'b0;
      gear        <= gear_next;
      gear_count  <= gear_count_next;
      integrator  <= aid_valid ? integrator_aided : load_mean ? history_mean : integrator_next;
      fine_word   <= fine_next;
    end else begin
      gear       <= 2'd0;
      gear_count <= 7'd0;
      run_count  <= '0;
      riding     <= 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fine <= '0;
    else        fine <= thermometer(fine_loads);
  end

  // The history and its sum have no reset, so they map to plain flops
  // without tie cells. They are read only in run cycles, and a load fills
  // them before every run. The history shifts on every edge, because words
  // shifted in outside the run cycles are never counted. The approach kicks
  // and the aid's steps stay out of the mean, so a gear step soon after lock
  // loads the integrator.
  always_ff @(posedge clk)
    history <= {history[14:0], fine_next};

  always_ff @(posedge clk) begin
    if (fill) begin
      fill_held <= fill_word;
      shifted   <= '0;
      older_sum <= fill_sum;
    end else if (run) begin
      shifted   <= (shifted == 5'd16) ? shifted : shifted + 5'd1;
      older_sum <= older_next;
    end
  end

endmodule
