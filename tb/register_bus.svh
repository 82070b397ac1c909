// ==============================================================================
// register_bus.svh  register bus tasks of the logic testbenches
// ==============================================================================

task automatic write_register(input logic [3:0] address, input logic [15:0] data);
  @(negedge clk_ref);
  reg_address    = address;
  reg_write_data = data;
  reg_write      = 1'b1;
  @(negedge clk_ref);
  reg_write      = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [15:0] data);
  @(negedge clk_ref);
  reg_address = address;
  #1;
  data = reg_read_data;
endtask
