`timescale 1ns / 1ps

// Bits of the two vectors, in the order that the d_cosim instance lists
// its nodes:
//   in:  0 CLK, 1 RST_N, 2 CEN, 3 WEN, 4 SLEEP, 5-10 A0-A5, 11-14 D0-D3
//   out: 0 BUSY, 1-4 ROW0-ROW3, 5 WLEN, 6-9 EQ0-EQ3, 10-13 CSEL0-CSEL3,
//        14 WE, 15 WA, 16 SAE, 17 SLEEP_N, 18-21 DATA0-DATA3
// d_cosim with Icarus gives the first node of a list to the leftmost bit of
// the vector, so the vectors ascend ([0:14]) to make bit 0 the first node.

module sequencer_cosim (
  input  logic [0:14] in,
  output logic [0:21] out
);

  doolatch_sequencer sequencer (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .cen     (in[2]),
    .wen     (in[3]),
    .sleep   (in[4]),
    .a       ({in[10], in[9], in[8], in[7], in[6], in[5]}),
    .d       ({in[14], in[13], in[12], in[11]}),
    .busy    (out[0]),
    .row     ({out[4], out[3], out[2], out[1]}),
    .wlen    (out[5]),
    .eq      ({out[9], out[8], out[7], out[6]}),
    .csel    ({out[13], out[12], out[11], out[10]}),
    .we      (out[14]),
    .wa      (out[15]),
    .sae     (out[16]),
    .sleep_n (out[17]),
    .data    ({out[21], out[20], out[19], out[18]})
  );

endmodule
