// ============================================================================
// chevlo_trim_broken.sv : register that Icarus cannot compile
// ============================================================================

module chevlo_trim (
  input  logic       trim_clk,
  output logic [4:0] trim
);

  always_ff @(posedge trim_clk) trim <= missing_net;

endmodule
