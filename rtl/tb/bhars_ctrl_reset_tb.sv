// BHARS controller reset test
`timescale 1ns / 100fs

// Latch gate net, inside its own module in the RTL
`ifdef GATE_NETLIST
`define LATCH_GATE dut.open
`else
`define LATCH_GATE dut.u_open.open
`endif

module bhars_ctrl_reset_tb;

  // Run settings, overridden by plusargs
  integer seed = 1;
  integer max_reports = 20;
  integer progress_every = 2048;

  localparam real PERIOD = 20.0;
  localparam real HALF = PERIOD / 2.0;
  localparam integer LATCH_BITS = 13;
  localparam integer STATES = 1 << LATCH_BITS;
  localparam integer OUTPUT_BITS = 19;
  localparam integer REPLICA_MIN_PS = 200;
  localparam integer REPLICA_MAX_PS = 4000;
  localparam real SETTLE = 0.0005;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       we = 1'b0;
  logic       speed = 1'b0;
  logic [5:0] addr = 6'd0;
  logic [3:0] din = 4'd0;
  logic       rwl;
  logic       rwwl;

  wire [3:0] row;
  wire [1:0] col;
  wire       wl_en;
  wire       wwl_en;
  wire       pre_n;
  wire       rd;
  wire       speed_q;
  wire [3:0] din_q;
  wire [3:0] din_qn;

  bhars_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .we(we), .speed(speed), .addr(addr),
    .din(din), .rwl(rwl), .rwwl(rwwl), .row(row), .col(col), .wl_en(wl_en),
    .wwl_en(wwl_en), .pre_n(pre_n), .rd(rd), .speed_q(speed_q),
    .din_q(din_q), .din_qn(din_qn)
  );

  wire [OUTPUT_BITS-1:0] outputs = {row, col, wl_en, wwl_en, pre_n, rd, speed_q, din_q, din_qn};

  integer random_state;

  function automatic integer pick(input integer low, input integer high);
    pick = low + ($unsigned($random(random_state)) % (high - low + 1));
  endfunction

  // Replica word line far ends, as in the random bench
  realtime rwl_due = 0.0;
  realtime rwwl_due = 0.0;

  always begin : replica_wl
    realtime delay;
    delay = pick(REPLICA_MIN_PS, REPLICA_MAX_PS) / 1000.0;
    if ($realtime + delay <= rwl_due)
      delay = rwl_due - $realtime + 0.001;
    rwl_due = $realtime + delay;
    rwl <= #(delay) wl_en;
    @(wl_en);
  end

  always begin : replica_wwl
    realtime delay;
    delay = pick(REPLICA_MIN_PS, REPLICA_MAX_PS) / 1000.0;
    if ($realtime + delay <= rwwl_due)
      delay = rwwl_due - $realtime + 0.001;
    rwwl_due = $realtime + delay;
    rwwl <= #(delay) wwl_en;
    @(wwl_en);
  end

  // Output bits unknown in either sample
  function automatic integer count_unknown(input logic [OUTPUT_BITS-1:0] first,
                                           input logic [OUTPUT_BITS-1:0] second);
    integer bit_index;
    count_unknown = 0;
    for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index = bit_index + 1)
      if ((first[bit_index] !== 1'b0 && first[bit_index] !== 1'b1) ||
          (second[bit_index] !== 1'b0 && second[bit_index] !== 1'b1))
        count_unknown = count_unknown + 1;
  endfunction

  task automatic wait_ps(input integer picoseconds);
    #(picoseconds / 1000.0);
  endtask

  task automatic half_cycle();
    #(HALF);
    clk = ~clk;
  endtask

  // Latch bits in the order en, we, speed, addr, din
  task automatic drive_state(input logic [LATCH_BITS-1:0] state);
    {en, we, speed, addr, din} = state;
  endtask

  // Force from a process of its own, because Icarus refuses a force on the
  // RTL's latch gate from inside a task.
  localparam integer GATE_FREE = 0;
  localparam integer GATE_OPEN = 1;
  localparam integer GATE_CLOSED = 2;
  integer gate_command = GATE_FREE;

  always @(gate_command)
    case (gate_command)
      GATE_OPEN:   force `LATCH_GATE = 1'b1;
      GATE_CLOSED: force `LATCH_GATE = 1'b0;
      default:     release `LATCH_GATE;
    endcase

  // Load a power-up state into the input latches
  // The latch gate is forced open with the state on the inputs, then forced
  // closed and released with clk high, so the state survives until the
  // controller itself opens the latches.
  integer load_errors = 0;

  task automatic power_up(input integer index);
    logic [LATCH_BITS-1:0] state;
    state = index;
    clk = 1'b1;
    rst_n = 1'b1;
    gate_command = GATE_OPEN;
    drive_state(state);
    rwl = 1'b0;
    rwwl = 1'b0;
    #1.0;
    gate_command = GATE_CLOSED;
    #1.0;
    en = 1'b0;
    we = pick(0, 1);
    speed = pick(0, 1);
    addr = pick(0, 63);
    din = pick(0, 15);
    gate_command = GATE_FREE;
    #(SETTLE);
    if (row !== state[9:6] || col !== state[5:4] || din_q !== state[3:0] ||
        speed_q !== state[10] || wl_en !== state[12] || wwl_en !== (state[12] & state[11]) ||
        rd !== (state[12] & ~state[11])) begin
      load_errors = load_errors + 1;
      if (load_errors <= max_reports)
        $display("LOAD %0.3f ns: state %h did not load, row=%h col=%h din_q=%h speed_q=%b wl_en=%b wwl_en=%b rd=%b",
                 $realtime, state, row, col, din_q, speed_q, wl_en, wwl_en, rd);
    end
  endtask

  // Reset with clk running, then two idle cycles
  task automatic reset_sequence(output integer unknown);
    logic [OUTPUT_BITS-1:0] high_sample;
    logic [OUTPUT_BITS-1:0] low_sample;

    // Assert reset inside the first high phase
    fork
      begin
        wait_ps(pick(500, 9000));
        rst_n = 1'b0;
      end
      half_cycle();
    join

    // Hold it for two cycles and release it in a low phase
    repeat (4) half_cycle();
    fork
      begin
        wait_ps(pick(1000, 8000));
        rst_n = 1'b1;
      end
      half_cycle();
    join
    half_cycle();

    // Two idle cycles, sampled in the last one
    repeat (3) half_cycle();
    #(HALF / 2.0);
    high_sample = outputs;
    #(HALF / 2.0);
    clk = 1'b0;
    #(HALF - 0.5);
    low_sample = outputs;
    #0.5;
    unknown = count_unknown(high_sample, low_sample);
  endtask

  integer total = 0;
  integer unknown_states = 0;

  initial begin : main
    integer index;
    integer unknown;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("reports=%d", max_reports)) max_reports = 20;
    random_state = seed;
    $display("reset: seed %0d, all-unknown start and %0d power-up states of %0d latch bits",
             seed, STATES, LATCH_BITS);

    // All unknown: latches and replica lines as simulation starts
    speed = pick(0, 1);
    addr = pick(0, 63);
    din = pick(0, 15);
    reset_sequence(unknown);
    total = total + unknown;
    if (unknown > 0) begin
      unknown_states = unknown_states + 1;
      $display("UNKNOWN all-unknown start: %0d outputs, %b", unknown, outputs);
    end

    // Every 0/1 power-up state
    for (index = 0; index < STATES; index = index + 1) begin
      #(PERIOD);
      power_up(index);
      reset_sequence(unknown);
      total = total + unknown;
      if (unknown > 0) begin
        unknown_states = unknown_states + 1;
        if (unknown_states <= max_reports)
          $display("UNKNOWN state %h: %0d outputs, %b", index[LATCH_BITS-1:0], unknown, outputs);
      end
      if ((index + 1) % progress_every == 0)
        $display("progress: %0d of %0d states, %0d unknown outputs", index + 1, STATES, total);
    end

    if (load_errors > 0)
      $fatal(1, "reset: %0d power-up states did not load", load_errors);
    $display("result: states %0d, unknown outputs %0d in %0d states", STATES + 1, total, unknown_states);
    $finish;
  end

endmodule
