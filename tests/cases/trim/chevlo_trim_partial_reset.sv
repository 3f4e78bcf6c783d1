// ============================================================================
// chevlo_trim_partial_reset.sv : register with TRIM[3] and TRIM[1] unreset
// ============================================================================

module chevlo_trim (
  input  logic       trim_clk,
  input  logic       trim_data,
  input  logic       trim_latch,
  input  logic       trim_reset_n,
  input  logic       ready,
  output logic [4:0] trim
);

  logic [4:0] shift;
  logic       reset_n;

  assign reset_n = trim_reset_n & ready;

  always_ff @(posedge trim_clk or negedge reset_n) begin
    if (!reset_n) begin
      shift   <= 5'd16;
      trim[4] <= 1'b1;
      trim[2] <= 1'b0;
      trim[0] <= 1'b0;
    end else if (trim_latch) begin
      {trim[4], trim[2], trim[0]} <= {shift[4], shift[2], shift[0]};
    end else begin
      shift <= {shift[3:0], trim_data};
    end
  end

  always_ff @(posedge trim_clk) begin
    if (trim_latch) {trim[3], trim[1]} <= {shift[3], shift[1]};
  end

endmodule
