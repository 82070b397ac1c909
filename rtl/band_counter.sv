// ==============================================================================
// band_counter.sv  feedback edge count over a reference window
// ==============================================================================
module band_counter #(
  parameter int WINDOW  = 256,
  parameter int TIMEOUT = 16
) (
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       start,
  output logic       done,
  output logic [9:0] count,

  input  logic       clk_fb,
  input  logic       rst_fb_n
);

  localparam int WINDOW_BITS = $clog2(WINDOW);

  // ----------------------------------------------------------------------------
  // Reference side
  // ----------------------------------------------------------------------------

  logic                   window;
  logic                   waiting;
  logic                   open_seen;
  logic [WINDOW_BITS-1:0] window_count;
  logic [4:0]             wait_count;
  logic                   ack_sync1;
  logic                   ack_sync2;
  logic [9:0]             fb_count;
  logic                   open_fb;

  // The count is taken once the feedback side has shown its window closed.
  // A ring that never answered gives a zero count after the time-out, and
  // one that stopped mid-window holds a count that no longer moves.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      window       <= 1'b0;
      waiting      <= 1'b0;
      open_seen    <= 1'b0;
      window_count <= '0;
      wait_count   <= '0;
      ack_sync1    <= 1'b0;
      ack_sync2    <= 1'b0;
      done         <= 1'b0;
      count        <= '0;
    end else begin
      ack_sync1 <= open_fb;
      ack_sync2 <= ack_sync1;
      done      <= 1'b0;

      if (start && !window && !waiting) begin
        window       <= 1'b1;
        open_seen    <= 1'b0;
        window_count <= '0;
      end else if (window) begin
        if (ack_sync2) open_seen <= 1'b1;
        window_count <= window_count + 1'b1;
        if (window_count == WINDOW_BITS'(WINDOW - 1)) begin
          window     <= 1'b0;
          waiting    <= 1'b1;
          wait_count <= '0;
        end
      end else if (waiting) begin
        wait_count <= wait_count + 5'd1;
        if (ack_sync2) open_seen <= 1'b1;
        if ((open_seen && !ack_sync2) || wait_count == 5'(TIMEOUT - 1)) begin
          waiting <= 1'b0;
          done    <= 1'b1;
          count   <= (open_seen || ack_sync2) ? fb_count : '0;
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Feedback side
  // ----------------------------------------------------------------------------

  logic open_sync1;
  logic open_sync2;

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      open_sync1 <= 1'b0;
      open_sync2 <= 1'b0;
      open_fb    <= 1'b0;
      fb_count   <= '0;
    end else begin
      open_sync1 <= window;
      open_sync2 <= open_sync1;
      open_fb    <= open_sync2;
      if (open_sync2) begin
        if (!open_fb)               fb_count <= 10'd1;
        else if (fb_count != '1)    fb_count <= fb_count + 10'd1;
      end
    end
  end

endmodule
