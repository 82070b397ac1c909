// ==============================================================================
// code_table.sv  stored start codes for each divider ratio
// ==============================================================================
module code_table (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        clear_all,
  input  logic        clear,
  input  logic        write,
  input  logic [2:0]  write_index,
  input  logic [5:0]  write_band,
  input  logic [19:0] write_integrator,
  input  logic [2:0]  write_trim,

  input  logic [2:0]  read_index,
  output logic        read_valid,
  output logic [5:0]  read_band,
  output logic [19:0] read_integrator,
  output logic [2:0]  read_trim,

  input  logic [2:0]  status_index,
  output logic [15:0] status_entry
);

  logic [7:0]        valid;
  logic [7:0][5:0]   bands;
  logic [7:0][19:0]  integrators;
  logic [7:0][2:0]   trims;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)         valid <= '0;
    else if (clear_all) valid <= '0;
    else if (clear)     valid[write_index] <= 1'b0;
    else if (write)     valid[write_index] <= 1'b1;
  end

  // The stored codes have no reset, so they map to plain flops without tie
  // cells. Every reader takes them only with the entry's valid bit.
  always_ff @(posedge clk) begin
    if (write && !clear_all && !clear) begin
      bands[write_index]       <= write_band;
      integrators[write_index] <= write_integrator;
      trims[write_index]       <= write_trim;
    end
  end

  assign read_valid      = valid[read_index];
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
