`timescale 1ns / 1ps

module sequencer_tb #(
  parameter int SETUP   = 1,
  parameter int SENSE   = 1,
  parameter int HOLD    = 1,
  parameter int CLAMP   = 1,
  parameter int DRIVE   = 2,
  parameter int RELEASE = 1
);

  // edges after the capture edge at which each window opens and closes
  localparam int READ_SENSE  = SETUP + SENSE;
  localparam int READ_END    = READ_SENSE + HOLD;
  localparam int WRITE_DRIVE = SETUP + CLAMP;
  localparam int WRITE_CLOSE = WRITE_DRIVE + DRIVE;
  localparam int WRITE_END   = WRITE_CLOSE + RELEASE;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cen = 1'b0;
  logic       wen = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic       busy;
  logic [3:0] row;
  logic       wlen;
  logic [3:0] eq;
  logic [3:0] csel;
  logic       we;
  logic       sae;
  logic [3:0] data;

  // the synthesised netlist has the default phase lengths built in
`ifdef GATE_LEVEL
  doolatch_sequencer dut (.*);
`else
  doolatch_sequencer #(
    .SETUP_CYCLES(SETUP), .SENSE_CYCLES(SENSE), .HOLD_CYCLES(HOLD),
    .CLAMP_CYCLES(CLAMP), .DRIVE_CYCLES(DRIVE), .RELEASE_CYCLES(RELEASE)
  ) dut (.*);
`endif

  always #0.5 clk = ~clk;

  // reference model of the phase table
  // phase counts edges since the capture edge; -1 is idle, -2 is idle before
  // the first edge after reset release
  localparam int IDLE = -1;
  localparam int WAKING = -2;

  int         phase = WAKING;
  logic       op_write = 1'b0;
  logic [5:0] address = '0;
  logic [3:0] word = '0;
  int         errors = 0;
  int         checks = 0;
  int         reads = 0;
  int         writes = 0;
  int         ignored = 0;

  always @(posedge clk or negedge dut.reset_n)
    if (!dut.reset_n) begin
      phase    <= WAKING;
      op_write <= 1'b0;
      address  <= '0;
      word     <= '0;
    end else if (phase == WAKING)
      phase <= IDLE;
    else if (phase == IDLE) begin
      if (cen) begin
        phase    <= 0;
        op_write <= wen;
        address  <= a;
        word     <= d;
        if (wen) writes++; else reads++;
      end
    end else if (phase == (op_write ? WRITE_END - 1 : READ_END - 1))
      phase <= IDLE;
    else begin
      if (cen) ignored++;
      phase <= phase + 1;
    end

  function automatic logic [19:0] expected();
    logic       w_wlen, w_sae, w_we, open;
    logic [3:0] w_csel;
    w_wlen = 1'b0;
    w_sae  = 1'b0;
    w_we   = 1'b0;
    open   = 1'b0;
    if (phase >= 0) begin
      if (op_write) begin
        w_wlen = phase >= SETUP && phase < WRITE_CLOSE;
        w_we   = phase >= WRITE_DRIVE && phase < WRITE_END;
        open   = phase >= WRITE_DRIVE && phase < WRITE_END;
      end else begin
        w_wlen = phase >= SETUP && phase < READ_END;
        w_sae  = phase >= READ_SENSE && phase < READ_END;
        open   = phase >= SETUP && phase < READ_END;
      end
    end
    w_csel = open ? 4'b0001 << address[1:0] : 4'b0000;
    return {phase != IDLE, address[5:2], w_wlen, ~w_csel, w_csel, w_we, w_sae, word};
  endfunction

  task automatic check(string where);
    logic [19:0] got, want;
    got  = {busy, row, wlen, eq, csel, we, sae, data};
    want = expected();
    checks++;
    if (got !== want) begin
      errors++;
      if (errors <= 20)
        $display("%0t %s: got busy=%b row=%h wlen=%b eq=%b csel=%b we=%b sae=%b data=%h, want busy=%b row=%h wlen=%b eq=%b csel=%b we=%b sae=%b data=%h",
                 $time, where, got[19], got[18:15], got[14], got[13:10], got[9:6], got[5], got[4], got[3:0],
                 want[19], want[18:15], want[14], want[13:10], want[9:6], want[5], want[4], want[3:0]);
    end
  endtask

  // compare in the middle of every cycle, after the model and the design have moved
  always @(negedge clk) check("cycle");

  // inputs change a quarter cycle after the edge
  task automatic request(input logic write, input logic [5:0] address_in, input logic [3:0] data_in);
    @(posedge clk);
    #0.25;
    cen = 1'b1;
    wen = write;
    a   = address_in;
    d   = data_in;
  endtask

  task automatic quiet();
    @(posedge clk);
    #0.25;
    cen = 1'b0;
    wen = $urandom;
    a   = $urandom;
    d   = $urandom;
  endtask

  task automatic wait_ready();
    while (busy) @(posedge clk);
  endtask

  int release_edge;
  int low_edge;
  int seed = 7;

  initial begin
    void'($urandom(seed));

    // reset release between edges
    #0.05 rst_n = 1'b0;
    #0.15;
    check("reset");
    repeat (3) @(posedge clk);
    #0.3 rst_n = 1'b1;
    cen = 1'b1;
    wen = 1'b0;
    a   = 6'h2d;
    release_edge = 0;
    while (busy) begin
      @(posedge clk);
      #0.1;
      release_edge++;
    end
    // rst_n sampled at edge 1, synchronised at edge 2, BUSY low from edge 3
    if (release_edge != 3) begin
      errors++;
      $display("BUSY fell %0d edges after reset release, want 3", release_edge);
    end
    cen = 1'b0;

    // one read and one write at every select
    for (int s = 0; s < 4; s++) begin
      wait_ready();
      request(1'b1, {4'(s * 5), 2'(s)}, 4'(s + 9));
      quiet();
      wait_ready();
      request(1'b0, {4'(15 - s), 2'(s)}, 4'(s));
      quiet();
    end

    // CEN held high: back-to-back accesses, requests while BUSY dropped
    wait_ready();
    repeat (12) request($urandom, $urandom, $urandom);
    quiet();

    // random traffic
    repeat (700) begin
      if ($urandom_range(0, 2) == 0) quiet();
      else request($urandom, $urandom, $urandom);
    end
    quiet();

    // reset in the middle of a write, away from an edge
    wait_ready();
    request(1'b1, 6'h3f, 4'hf);
    quiet();
    @(posedge clk);
    @(posedge clk);
    #0.4 rst_n = 1'b0;
    #0.05;
    check("reset mid-access");
    repeat (2) @(posedge clk);

    // release exactly at an edge with CEN high
    cen = 1'b1;
    wen = 1'b1;
    a   = 6'h15;
    d   = 4'ha;
    @(posedge clk);
    rst_n = 1'b1;
    low_edge = 0;
    while (busy) begin
      @(posedge clk);
      #0.1;
      low_edge++;
    end
    if (low_edge < 2 || low_edge > 3) begin
      errors++;
      $display("BUSY fell %0d edges after a release at an edge, want 2 or 3", low_edge);
    end
    repeat (8) @(posedge clk);
    cen = 1'b0;
    repeat (8) @(posedge clk);

    $display("sequencer_tb: %0d checks, %0d reads, %0d writes, %0d requests ignored while busy, %0d errors",
             checks, reads, writes, ignored, errors);
    if (errors != 0 || reads < 30 || writes < 30 || ignored < 10)
      $display("FAIL");
    else
      $display("PASS");
    $finish;
  end

endmodule
