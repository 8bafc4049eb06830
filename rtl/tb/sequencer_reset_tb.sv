`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       cen;
  logic       wen;
  logic       sleep;
  logic [5:0] a;
  logic [3:0] d;
  logic       busy;
  logic [3:0] row;
  logic       wlen;
  logic [3:0] eq;
  logic [3:0] csel;
  logic       we;
  logic       wa;
  logic       sae;
  logic       sleep_n;
  logic [3:0] data;

  doolatch_sequencer dut (.*);

  localparam int WIDTH = 22;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int               samples = 0;

  assign outputs = {busy, row, wlen, eq, csel, we, wa, sae, sleep_n, data};

  function automatic string name_of(int bit_index);
    string names[WIDTH] = '{"data[0]", "data[1]", "data[2]", "data[3]", "sleep_n", "sae", "wa", "we",
                            "csel[0]", "csel[1]", "csel[2]", "csel[3]", "eq[0]", "eq[1]", "eq[2]", "eq[3]",
                            "wlen", "row[0]", "row[1]", "row[2]", "row[3]", "busy"};
    return names[bit_index];
  endfunction

  task automatic sample();
    for (int k = 0; k < WIDTH; k++)
      if ($isunknown(outputs[k]) && !unknown[k]) begin
        unknown[k] = 1'b1;
        $display("%0t %s unknown", $time, name_of(k));
      end
    samples++;
  endtask

  // inputs a quarter cycle after the edge, outputs sampled at three quarters
  task automatic cycle(input logic cen_in, input logic wen_in, input logic sleep_in,
                       input logic [5:0] a_in, input logic [3:0] d_in);
    #0.25;
    cen   = cen_in;
    wen   = wen_in;
    sleep = sleep_in;
    a     = a_in;
    d     = d_in;
    #0.25 clk = 1'b0;
    #0.25 sample();
    #0.25 clk = 1'b1;
  endtask

  task automatic unknown_cycle();
    #0.25 {cen, wen, sleep, a, d} = 'x;
    #0.25 clk = 1'b0;
    #0.25 sample();
    #0.25 clk = 1'b1;
  endtask

  task automatic quiet(int count);
    repeat (count) cycle(1'b0, 1'b0, 1'b0, 6'h00, 4'h0);
  endtask

  task automatic traffic();
    quiet(4);
    cycle(1'b1, 1'b0, 1'b0, 6'h2d, 4'h6);
    quiet(4);
    cycle(1'b1, 1'b1, 1'b0, 6'h12, 4'h9);
    quiet(6);
    cycle(1'b0, 1'b0, 1'b1, 6'h00, 4'h0);
    repeat (3) cycle(1'b0, 1'b0, 1'b1, 6'h00, 4'h0);
    quiet(4);
  endtask

  initial begin
    // power-up: every input unknown, then RST_N low with the clock still unknown
    {clk, rst_n, cen, wen, sleep, a, d} = 'x;
    #2 rst_n = 1'b0;
    #2 sample();

    // clock running in reset, other inputs unknown
    clk = 1'b1;
    repeat (4) unknown_cycle();

    // release between edges with defined inputs
    #0.25 {cen, wen, sleep, a, d} = '0;
    #0.1 rst_n = 1'b1;
    #0.15 clk = 1'b0;
    #0.5 clk = 1'b1;
    traffic();

    // reset in the middle of a write, inputs unknown while it is held
    cycle(1'b1, 1'b1, 1'b0, 6'h3f, 4'hf);
    quiet(2);
    #0.4 rst_n = 1'b0;
    #0.1 clk = 1'b0;
    sample();
    #0.5 clk = 1'b1;
    repeat (3) unknown_cycle();

    // release exactly at an edge
    #0.25 {cen, wen, sleep, a, d} = '0;
    #0.25 clk = 1'b0;
    #0.5 begin
      clk   = 1'b1;
      rst_n = 1'b1;
    end
    traffic();

    $display("reset test: %0d samples of %0d outputs", samples, WIDTH);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
