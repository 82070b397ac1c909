// ==============================================================================
// code_table.sv  stored start codes for each divider ratio
// ==============================================================================
module code_table (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               clear_all,
  input  logic               clear,
  input  logic               write,
  input  logic [2:0]         write_index,
  input  logic [5:0]         write_band,
  input  logic [19:0]        write_integrator,
  input  logic [2:0]         write_trim,

  input  logic               shift,
  input  logic signed [15:0] shift_drift,
  input  logic [2:0]         shift_index,
  input  logic               shift_keep,
  input  logic [5:0]         shift_band,
  input  logic [19:0]        shift_integrator,
  input  logic [2:0]         shift_trim,
  input  logic [2:0]         shift_first,
  output logic               shift_busy,

  input  logic [2:0]         read_index,
  output logic               read_valid,
  output logic               read_pending,
  output logic [5:0]         read_band,
  output logic [19:0]        read_integrator,
  output logic [2:0]         read_trim,

  input  logic [2:0]         status_index,
  output logic [15:0]        status_entry
);

  logic [7:0]        valid;
  logic [7:0][5:0]   bands;
  logic [7:0][19:0]  integrators;
  logic [7:0][2:0]   trims;

  // ----------------------------------------------------------------------------
  // Drift shift
  // ----------------------------------------------------------------------------

  // A shift adds the drift (sixteenths of a fine load, a fixed fraction of
  // frequency at every N) to every stored entry but the active one, which
  // takes the codes that the loop last held in lock. Each entry is then
  // brought back inside 16 to 48 loads one band a cycle, with that entry's
  // own band step, the requested entry first so that a ratio step waits only
  // for its own.
  localparam logic signed [16:0] WINDOW_LOW  = 17'sd256;
  localparam logic signed [16:0] WINDOW_HIGH = 17'sd768;

  logic [7:0]               pending;
  logic signed [15:0]       drift;
  logic [2:0]               first;
  logic                     converting;
  logic [2:0]               convert_index;
  logic signed [16:0]       convert_value;
  logic [5:0]               convert_band;
  logic [2:0]               next_index;
  logic [8:0]               convert_loads;
  logic                     convert_low;
  logic                     convert_high;
  logic                     convert_done;
  logic [9:0]               convert_integer;
  logic [19:0]              next_integrator;

  // Fine loads of one band in sixteenths
  band_loads convert_band_loads (.ratio(convert_index), .loads(convert_loads));

  always_comb begin
    next_index = 3'd0;
    for (int index = 7; index >= 0; index--)
      if (pending[index]) next_index = 3'(index);
    if (pending[first]) next_index = first;
  end

  assign next_integrator    = integrators[next_index];
  assign convert_low        = convert_value < WINDOW_LOW && convert_band != 6'd63;
  assign convert_high       = convert_value >= WINDOW_HIGH && convert_band != 6'd0;
  assign convert_done       = converting && !convert_low && !convert_high;
  assign convert_integer    = convert_value < 0 ? 10'd0 : convert_value > 17'sd1023 ? 10'd1023 : convert_value[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending       <= '0;
      first         <= '0;
      converting    <= 1'b0;
    end else begin
      if (clear_all) begin
        pending    <= '0;
        converting <= 1'b0;
      end else if (shift) begin
        pending    <= valid & ~(8'd1 << shift_index);
        first      <= shift_first;
        converting <= 1'b0;
      end else if (!converting) begin
        if (pending != '0) begin
          converting    <= 1'b1;
        end
      end else if (!convert_low && !convert_high) begin
        pending[convert_index] <= 1'b0;
        converting             <= 1'b0;
      end

      // A write of new codes makes the entry's shift void
      if (write && !clear_all && !shift) begin
        pending[write_index] <= 1'b0;
        if ((converting ? convert_index : next_index) == write_index) converting <= 1'b0;
      end
    end
  end

  // The drift and the entry under conversion have no reset, because they are
  // read only while pending or converting is set, and both are set on the
  // edge that writes them.
  always_ff @(posedge clk) begin
    if (!clear_all) begin
      if (shift) begin
        drift <= shift_drift;
      end else if (!converting) begin
        if (pending != '0) begin
          convert_index <= next_index;
          convert_value <= 17'(next_integrator[19:10]) + 17'(drift);
          convert_band  <= bands[next_index];
        end
      end else if (convert_low) begin
        convert_band  <= convert_band + 6'd1;
        convert_value <= convert_value + 17'(convert_loads);
      end else if (convert_high) begin
        convert_band  <= convert_band - 6'd1;
        convert_value <= convert_value - 17'(convert_loads);
      end
    end
  end

  assign shift_busy = pending != '0;

  // ----------------------------------------------------------------------------
  // Entries
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                    valid <= '0;
    else if (clear_all)            valid <= '0;
    else if (clear)                valid[write_index] <= 1'b0;
    else if (write)                valid[write_index] <= 1'b1;
    else if (shift && shift_keep)  valid[shift_index] <= 1'b1;
  end

  // The stored codes have no reset, so they map to plain flops without tie
  // cells. Every reader takes them only with the entry's valid bit, and an
  // entry that a shift makes valid takes the trim of the start in use,
  // because it may never have been written. A conversion rewrites only the
  // band and the integer loads, because any other write to its entry stops
  // it first.
  logic        store;
  logic [2:0]  store_index;
  logic [5:0]  store_band;
  logic [19:0] store_integrator;
  logic [2:0]  store_trim;
  logic        convert_store;

  assign store            = write && !clear_all && !clear || shift && shift_keep && !clear_all;
  assign store_index      = write && !clear ? write_index : shift_index;
  assign store_band       = write && !clear ? write_band : shift_band;
  assign store_integrator = write && !clear ? write_integrator : shift_integrator;
  assign store_trim       = write && !clear ? write_trim : shift_trim;
  assign convert_store    = convert_done && !clear_all && !shift && !(write && write_index == convert_index);

  logic [7:0][9:0] integer_kept;

  for (genvar index = 0; index < 8; index++) begin : kept
    assign integer_kept[index] = integrators[index][9:0];
  end

  always_ff @(posedge clk) begin
    for (int index = 0; index < 8; index++) begin
      if (store && store_index == 3'(index)) begin
        bands[index]       <= store_band;
        integrators[index] <= store_integrator;
        trims[index]       <= store_trim;
      end
      if (convert_store && convert_index == 3'(index)) begin
        bands[index]       <= convert_band;
        integrators[index] <= {convert_integer, integer_kept[index]};
      end
    end
  end

  assign read_valid      = valid[read_index];
  assign read_pending    = pending[read_index];
  assign read_band       = bands[read_index];
  assign read_integrator = integrators[read_index];
  assign read_trim       = trims[read_index];

  // Status of an invalid entry reads zero
  logic        status_valid;
  logic [19:0] status_integrator;
  logic [14:0] status_codes;

  assign status_valid      = valid[status_index];
  assign status_integrator = integrators[status_index];
  assign status_codes      = {trims[status_index], bands[status_index], status_integrator[19:14]};
  assign status_entry      = {status_valid, status_valid ? status_codes : 15'd0};

endmodule
