// ============================================================================
// chevlo_trim.sv : trim code register for TRIM[4:0]
// ============================================================================

module chevlo_trim (
  input  logic       trim_clk,
  input  logic       trim_data,
  input  logic       trim_latch,
  input  logic       trim_reset_n,
  input  logic       ready,
  output logic [4:0] trim
);

  localparam logic [4:0] CODE_UNTRIMMED = 5'd16;

  logic [4:0] shift;
  logic       reset_n;

  // READY low is the regulator's power-on reset
  assign reset_n = trim_reset_n & ready;

  // Shift MSB first while TRIM_LATCH is low; a clock edge with TRIM_LATCH
  // high moves the shifted code to TRIM and leaves the shift register as it is.
  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      shift <= CODE_UNTRIMMED;
      trim  <= CODE_UNTRIMMED;
    end else if (trim_latch) begin
      trim  <= shift;
    end else begin
      shift <= {shift[3:0], trim_data};
    end
  end

endmodule
