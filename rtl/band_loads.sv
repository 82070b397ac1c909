// ==============================================================================
// band_loads.sv  fine loads of one band for each divider ratio
// ==============================================================================
module band_loads (
  input  logic [2:0] ratio,
  output logic [8:0] loads
);

  // Sixteenths of a fine load, about 180 / N loads
  always_comb begin
    case (ratio)
      3'd0:    loads = 9'd360;
      3'd1:    loads = 9'd320;
      3'd2:    loads = 9'd288;
      3'd3:    loads = 9'd262;
      3'd4:    loads = 9'd240;
      3'd5:    loads = 9'd222;
      3'd6:    loads = 9'd206;
      default: loads = 9'd192;
    endcase
  end

endmodule
