// ==============================================================================
// lock_detect.sv  lock and loss-of-lock from TDC code statistics
// ==============================================================================
module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [2:0] code,
  input  logic              fb_single,
  input  logic              fb_slip,
  input  logic              kick,
  input  logic              loss_enable,
  input  logic [7:0]        lock_threshold,
  input  logic [9:0]        loss_threshold,
  output logic              locked,
  output logic              window_good
);

  localparam int LOCK_WINDOW  = 16;
  localparam int CLEAN_CYCLES = LOCK_WINDOW;

  // ----------------------------------------------------------------------------
  // Lock window
  // ----------------------------------------------------------------------------

  // The code arrives half a reference period before these registers load, so
  // both windows are worked out for each of the four codes and the code
  // only selects among them.
  logic [15:0][2:0]       history;
  logic [4:0]             history_count;
  logic                   newest_early;
  logic signed [2:0]      oldest;
  logic signed [6:0]      lock_sum;
  logic signed [6:0]      lock_sum_next;
  logic [13:0]            sign_changes;
  logic [14:0]            sign_changes_next;
  logic [4:0]             filled;
  logic [4:0]             filled_next;
  logic                   lock_found;
  logic [1:0]             code_index;
  logic [3:0][6:0]        lock_sum_by_code;
  logic [3:0]             lock_found_by_code;
  logic                   sum_found;
  logic [3:0]             sum_found_by_code;

  // Codes -3, -1, +1 and +3
  assign code_index        = {~code[2], code[1]};
  // The history shifts on every edge and holds its codes of this run from
  // the newest end. The rest read as zero.
  assign newest_early      = history_count != '0 && history[0][2];
  assign oldest            = history_count == 5'd16 ? history[15] : 3'sd0;
  assign sign_changes_next = {sign_changes, code[2] ^ newest_early};
  assign filled_next       = (filled == 5'(LOCK_WINDOW)) ? filled : filled + 5'd1;

  // The sum without the code is compared with both ends of the threshold
  // once, and each code only moves the ends.
  logic signed [6:0] lock_base;
  logic signed [9:0] lock_high;
  logic signed [9:0] lock_low;
  logic              window_full;
  logic              two_before;
  logic              one_before;

  assign lock_base   = lock_sum - 7'(oldest);
  assign lock_high   = 10'(lock_base) - $signed({2'b00, lock_threshold});
  assign lock_low    = 10'(lock_base) + $signed({2'b00, lock_threshold});
  assign window_full = filled_next == 5'(LOCK_WINDOW);

  // At least two sign changes, one of them possibly the newest
  assign one_before = |sign_changes;
  assign two_before = |(sign_changes & (sign_changes - 14'd1));

  for (genvar index = 0; index < 4; index++) begin : lock_by_code
    localparam logic signed [6:0] CODE = 7'(2 * index - 3);

    logic two_changes;

    assign two_changes = two_before || one_before && (CODE[6] ^ newest_early);

    assign lock_sum_by_code[index]   = lock_base + CODE;
    assign sum_found_by_code[index]  = window_full && lock_high <= -10'(CODE) && lock_low >= -10'(CODE);
    assign lock_found_by_code[index] = sum_found_by_code[index] && two_changes;
  end

  assign lock_sum_next = lock_sum_by_code[code_index];
  assign lock_found    = lock_found_by_code[code_index];
  assign sum_found     = sum_found_by_code[code_index];

  // ----------------------------------------------------------------------------
  // Feedback edge count
  // ----------------------------------------------------------------------------

  // A loop slipping 5 to 7 % off turns its code at every wrap of the TDC, so
  // its code window can pass the lock rules. Lock also needs one fb edge in
  // every cycle of the window, which a slipping loop cannot show. The edge
  // count comes two cycles after the code, so the code window's verdict is
  // delayed to meet it.
  logic [4:0] clean_count;
  logic       clean;
  logic [1:0] lock_found_late;
  logic [1:0] sum_found_late;

  assign clean = clean_count == 5'(CLEAN_CYCLES);

  // A quiet window: a code sum within the threshold and one fb edge in every
  // cycle. A supply step past the fine range gives a run of outer codes or a
  // slip within it. Sign changes are not asked for, because a loop still
  // settling after a relock can hold one inner code for many cycles.
  assign window_good = sum_found_late[1] && clean && fb_single;

  // ----------------------------------------------------------------------------
  // Loss window
  // ----------------------------------------------------------------------------

  logic [7:0]         loss_count;
  logic signed [10:0] loss_sum;
  logic signed [10:0] loss_sum_next;
  logic               loss_found;
  logic [3:0][10:0]   loss_sum_by_code;
  logic [3:0]         loss_found_by_code;

  logic signed [11:0] loss_high;
  logic signed [11:0] loss_low;

  assign loss_high = 12'(loss_sum) - $signed({2'b00, loss_threshold});
  assign loss_low  = 12'(loss_sum) + $signed({2'b00, loss_threshold});

  for (genvar index = 0; index < 4; index++) begin : loss_by_code
    localparam logic signed [10:0] CODE = 11'(2 * index - 3);

    assign loss_sum_by_code[index]   = loss_sum + CODE;
    assign loss_found_by_code[index] = loss_enable && (loss_high > -12'(CODE) || loss_low < -12'(CODE));
  end

  assign loss_sum_next = loss_sum_by_code[code_index];
  assign loss_found    = loss_found_by_code[code_index];

  // ----------------------------------------------------------------------------
  // Cycle slips
  // ----------------------------------------------------------------------------

  // A fast slip turns the code sign every few tens of cycles, because the TDC
  // wraps at half a reference period, so the code sum never trips. A cycle
  // without one fb edge is a slip, in every gear. The code pattern of a wrap
  // (the flag, then early codes) is not used, because white input noise at a
  // tracked Tres near 1.4 sigma makes it often enough to hold the resolution
  // loop off its windows.

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_count   <= '0;
      lock_sum        <= '0;
      sign_changes    <= '0;
      filled          <= '0;
      locked          <= 1'b0;
      loss_count      <= '0;
      loss_sum        <= '0;
      clean_count     <= '0;
      lock_found_late <= '0;
      sum_found_late  <= '0;
    end else if (!run) begin
      history_count   <= '0;
      lock_sum        <= '0;
      sign_changes    <= '0;
      filled          <= '0;
      locked          <= 1'b0;
      loss_count      <= '0;
      loss_sum        <= '0;
      clean_count     <= '0;
      lock_found_late <= '0;
      sum_found_late  <= '0;
    end else begin
      lock_found_late <= {lock_found_late[0], lock_found};
      sum_found_late  <= {sum_found_late[0], sum_found};

      if (!fb_single)
        clean_count <= '0;
      else if (!clean)
        clean_count <= clean_count + 5'd1;

      if (history_count != 5'd16)
        history_count <= history_count + 5'd1;
      lock_sum     <= lock_sum_next;
      sign_changes <= sign_changes_next[13:0];
      filled       <= filled_next;

      // A kick of the integrator by the frequency aid starts the window
      // again, so that lock is never declared on codes from before it.
      if (!locked && kick) begin
        filled          <= '0;
        clean_count     <= '0;
        lock_found_late <= '0;
        sum_found_late  <= '0;
      end

      if (!locked) begin
        locked     <= lock_found_late[1] && clean && fb_single && !kick;
        loss_count <= '0;
        loss_sum   <= '0;
      end else if (fb_slip) begin
        locked     <= 1'b0;
        filled     <= '0;
        loss_count <= '0;
        loss_sum   <= '0;
      end else if (loss_count == 8'hFF) begin
        loss_count <= '0;
        loss_sum   <= '0;
        if (loss_found) begin
          locked <= 1'b0;
          filled <= '0;
        end
      end else begin
        loss_count <= loss_count + 8'd1;
        loss_sum   <= loss_sum_next;
      end
    end
  end

  always_ff @(posedge clk)
    history <= {history[14:0], code};

endmodule
