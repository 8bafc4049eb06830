`timescale 1ns / 1ps

module sequencer_tb #(
  parameter int SETUP    = 1,
  parameter int SENSE    = 1,
  parameter int HOLD     = 1,
  parameter int CLAMP    = 1,
  parameter int ASSIST   = 1,
  parameter int RECOVERY = 1,
  parameter int RELEASE  = 1,
  parameter int WAKE     = 2
);

  // edges after the capture edge at which each window opens and closes
  localparam int READ_SENSE   = SETUP + SENSE;
  localparam int READ_END     = READ_SENSE + HOLD;
  localparam int WRITE_DRIVE  = SETUP + CLAMP;
  localparam int WRITE_ASSIST = WRITE_DRIVE + ASSIST;
  localparam int WRITE_CLOSE  = WRITE_ASSIST + RECOVERY;
  localparam int WRITE_END    = WRITE_CLOSE + RELEASE;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cen = 1'b0;
  logic       wen = 1'b0;
  logic       sleep = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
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

  // the synthesised netlist has the default phase lengths built in
`ifdef GATE_LEVEL
  doolatch_sequencer dut (.*);
`else
  doolatch_sequencer #(
    .SETUP_CYCLES(SETUP), .SENSE_CYCLES(SENSE), .HOLD_CYCLES(HOLD), .CLAMP_CYCLES(CLAMP),
    .ASSIST_CYCLES(ASSIST), .RECOVERY_CYCLES(RECOVERY), .RELEASE_CYCLES(RELEASE), .WAKE_CYCLES(WAKE)
  ) dut (.*);
`endif

  // clock
  // The clock keeps its 1 ns grid while stopped, so a restart lands on it.
  logic clock_run = 1'b1;
  int   edges = 0;

  always begin
    #0.5;
    if (clock_run) clk = ~clk;
  end

  always @(posedge clk) edges++;

  // reference model of the phase table
  // phase counts edges since the capture edge; IDLE is the awake idle state,
  // FRESH the idle state before the first edge after reset release, ASLEEP
  // sleep, and WAKING the wake-up cycles, which wake counts. A write turns
  // idle one edge before its last, and closing marks that idle cycle, in
  // which its write enable and column select are still up.
  localparam int IDLE = -1;
  localparam int FRESH = -2;
  localparam int ASLEEP = -3;
  localparam int WAKING = -4;

  int         phase = FRESH;
  int         wake = 0;
  logic       closing = 1'b0;
  logic       op_write = 1'b0;
  logic [5:0] address = '0;
  logic [3:0] word = '0;
  int         errors = 0;
  int         checks = 0;
  int         reads = 0;
  int         writes = 0;
  int         ignored = 0;
  int         sleeps = 0;

  always @(posedge clk or negedge dut.reset_n)
    if (!dut.reset_n) begin
      phase    <= FRESH;
      wake     <= 0;
      closing  <= 1'b0;
      op_write <= 1'b0;
      address  <= '0;
      word     <= '0;
    end else begin
      closing <= op_write && phase == WRITE_END - 2;
      case (phase)
        FRESH: phase <= IDLE;
        IDLE:
          if (cen) begin
            phase    <= 0;
            op_write <= wen;
            address  <= a;
            word     <= d;
            if (wen) writes++; else reads++;
          end else if (sleep) begin
            phase <= ASLEEP;
            sleeps++;
          end
        ASLEEP: begin
          if (cen) ignored++;
          if (!sleep) begin
            phase <= WAKING;
            wake  <= 0;
          end
        end
        WAKING: begin
          if (cen) ignored++;
          if (wake == WAKE - 1) phase <= IDLE;
          else wake <= wake + 1;
        end
        default: begin
          if (cen) ignored++;
          if (phase == (op_write ? WRITE_END - 2 : READ_END - 1)) phase <= IDLE;
          else phase <= phase + 1;
        end
      endcase
    end

  localparam int WIDTH = 22;

  function automatic logic [WIDTH-1:0] expected();
    logic       w_wlen, w_sae, w_we, w_wa, open, released;
    logic [3:0] w_csel, w_eq;
    w_wlen   = 1'b0;
    w_sae    = 1'b0;
    w_we     = 1'b0;
    w_wa     = 1'b0;
    open     = 1'b0;
    released = 1'b0;
    if (phase >= 0) begin
      if (op_write) begin
        w_wlen   = phase >= SETUP && phase < WRITE_CLOSE;
        w_we     = phase >= WRITE_DRIVE && phase < WRITE_END;
        w_wa     = phase >= SETUP && phase < WRITE_ASSIST;
        open     = phase >= SETUP && phase < WRITE_END;
        released = phase >= WRITE_DRIVE && phase < WRITE_END;
      end else begin
        w_wlen   = phase >= SETUP && phase < READ_END;
        w_sae    = phase >= READ_SENSE && phase < READ_END;
        open     = phase >= SETUP && phase < READ_END;
        released = open;
      end
    end else if (closing) begin
      w_we     = 1'b1;
      open     = 1'b1;
      released = 1'b1;
    end
    w_csel = open ? 4'b0001 << address[1:0] : 4'b0000;
    w_eq   = phase == ASLEEP ? 4'b0000 : released ? ~w_csel : 4'b1111;
    return {phase != IDLE, address[5:2], w_wlen, w_eq, w_csel, w_we, w_wa, w_sae, phase != ASLEEP, word};
  endfunction

  function automatic logic [WIDTH-1:0] outputs();
    return {busy, row, wlen, eq, csel, we, wa, sae, sleep_n, data};
  endfunction

  function automatic string show(logic [WIDTH-1:0] value);
    return $sformatf("busy=%b row=%h wlen=%b eq=%b csel=%b we=%b wa=%b sae=%b sleep_n=%b data=%h",
                     value[21], value[20:17], value[16], value[15:12], value[11:8], value[7], value[6],
                     value[5], value[4], value[3:0]);
  endfunction

  task automatic fail(string message);
    errors++;
    if (errors <= 20) $display("%0t %s", $time, message);
  endtask

  task automatic check(string where);
    logic [WIDTH-1:0] got, want;
    got  = outputs();
    want = expected();
    checks++;
    if (got !== want) fail($sformatf("%s: got %s, want %s", where, show(got), show(want)));
  endtask

  // the awake idle state that reset forces
  task automatic check_reset(string where);
    logic [WIDTH-1:0] got, want;
    got  = outputs();
    want = {1'b1, 4'h0, 1'b0, 4'b1111, 4'b0000, 1'b0, 1'b0, 1'b0, 1'b1, 4'h0};
    checks++;
    if (got !== want) fail($sformatf("%s: got %s, want %s", where, show(got), show(want)));
  endtask

  // compare in the middle of every cycle, after the model and the design have moved
  always @(negedge clk) check("cycle");

  // output changes while the clock is stopped, and second changes of EQ or
  // SLEEP_N within one time step
  logic stopped = 1'b0;
  int   stopped_changes = 0;
  int   glitches = 0;

  always @(busy or row or wlen or eq or csel or we or wa or sae or sleep_n or data)
    if (stopped) stopped_changes++;

  logic [4:0] watched;

  assign watched = {sleep_n, eq};

  for (genvar k = 0; k < 5; k++) begin : glitch_watch
    realtime last = -1.0;

    always @(watched[k]) begin
      if ($realtime == last) begin
        glitches++;
        fail($sformatf("bit %0d of {sleep_n, eq} changed twice in one time step", k));
      end
      last = $realtime;
    end
  end

  // stimulus
  // inputs change a quarter cycle after the edge; sent holds the number of
  // the edge that will sample them
  int sent;

  task automatic drive(input logic request_in, input logic write, input logic sleep_in,
                       input logic [5:0] address_in, input logic [3:0] data_in);
    @(posedge clk);
    #0.25;
    cen   = request_in;
    wen   = write;
    sleep = sleep_in;
    a     = address_in;
    d     = data_in;
    sent  = edges + 1;
  endtask

  task automatic request(input logic write, input logic [5:0] address_in, input logic [3:0] data_in);
    drive(1'b1, write, sleep, address_in, data_in);
  endtask

  task automatic quiet();
    drive(1'b0, $urandom, sleep, $urandom, $urandom);
  endtask

  // returns in the middle of a cycle that ends on an idle edge
  task automatic wait_ready();
    @(negedge clk);
    while (busy) @(negedge clk);
  endtask

  // number of the first edge after which sleep_n has the given level
  task automatic edge_of_sleep_n(input logic level, output int found);
    int limit;
    limit = 40;
    found = -1;
    while (limit > 0) begin
      @(negedge clk);
      if (sleep_n === level) begin
        found = edges;
        return;
      end
      limit--;
    end
  endtask

  task automatic expect_edge(string what, int got, int want);
    if (got != want) fail($sformatf("%s at edge %0d, want edge %0d", what, got, want));
  endtask

  task automatic stop_clock(input logic level, input realtime length);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_run = 1'b0;
    #0.1 stopped = 1'b1;
    #(length);
    stopped = 1'b0;
  endtask

  task automatic start_clock();
    clock_run = 1'b1;
  endtask

  // a state that never leaves busy must not hang the run
  initial begin
    #5000;
    $display("sequencer_tb: timed out at %0t", $time);
    $display("FAIL");
    $finish;
  end

  int release_edge;
  int low_edge;
  int capture_edge;
  int sleep_edge;
  int wake_edge;
  int ready_edge;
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
    if (release_edge != 3) fail($sformatf("BUSY fell %0d edges after reset release, want 3", release_edge));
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

    // SLEEP and CEN on one idle edge: the read first, sleep at the next idle edge
    wait_ready();
    drive(1'b1, 1'b0, 1'b1, 6'h26, 4'h0);
    capture_edge = sent;
    drive(1'b0, 1'b0, 1'b1, 6'h00, 4'h0);
    edge_of_sleep_n(1'b0, sleep_edge);
    expect_edge("sleep after a read requested with SLEEP", sleep_edge, capture_edge + READ_END + 1);
    if (row !== 4'h9) fail("the read requested with SLEEP was not captured");

    // a request in sleep is ignored, and CEN held through the wake is taken
    // exactly WAKE cycles after the wake edge
    drive(1'b1, 1'b1, 1'b1, 6'h3f, 4'hf);
    repeat (3) @(posedge clk);
    drive(1'b1, 1'b0, 1'b0, 6'h15, 4'h5);
    wake_edge = sent;
    ready_edge = -1;
    repeat (WAKE + 3) begin
      @(negedge clk);
      if (ready_edge < 0 && !busy) ready_edge = edges;
      if (edges == wake_edge && (!sleep_n || eq !== 4'b1111)) fail("SLEEP_N or EQ low after the wake edge");
    end
    expect_edge("BUSY low after wake", ready_edge, wake_edge + WAKE);
    if (row !== 4'h5) fail("the request held through the wake was not taken");
    drive(1'b0, 1'b0, 1'b0, 6'h00, 4'h0);

    // SLEEP rising during a write: sleep at the idle edge after it
    wait_ready();
    request(1'b1, 6'h1a, 4'h6);
    capture_edge = sent;
    drive(1'b0, 1'b0, 1'b0, 6'h00, 4'h0);
    drive(1'b0, 1'b0, 1'b1, 6'h00, 4'h0);
    edge_of_sleep_n(1'b0, sleep_edge);
    expect_edge("sleep after SLEEP during a write", sleep_edge, capture_edge + WRITE_END);

    // clock stopped low in sleep, SLEEP dropped and CEN raised while stopped
    stop_clock(1'b0, 40.0);
    sleep = 1'b0;
    cen   = 1'b1;
    a     = 6'h0c;
    stopped = 1'b1;
    #40 stopped = 1'b0;
    check("clock stopped low");
    if (!busy || sleep_n || eq !== 4'b0000) fail("sleep state lost while the clock was stopped low");
    start_clock();
    @(posedge clk);
    #0.25;
    wake_edge = edges;
    cen = 1'b0;
    edge_of_sleep_n(1'b1, low_edge);
    expect_edge("wake after the clock stopped low", low_edge, wake_edge);
    wait_ready();

    // SLEEP rising during a read, then the clock stopped high
    request(1'b0, 6'h31, 4'h0);
    capture_edge = sent;
    drive(1'b0, 1'b0, 1'b1, 6'h00, 4'h0);
    edge_of_sleep_n(1'b0, sleep_edge);
    expect_edge("sleep after SLEEP during a read", sleep_edge, capture_edge + READ_END + 1);
    stop_clock(1'b1, 60.0);
    check("clock stopped high");
    start_clock();
    repeat (3) @(posedge clk);
    if (sleep_n) fail("woke with SLEEP high");

    // reset in sleep with the clock stopped: awake idle at once
    stop_clock(1'b0, 5.0);
    rst_n = 1'b0;
    #0.05;
    check_reset("reset in sleep, clock stopped");
    #10;
    check_reset("reset held, clock stopped");
    start_clock();
    repeat (2) @(posedge clk);
    #0.3 rst_n = 1'b1;
    // SLEEP still high: sleep again at the first idle edge after release
    release_edge = 0;
    while (sleep_n) begin
      @(posedge clk);
      #0.1;
      release_edge++;
    end
    if (release_edge != 4) fail($sformatf("sleep %0d edges after reset release, want 4", release_edge));

    // reset in sleep with the clock running
    repeat (3) @(posedge clk);
    #0.3 rst_n = 1'b0;
    #0.05;
    check_reset("reset in sleep, clock running");
    sleep = 1'b0;
    repeat (2) @(posedge clk);
    #0.3 rst_n = 1'b1;
    wait_ready();

    // random traffic, with SLEEP high in about one cycle of four
    repeat (900) begin
      case ($urandom_range(0, 9))
        0, 1:    drive(1'b0, $urandom, 1'b1, $urandom, $urandom);
        2:       drive(1'b0, $urandom, 1'b0, $urandom, $urandom);
        3:       drive(1'b1, $urandom, $urandom, $urandom, $urandom);
        default: drive(1'b1, $urandom, 1'b0, $urandom, $urandom);
      endcase
    end
    drive(1'b0, 1'b0, 1'b0, 6'h00, 4'h0);

    // reset in the middle of a write, away from an edge
    wait_ready();
    request(1'b1, 6'h3f, 4'hf);
    quiet();
    @(posedge clk);
    @(posedge clk);
    #0.4 rst_n = 1'b0;
    #0.05;
    check_reset("reset mid-access");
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
    if (low_edge < 2 || low_edge > 3) fail($sformatf("BUSY fell %0d edges after a release at an edge, want 2 or 3", low_edge));
    repeat (8) @(posedge clk);
    #0.25 cen = 1'b0;
    repeat (8) @(posedge clk);

    if (stopped_changes != 0) fail($sformatf("%0d output changes while the clock was stopped", stopped_changes));

    $display("sequencer_tb: %0d checks, %0d reads, %0d writes, %0d sleeps, %0d requests ignored while busy, %0d errors",
             checks, reads, writes, sleeps, ignored, errors);
    if (errors != 0 || reads < 30 || writes < 30 || sleeps < 20 || ignored < 10)
      $display("FAIL");
    else
      $display("PASS");
    $finish;
  end

endmodule
