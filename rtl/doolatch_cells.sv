`timescale 1ns / 1ps

// Synthesis (SYNTHESIS defined) gets the kit cell, and Icarus its function.

module doolatch_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit (.CLK(clock), .GATE(enable), .GCLK(gated_clock));
`else
  logic enable_latched;

  // latch open while the clock is low
  always_latch
    if (!clock)
      enable_latched = enable;

  assign gated_clock = clock & enable_latched;
`endif

endmodule

module doolatch_tree_buffer (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS
  sg13g2_buf_8 kit (.A(in), .X(out));
`else
  assign out = in;
`endif

endmodule
