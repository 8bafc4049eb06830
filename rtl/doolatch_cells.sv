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

// a clock-tree buffer, the kit's sg13g2_buf_8 or, with DRIVE = 16, sg13g2_buf_16
module doolatch_tree_buffer #(
  parameter int DRIVE = 8
) (
  input  logic in,
  output logic out
);

`ifdef SYNTHESIS
  if (DRIVE == 16) begin : drive_16
    sg13g2_buf_16 kit (.A(in), .X(out));
  end else begin : drive_8
    sg13g2_buf_8 kit (.A(in), .X(out));
  end
`else
  assign out = in;
`endif

endmodule

// a register read at its inverted output: the kit's sg13g2_dfrbp_1, reset to 0,
// so that q_n starts at 1 and reaches the logic through no inverter
module doolatch_inverted_register (
  input  logic clock,
  input  logic reset_n,
  input  logic d,
  output logic q,
  output logic q_n
);

`ifdef SYNTHESIS
  sg13g2_dfrbp_1 kit (.CLK(clock), .D(d), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= d;

  assign q_n = ~q;
`endif

endmodule
