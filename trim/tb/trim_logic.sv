// ============================================================================
// trim_logic.sv : trim register with one input and one output vector
// ============================================================================
// d_cosim maps its first input node to the most significant bit of the top
// module's first input, so the pins run in the order of the deck's bridge.
// Icarus advances in the top module's time unit, which is 1 s without a
// timescale, and its outputs would then never change under ngspice.

`timescale 1ns / 1ps

module trim_logic (
  input  logic [4:0] pins,
  output logic [4:0] trim
);

  chevlo_trim register (
    .trim_clk     (pins[4]),
    .trim_data    (pins[3]),
    .trim_latch   (pins[2]),
    .trim_reset_n (pins[1]),
    .ready        (pins[0]),
    .trim         (trim)
  );

endmodule
