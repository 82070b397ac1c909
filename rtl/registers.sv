// ==============================================================================
// registers.sv  sixteen 16-bit control and status registers
// ==============================================================================
module registers (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  output logic        enable,
  output logic        loss_enable,
  output logic        standby,
  output logic        calibrate,
  output logic        ratio_written,
  output logic [2:0]  ratio,
  output logic [5:0]  band_preset,
  output logic [5:0]  integer_preset,
  output logic [13:0] fraction_preset,
  output logic [3:0]  track_shift,
  output logic [2:0]  start_trim,
  output logic [6:0]  tres_initial,
  output logic [7:0]  lock_threshold,
  output logic [9:0]  loss_threshold,
  output logic [2:0]  table_index,

  input  logic        locked,
  input  logic [1:0]  gear,
  input  logic        dco_arm,
  input  logic [2:0]  flag_count,
  input  logic [19:0] fine_word,
  input  logic [6:0]  tres,
  input  logic        tres_half,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [15:0] table_entry,
  input  logic [9:0]  band_count
);

  // ----------------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------------

  localparam logic [3:0] ADDR_CONTROL         = 4'h0;
  localparam logic [3:0] ADDR_RATIO           = 4'h1;
  localparam logic [3:0] ADDR_BAND_PRESET     = 4'h2;
  localparam logic [3:0] ADDR_INTEGER_PRESET  = 4'h3;
  localparam logic [3:0] ADDR_FRACTION_PRESET = 4'h4;
  localparam logic [3:0] ADDR_TRACK_SHIFT     = 4'h5;
  localparam logic [3:0] ADDR_START_TRIM      = 4'h6;
  localparam logic [3:0] ADDR_TRES_INITIAL    = 4'h7;
  localparam logic [3:0] ADDR_LOCK_THRESHOLD  = 4'h8;
  localparam logic [3:0] ADDR_LOSS_THRESHOLD  = 4'h9;
  localparam logic [3:0] ADDR_STATUS          = 4'hA;
  localparam logic [3:0] ADDR_FINE            = 4'hB;
  localparam logic [3:0] ADDR_TRES            = 4'hC;
  localparam logic [3:0] ADDR_TABLE_INDEX     = 4'hD;
  localparam logic [3:0] ADDR_TABLE_ENTRY     = 4'hE;
  localparam logic [3:0] ADDR_BAND_COUNT      = 4'hF;

  // ----------------------------------------------------------------------------
  // Write checks
  // ----------------------------------------------------------------------------

  // A calibration needs the loop enabled before and after the write, and
  // no standby. An illegal write changes nothing but the error flag.
  logic read_only;
  logic calibrate_bad;
  logic ratio_bad;
  logic legal;

  assign read_only     = address == ADDR_STATUS || address == ADDR_FINE || address == ADDR_TRES
                      || address == ADDR_TABLE_ENTRY || address == ADDR_BAND_COUNT;
  assign calibrate_bad = address == ADDR_CONTROL && write_data[3]
                      && (cal_busy || !enable || !write_data[0] || write_data[2]);
  assign ratio_bad     = address == ADDR_RATIO && cal_busy;
  assign legal         = write && !read_only && !calibrate_bad && !ratio_bad;

  assign calibrate     = legal && address == ADDR_CONTROL && write_data[3];
  assign ratio_written = legal && address == ADDR_RATIO;

  // ----------------------------------------------------------------------------
  // Write port
  // ----------------------------------------------------------------------------

  logic write_error;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      loss_enable     <= 1'b1;
      standby         <= 1'b0;
      ratio           <= 3'd7;
      band_preset     <= 6'd32;
      integer_preset  <= 6'd32;
      fraction_preset <= 14'd0;
      track_shift     <= 4'd8;
      start_trim      <= 3'd0;
      tres_initial    <= 7'd127;
      lock_threshold  <= 8'd16;
      loss_threshold  <= 10'd760;
      table_index     <= 3'd0;
      write_error     <= 1'b0;
    end else if (write && !legal) begin
      write_error <= 1'b1;
    end else if (write) begin
      case (address)
        ADDR_CONTROL: begin
          {standby, loss_enable, enable} <= write_data[2:0];
          if (write_data[4]) write_error <= 1'b0;
        end
        ADDR_RATIO:           ratio           <= write_data[2:0];
        ADDR_BAND_PRESET:     band_preset     <= write_data[5:0];
        ADDR_INTEGER_PRESET:  integer_preset  <= write_data[5:0];
        ADDR_FRACTION_PRESET: fraction_preset <= write_data[13:0];
        ADDR_TRACK_SHIFT:     track_shift     <= write_data[3:0];
        ADDR_START_TRIM:      start_trim      <= write_data[2:0];
        ADDR_TRES_INITIAL:    tres_initial    <= write_data[6:0];
        ADDR_LOCK_THRESHOLD:  lock_threshold  <= write_data[7:0];
        ADDR_LOSS_THRESHOLD:  loss_threshold  <= write_data[9:0];
        ADDR_TABLE_INDEX:     table_index     <= write_data[2:0];
        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Read port
  // ----------------------------------------------------------------------------

  logic [15:0] fine_status;

  assign fine_status = fine_word[19:4];

  always_comb begin
    case (address)
      ADDR_CONTROL:         read_data = {13'd0, standby, loss_enable, enable};
      ADDR_RATIO:           read_data = {13'd0, ratio};
      ADDR_BAND_PRESET:     read_data = {10'd0, band_preset};
      ADDR_INTEGER_PRESET:  read_data = {10'd0, integer_preset};
      ADDR_FRACTION_PRESET: read_data = {2'd0, fraction_preset};
      ADDR_TRACK_SHIFT:     read_data = {12'd0, track_shift};
      ADDR_START_TRIM:      read_data = {13'd0, start_trim};
      ADDR_TRES_INITIAL:    read_data = {9'd0, tres_initial};
      ADDR_LOCK_THRESHOLD:  read_data = {8'd0, lock_threshold};
      ADDR_LOSS_THRESHOLD:  read_data = {6'd0, loss_threshold};
      ADDR_STATUS:          read_data = {5'd0, write_error, cal_fail, cal_done, cal_busy,
                                           flag_count, dco_arm, gear, locked};
      ADDR_FINE:            read_data = fine_status;
      ADDR_TRES:            read_data = {8'd0, tres_half, tres};
      ADDR_TABLE_INDEX:     read_data = {13'd0, table_index};
      ADDR_TABLE_ENTRY:     read_data = table_entry;
      ADDR_BAND_COUNT:      read_data = {6'd0, band_count};
    endcase
  end

endmodule
