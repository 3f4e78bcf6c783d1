// ============================================================================
// chevlo_trim_reset_tb.sv : trim register outputs after power-on reset
// ============================================================================

`timescale 1ns / 1ps

module chevlo_trim_reset_tb;

  // Case bit 0 picks the reset input (0 READY, 1 TRIM_RESET_N) and case bit 1
  // the other inputs at power-up (0 unknown, 1 idle). Each case has its own
  // register, because Icarus cannot power one up twice.
  localparam int CASES = 4;

  logic [CASES-1:0] trim_clk;
  logic [CASES-1:0] trim_data;
  logic [CASES-1:0] trim_latch;
  logic [CASES-1:0] trim_reset_n;
  logic [CASES-1:0] ready;
  wire  [4:0]       trim [CASES];

  for (genvar i = 0; i < CASES; i++) begin : g_case
    chevlo_trim dut (
      .trim_clk     (trim_clk[i]),
      .trim_data    (trim_data[i]),
      .trim_latch   (trim_latch[i]),
      .trim_reset_n (trim_reset_n[i]),
      .ready        (ready[i]),
      .trim         (trim[i])
    );
  end

  // string variables, because Icarus pads a conditional of two literals
  function automatic string case_name(int index);
    string reset, inputs;
    reset  = "ready";
    inputs = "unknown";
    if (index[0]) reset  = "trim_reset_n";
    if (index[1]) inputs = "idle";
    return {reset, "_", inputs};
  endfunction

  task automatic report(string when);
    for (int i = 0; i < CASES; i++)
      $display("check %s %s trim=%b", case_name(i), when, trim[i]);
  endtask

  initial begin
    trim_clk     = 'x;
    trim_data    = 'x;
    trim_latch   = 'x;
    trim_reset_n = 'x;
    ready        = 'x;
    #10;

    // idle inputs, the reset input not under test held inactive
    for (int i = 0; i < CASES; i++) begin
      if (i[1]) begin
        trim_clk[i]   = 1'b0;
        trim_data[i]  = 1'b0;
        trim_latch[i] = 1'b0;
        if (i[0]) ready[i] = 1'b1;
        else      trim_reset_n[i] = 1'b1;
      end
    end
    #10;

    // reset asserted
    for (int i = 0; i < CASES; i++) begin
      if (i[0]) trim_reset_n[i] = 1'b0;
      else      ready[i] = 1'b0;
    end
    #100;
    report("reset");

    // reset released with the clock idle
    trim_clk = '0;
    #10;
    trim_reset_n = '1;
    ready        = '1;
    #100;
    report("released");

    $display("done");
    $finish;
  end

endmodule
