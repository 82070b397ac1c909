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
    if (!rst_n) begin
      valid       <= '0;
      bands       <= '0;
      integrators <= '0;
      trims       <= '0;
    end else if (clear_all) begin
      valid <= '0;
    end else if (clear) begin
      valid[write_index] <= 1'b0;
    end else if (write) begin
      valid[write_index]       <= 1'b1;
      bands[write_index]       <= write_band;
      integrators[write_index] <= write_integrator;
      trims[write_index]       <= write_trim;
    end
  end

  assign read_valid      = valid[read_index];
  assign read_band       = bands[read_index];
  assign read_integrator = integrators[read_index];
  assign read_trim       = trims[read_index];

  logic [19:0] status_integrator;

  assign status_integrator = integrators[status_index];
  assign status_entry      = {valid[status_index], trims[status_index], bands[status_index],
                              status_integrator[19:14]};

endmodule
