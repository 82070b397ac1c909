// ==============================================================================
// prefix_adder.sv  Kogge-Stone adder with carry in and out
// ==============================================================================
module prefix_adder #(
  parameter int WIDTH = 10
) (
  input  logic [WIDTH-1:0] a,
  input  logic [WIDTH-1:0] b,
  input  logic             carry_in,
  output logic [WIDTH-1:0] sum,
  output logic             carry_out
);

  localparam int STAGES = $clog2(WIDTH);

  // Generate and propagate of every stage, stage s at [s*WIDTH +: WIDTH]
  logic [(STAGES+1)*WIDTH-1:0] group_generate;
  logic [(STAGES+1)*WIDTH-1:0] group_propagate;
  logic [WIDTH-1:0]            half_sum;
  logic [WIDTH:0]              carry;

  // Bit generate and propagate
  assign half_sum = a ^ b;
  assign group_propagate[WIDTH-1:0] = half_sum;
  assign group_generate[WIDTH-1:0]  = (a & b) | {{(WIDTH-1){1'b0}}, half_sum[0] & carry_in};

  // Prefix tree
  for (genvar stage = 0; stage < STAGES; stage++) begin : prefix_stage
    localparam int SPAN = 1 << stage;
    for (genvar position = 0; position < WIDTH; position++) begin : prefix_node
      localparam int HERE  = stage * WIDTH + position;
      localparam int ABOVE = (stage + 1) * WIDTH + position;
      if (position >= SPAN) begin : combine
        assign group_generate[ABOVE]  = group_generate[HERE]
                                      | (group_propagate[HERE] & group_generate[HERE-SPAN]);
        assign group_propagate[ABOVE] = group_propagate[HERE] & group_propagate[HERE-SPAN];
      end else begin : pass
        assign group_generate[ABOVE]  = group_generate[HERE];
        assign group_propagate[ABOVE] = group_propagate[HERE];
      end
    end
  end

  // Sum and carry out
  assign carry     = {group_generate[STAGES*WIDTH +: WIDTH], carry_in};
  assign sum       = half_sum ^ carry[WIDTH-1:0];
  assign carry_out = carry[WIDTH];

endmodule
