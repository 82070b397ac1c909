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
  localparam logic [5:0] TARGET_FLAGS  = 6'd3;
  localparam logic [1:0] ACQUIRE_FIRST = 2'd1;
  localparam logic [1:0] ACQUIRE_LAST  = 2'd3;

  // Tres code with one fraction bit
  logic [7:0]  accumulator;
  logic [10:0] window_count;
  logic [2:0]  flag_count;
  logic [2:0]  flag_total;
  logic        hold;

  // Acquisition gear
  logic        acquire;
  logic [1:0]  acquire_shift;
  logic        acquiring;

  // Step in half codes and the accumulator after it
  logic signed [5:0] step;
  logic signed [9:0] next;

  assign tres      = accumulator[7:1];
  assign tres_half = accumulator[0];

  assign flag_total = (flag && flag_count != 3'd7) ? flag_count + 3'd1 : flag_count;

  // Acquisition scales a shortfall below 3 flags by 2, 4, then 8 from one
  // window to the next. The scale stops at 8 (12 codes a window), so the
  // window that ends acquisition lands at most 12 codes below the first code
  // that flags, and the normal loop climbs back at 2 codes a window with a
  // full counter.
  assign acquiring = acquire && !flag_total[2];
  assign step      = $signed({3'b0, flag_total} - TARGET_FLAGS) <<< (acquiring ? acquire_shift : 2'd0);
  assign next      = $signed({2'b0, accumulator}) + $signed({{4{step[5]}}, step});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator     <= 8'hFE;
      window_count    <= '0;
      flag_count      <= '0;
      flag_count_last <= '0;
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
      hold         <= 1'b1;
    end else if (run && gear == TRACK_GEAR) begin
      // A window counts tracking cycles alone and pauses while the gears
      // are lower. A window restarted at every gear change would let a
      // noisy loop, whose gears step back every few thousand cycles, freeze
      // Tres at a code that saturates the TDC.
      if (window_count == 11'(WINDOW - 1)) begin
        window_count    <= '0;
        flag_count      <= '0;
        flag_count_last <= flag_total;
        if (hold) begin
          hold <= 1'b0;
        end else begin
          if (next < 0)
            accumulator <= 8'd0;
          else if (next > 10'sd255)
            accumulator <= 8'd255;
          else
            accumulator <= next[7:0];
          if (!acquiring)
            acquire <= 1'b0;
          else if (acquire_shift != ACQUIRE_LAST)
            acquire_shift <= acquire_shift + 2'd1;
        end
      end else begin
        window_count <= window_count + 11'd1;
        flag_count   <= flag_total;
      end
    end
  end

endmodule
