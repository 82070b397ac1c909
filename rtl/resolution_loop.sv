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

  localparam int         WINDOW       = 2000;
  localparam logic [1:0] TRACK_GEAR   = 2'd3;
  localparam int         TARGET_FLAGS = 3;

  // Tres code with one fraction bit
  logic [7:0]  accumulator;
  logic [10:0] window_count;
  logic [2:0]  flag_count;
  logic [2:0]  flag_total;
  logic [1:0]  gear_seen;
  logic        hold;
  logic [8:0]  accumulator_sum;

  assign tres      = accumulator[7:1];
  assign tres_half = accumulator[0];

  assign flag_total      = (flag && flag_count != 3'd7) ? flag_count + 3'd1 : flag_count;
  assign accumulator_sum = {1'b0, accumulator} + {6'd0, flag_total};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator     <= 8'hFE;
      window_count    <= '0;
      flag_count      <= '0;
      flag_count_last <= '0;
      gear_seen       <= '0;
      hold            <= 1'b1;
    end else if (load) begin
      if (!keep)
        accumulator <= {tres_initial, 1'b0};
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
          if (hold)
            hold <= 1'b0;
          else if (accumulator_sum < 9'(TARGET_FLAGS))
            accumulator <= 8'd0;
          else if (accumulator_sum - 9'(TARGET_FLAGS) > 9'd255)
            accumulator <= 8'd255;
          else
            accumulator <= 8'(accumulator_sum - 9'(TARGET_FLAGS));
        end else begin
          window_count <= window_count + 11'd1;
          flag_count   <= flag_total;
        end
      end
    end
  end

endmodule
