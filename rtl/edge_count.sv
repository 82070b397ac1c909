// ==============================================================================
// edge_count.sv  feedback edges in each reference cycle
// ==============================================================================
module edge_count (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic run,
  output logic single,
  output logic slip,
  output logic slip_fast,

  input  logic clk_fb,
  input  logic rst_fb_n
);

  // ----------------------------------------------------------------------------
  // Feedback side
  // ----------------------------------------------------------------------------

  // Two-bit Gray count of the rising fb edges
  logic [1:0] gray;

  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) gray <= '0;
    else           gray <= {gray[0], ~gray[1]};
  end

  // ----------------------------------------------------------------------------
  // Reference side
  // ----------------------------------------------------------------------------

  // The count is sampled on the falling reference edge, half a period away
  // from the fb edges of a settled loop, so such a loop shows exactly one
  // edge a cycle. A cycle with none or two is a slip through half a period.
  logic [1:0] gray_sync1;
  logic [1:0] gray_sync2;
  logic [1:0] gray_last;
  logic [1:0] count_now;
  logic [1:0] count_last;
  logic [1:0] edges;
  logic       seen;
  logic [1:0] flush;

  assign count_now  = {gray_sync2[1], gray_sync2[1] ^ gray_sync2[0]};
  assign count_last = {gray_last[1], gray_last[1] ^ gray_last[0]};
  assign edges      = count_now - count_last;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_sync1 <= '0;
      gray_sync2 <= '0;
      gray_last  <= '0;
      seen       <= 1'b0;
      flush      <= '0;
      single     <= 1'b0;
      slip       <= 1'b0;
      slip_fast  <= 1'b0;
    end else begin
      gray_sync1 <= gray;
      gray_sync2 <= gray_sync1;
      gray_last  <= gray_sync2;

      // The synchroniser still holds cycles from before a start for two
      // falling edges, and cycles ahead of the first fb edge are not slips.
      if (!run || flush != 2'd2) begin
        flush     <= run ? flush + 2'd1 : 2'd0;
        seen      <= 1'b0;
        single    <= 1'b0;
        slip      <= 1'b0;
        slip_fast <= 1'b0;
      end else begin
        if (edges != 2'd0) seen <= 1'b1;
        single    <= edges == 2'd1;
        slip      <= (seen || edges != 2'd0) && edges != 2'd1;
        slip_fast <= edges > 2'd1;
      end
    end
  end

endmodule
