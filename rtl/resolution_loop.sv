// ==============================================================================
// resolution_loop.sv  TDC resolution control from the flag rate
// ==============================================================================
module resolution_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       keep,
  input  logic [6:0] tres_initial,
  input  logic       run,
  input  logic [1:0] gear,
  input  logic       flag,
  output logic [6:0] tres,
  output logic       tres_half,
  output logic [2:0] flag_count_last
);

  localparam int         WINDOW        = 2000;
  localparam logic [1:0] TRACK_GEAR    = 2'd3;
  localparam int         TARGET_FLAGS  = 3;
  localparam logic [1:0] ACQUIRE_FIRST = 2'd1;
  localparam logic [1:0] ACQUIRE_LAST  = 2'd3;

  // Tres code with one fraction bit
  logic [7:0]  accumulator;
  logic [10:0] window_count;
  logic [2:0]  flag_count;
  logic [2:0]  flag_total;
  logic [1:0]  gear_seen;
  logic        hold;
  logic [8:0]  accumulator_sum;

  // Acquisition gear
  logic        acquire;
  logic [1:0]  acquire_shift;
  logic [4:0]  acquire_step;

  assign tres      = accumulator[7:1];
  assign tres_half = accumulator[0];

  assign flag_total      = (flag && flag_count != 3'd7) ? flag_count + 3'd1 : flag_count;
  assign accumulator_sum = {1'b0, accumulator} + {6'd0, flag_total};

  // The shortfall below 3 flags, scaled by 2, 4, then 8 from one window to the
  // next. The scale stops at 8 (12 codes a window), so the window that ends
  // acquisition lands at most 12 codes below the first code that flags, and
  // the normal loop climbs back at 2 codes a window with a full counter.
  assign acquire_step = 5'(2'(TARGET_FLAGS) - flag_total[1:0]) << acquire_shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator     <= 8'hFE;
      window_count    <= '0;
      flag_count      <= '0;
      flag_count_last <= '0;
      gear_seen       <= '0;
      hold            <= 1'b1;
      acquire         <= 1'b1;
      acquire_shift   <= ACQUIRE_FIRST;
    end else if (load) begin
      // A start from code 127 acquires again; a kept code carries on as it was.
      if (!keep) begin
        accumulator   <= {tres_initial, 1'b0};
        acquire       <= &tres_initial;
        acquire_shift <= ACQUIRE_FIRST;
      end
      window_count <= '0;
      flag_count   <= '0;
      gear_seen    <= '0;
      hold         <= 1'b1;
    end else if (run) begin
      if (gear != gear_seen) begin
        gear_seen    <= gear;
        hold         <= 1'b1;
        window_count <= '0;
        flag_count   <= '0;
      end else if (gear == TRACK_GEAR) begin
        if (window_count == 11'(WINDOW - 1)) begin
          window_count    <= '0;
          flag_count      <= '0;
          flag_count_last <= flag_total;
          if (hold) begin
            hold <= 1'b0;
          end else if (acquire && !flag_total[2]) begin
            accumulator <= (accumulator < 8'(acquire_step)) ? 8'd0 : accumulator - 8'(acquire_step);
            if (acquire_shift != ACQUIRE_LAST)
              acquire_shift <= acquire_shift + 2'd1;
          end else begin
            acquire <= 1'b0;
            if (accumulator_sum < 9'(TARGET_FLAGS))
              accumulator <= 8'd0;
            else if (accumulator_sum - 9'(TARGET_FLAGS) > 9'd255)
              accumulator <= 8'd255;
            else
              accumulator <= 8'(accumulator_sum - 9'(TARGET_FLAGS));
          end
        end else begin
          window_count <= window_count + 11'd1;
          flag_count   <= flag_total;
        end
      end
    end
  end

endmodule
