`timescale 1ns / 1ps

module doolatch_sequencer #(
  parameter int SETUP_CYCLES    = 1,  // capture to wordline on
  parameter int SENSE_CYCLES    = 1,  // read: wordline on to sense enable
  parameter int HOLD_CYCLES     = 1,  // read: sense enable to close
  parameter int CLAMP_CYCLES    = 1,  // write: wordline, assist and column select on to column release and write enable
  parameter int ASSIST_CYCLES   = 1,  // write: write enable to end of assist
  parameter int RECOVERY_CYCLES = 1,  // write: end of assist to wordline off
  parameter int RELEASE_CYCLES  = 1,  // write: wordline off to column release
  parameter int WAKE_CYCLES     = 2   // wake edge to busy low
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cen,
  input  logic       wen,
  input  logic       sleep,
  input  logic [5:0] a,
  input  logic [3:0] d,
  output logic       busy,
  output logic [3:0] row,
  output logic       wlen,
  output logic [3:0] eq,
  output logic [3:0] csel,
  output logic       we,
  output logic       wa,
  output logic       sae,
  output logic       sleep_n,
  output logic [3:0] data
);

  // edges after the capture edge
  localparam int READ_SENSE   = SETUP_CYCLES + SENSE_CYCLES;
  localparam int READ_END     = READ_SENSE + HOLD_CYCLES;
  localparam int WRITE_DRIVE  = SETUP_CYCLES + CLAMP_CYCLES;
  localparam int WRITE_ASSIST = WRITE_DRIVE + ASSIST_CYCLES;
  localparam int WRITE_CLOSE  = WRITE_ASSIST + RECOVERY_CYCLES;
  localparam int WRITE_END    = WRITE_CLOSE + RELEASE_CYCLES;

  logic clock;
  logic reset_n;
  logic gated_clock;
  logic capture_clock;

  // clock tree
  // A root and a leaf buffer, the depth of the tree that the flow builds for
  // the layout (a root and leaves, flow/seqflow/clock_tree.tcl), which removes
  // both and puts its own in their place. The clock gate hangs on the root, as
  // in that tree.
  logic clock_root;
  doolatch_tree_buffer #(.DRIVE(16)) clock_root_buffer (.in(clk), .out(clock_root));
  doolatch_tree_buffer #(.DRIVE(16)) clock_leaf_buffer (.in(clock_root), .out(clock));

  // reset synchroniser
  logic [1:0] reset_sync;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  doolatch_tree_buffer reset_buffer (.in(reset_sync[1]), .out(reset_n));

  // one-hot phase state
  // A read or write token enters its chain at the capture edge and moves one
  // place per edge, so the chain also records WEN for the whole access. The
  // token vectors put the request of the capture edge in front of each chain.
  // SLEEP is looked at only on an idle edge, and a request on that edge wins.
  // A write turns idle one edge before its end, so that the edge that closes
  // its column also takes the next request. The wake token joins the write
  // chain WAKE_CYCLES places before that, past every set term, so that it only
  // clears windows that are already closed and then returns the state to idle.
  // CEN, SLEEP and A arrive half a cycle before the edge that samples them.
  // The idle term takes CEN and SLEEP through no_request, and the sleep terms
  // through one OAI whose other inputs are registers. The access's end
  // tokens, which leave their registers late at ss and -40 C, join the idle
  // term at its last gate.
  // The EQ outputs take the sleep term from two copies of their own,
  // clamp_awake, each built from held, a copy of BUSY's state read at a
  // register's inverted output, so that each term drives two EQ bits and the
  // term that sets the sleep state keeps its fan-out at two.
  localparam int WAKE_ENTRY = WRITE_END - 1 - WAKE_CYCLES;

  if (WAKE_CYCLES < 1 || WAKE_ENTRY < WRITE_DRIVE)
    $error("WAKE_CYCLES must be 1 to ASSIST_CYCLES + RECOVERY_CYCLES + RELEASE_CYCLES - 1");

  logic                 idle;
  logic                 ready;
  logic                 select_ready;
  logic                 asleep;
  logic [READ_END-1:0]  read_phase;
  logic [WRITE_END-1:0] write_phase;
  logic [READ_END:0]    read_token;
  logic [WRITE_END:0]   write_token;
  logic                 accept;
  logic                 wake;
  logic                 idle_next;
  logic                 asleep_next;
  logic [1:0]           held;
  logic [1:0]           held_q;
  (* keep *) logic      enter_ready;
  (* keep *) logic      awake_next;
  (* keep *) logic [1:0] clamp_enter;
  (* keep *) logic [1:0] clamp_awake;
  (* keep *) logic      no_request;
  (* keep *) logic      idle_stay;
  (* keep *) logic      idle_end;

  assign accept      = ready & cen;
  assign read_token  = {read_phase, accept & ~wen};
  assign write_token = {write_phase, accept & wen};
  assign enter_ready = ready & ~cen;
  assign awake_next  = ~(sleep & (asleep | enter_ready));
  assign clamp_enter = ~(held | {2{cen}});
  assign clamp_awake = ~({2{sleep}} & ({2{asleep}} | clamp_enter));
  assign asleep_next = ~awake_next;
  assign wake        = asleep & ~sleep;
  assign no_request  = ~(cen | sleep);
  assign idle_stay   = idle & (~ready | no_request);
  assign idle_end    = read_phase[READ_END-1] | write_phase[WRITE_END-2];
  assign idle_next   = idle_stay | idle_end;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      idle        <= 1'b1;
      ready       <= 1'b0;
      select_ready <= 1'b0;
      busy        <= 1'b1;
      asleep      <= 1'b0;
      read_phase  <= '0;
      write_phase <= '0;
    end else begin
      idle        <= idle_next;
      ready       <= idle_next;
      select_ready <= idle_next;
      busy        <= ~idle_next;
      asleep      <= asleep_next;
      read_phase  <= read_token[READ_END-1:0];
      write_phase <= write_token[WRITE_END-1:0] | (WRITE_END'(wake) << WAKE_ENTRY);
    end

  // two copies of BUSY's state for the EQ outputs' sleep terms, two EQ bits each
  for (genvar copy = 0; copy < 2; copy++) begin : held_copy
    doolatch_inverted_register held_register (.clock(clock), .reset_n(reset_n), .d(idle_next),
                                              .q(held_q[copy]), .q_n(held[copy]));
  end

  // capture bank
  // The bank is clocked only on an accepted request, so it needs no hold mux.
  doolatch_clock_gate capture_gate (.clock(clock_root), .enable(accept), .gated_clock(gated_clock));
  doolatch_tree_buffer capture_buffer (.in(gated_clock), .out(capture_clock));

  always_ff @(posedge capture_clock or negedge reset_n)
    if (!reset_n) begin
      row  <= '0;
      data <= '0;
    end else begin
      row  <= a[5:2];
      data <= d;
    end

  // column select
  // The column window opens one edge after the capture, and the gated clock
  // reaches the bank too late for that edge at the slow corner, so the select
  // is registered on the main clock. With one setup cycle the window's start
  // register is decoded: each bit takes the request and its column on the
  // capture edge, through a NAND of CEN with a copy of ready and a gate of
  // A[1:0], joined by one NOR, and the column copy holds the select from
  // there. A longer setup keeps the decoded select in a register with a hold
  // mux enabled by that copy of ready, which is set a whole cycle ahead.
  (* keep *) logic       select_accept_n;
  (* keep *) logic [3:0] column_address_n;
  logic [3:0] column_start_next;

  assign select_accept_n = ~(select_ready & cen);

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : column_decode
    assign column_address_n[bit_index] = a[1:0] != 2'(bit_index);
  end

  if (SETUP_CYCLES == 1) begin : start_decoded
    assign column_start_next = ~({4{select_accept_n}} | column_address_n);
  end else begin : start_held
    logic [3:0] select;

    always_ff @(posedge clock or negedge reset_n)
      if (!reset_n)
        select <= '0;
      else if (select_ready)
        select <= ~column_address_n;

    assign column_start_next = {4{read_token[SETUP_CYCLES-1] | write_token[SETUP_CYCLES-1]}} & select;
  end

  // output windows
  // Each windowed output is set by the phase token one edge before its
  // window and then holds its own value until the token of its last edge
  // ends it. Where reads and writes end a window on different tokens, the two
  // are merged into a close register one edge earlier. Every output
  // register's input is then two gates deep, which the 1 ns cycle needs at ss
  // and -40 C. The copy registers carry the held value, so the output
  // registers drive only their ports.
  // The column window has its own start register and an active-low keep
  // register, so that column_off is one AOI of registers and EQ can take the
  // sleep terms in its second gate. A write selects its column with the
  // wordline and keeps its clamp on for CLAMP_CYCLES more, while its token
  // is in the first places of the write chain, so EQ needs no register of
  // its own for that window.
  (* keep *) logic       wordline_set;
  (* keep *) logic [3:0] column_off;
  logic       clamp_hold;
  logic       wordline_close;
  logic [3:0] column_start;
  logic       column_keep;
  logic       wordline_copy, sense_copy, write_copy, assist_copy;
  logic [3:0] column_copy;
  logic       wordline_next, sense_next, write_next, assist_next;

  assign wordline_set = read_phase[SETUP_CYCLES-1] | write_phase[SETUP_CYCLES-1];

  assign wordline_next = wordline_set | (wordline_copy & ~wordline_close);
  assign sense_next    = read_phase[READ_SENSE-1] | (sense_copy & ~read_phase[READ_END-1]);
  assign write_next    = write_phase[WRITE_DRIVE-1] | (write_copy & ~write_phase[WRITE_END-1]);
  assign assist_next   = write_phase[SETUP_CYCLES-1] | (assist_copy & ~write_phase[WRITE_ASSIST-1]);
  assign column_off    = ~(column_start | (column_copy & {4{column_keep}}));

  if (CLAMP_CYCLES == 0) begin : clamp_with_select
    assign clamp_hold = 1'b0;
  end else begin : clamp_window
    assign clamp_hold = |write_phase[WRITE_DRIVE-2:SETUP_CYCLES-1];
  end

  // column_keep resets low, so that it needs no inverted register. The copies
  // that it gates are cleared by reset as well.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      wordline_close <= 1'b0;
      column_start   <= 4'b0000;
      column_keep    <= 1'b0;
      wordline_copy  <= 1'b0;
      sense_copy     <= 1'b0;
      write_copy     <= 1'b0;
      assist_copy    <= 1'b0;
      column_copy    <= 4'b0000;
    end else begin
      wordline_close <= read_phase[READ_END-2] | write_phase[WRITE_CLOSE-2];
      column_start   <= column_start_next;
      column_keep    <= ~(read_phase[READ_END-2] | write_phase[WRITE_END-2]);
      wordline_copy  <= wordline_next;
      sense_copy     <= sense_next;
      write_copy     <= write_next;
      assist_copy    <= assist_next;
      column_copy    <= ~column_off;
    end

  // registered outputs
  // No access is in flight on the edges that enter or leave sleep, so the
  // sleep terms of EQ never meet an open column.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      wlen    <= 1'b0;
      sae     <= 1'b0;
      we      <= 1'b0;
      wa      <= 1'b0;
      csel    <= 4'b0000;
      eq      <= 4'b1111;
      sleep_n <= 1'b1;
    end else begin
      wlen    <= wordline_next;
      sae     <= sense_next;
      we      <= write_next;
      wa      <= assist_next;
      csel    <= ~column_off;
      eq      <= (column_off | {4{clamp_hold}}) & {{2{clamp_awake[1]}}, {2{clamp_awake[0]}}};
      sleep_n <= awake_next;
    end

endmodule
