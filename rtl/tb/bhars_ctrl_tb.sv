// BHARS controller random bench
`timescale 1ns / 100fs

module bhars_ctrl_tb;

  // Run settings, overridden by plusargs
  integer seed = 1;
  integer cycles = 20000;
  integer max_reports = 20;
  integer progress_every = 5000;

  // Clock and input windows, ns
  localparam real PERIOD = 20.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real SETUP = 1.0;
  localparam real HOLD = 1.0;

  // Replica far-end delay range, ps
  localparam integer REPLICA_MIN_PS = 200;
  localparam integer REPLICA_MAX_PS = 4000;

  // Settle time before a comparison, ns
  // Every driven edge lies on a whole picosecond, so half a picosecond
  // later no edge can coincide with a comparison.
  localparam real SETTLE = 0.0005;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       we = 1'b0;
  logic       speed = 1'b1;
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

  // Random streams
  integer stimulus_state;
  integer delay_state;

  function automatic integer pick_stimulus(input integer low, input integer high);
    pick_stimulus = low + ($unsigned($random(stimulus_state)) % (high - low + 1));
  endfunction

  function automatic integer pick_delay(input integer low, input integer high);
    pick_delay = low + ($unsigned($random(delay_state)) % (high - low + 1));
  endfunction

  // Failure bookkeeping
  localparam integer CHECKS = 12;
  localparam integer PRECHARGE_BEFORE_WL = 0;
  localparam integer WL_LOW_BEFORE_PRECHARGE = 1;
  localparam integer PRECHARGE_OVERLAP = 2;
  localparam integer DATA_UNDER_WWL = 3;
  localparam integer WL_GLITCH = 4;
  localparam integer ROW_UNDER_WWL = 5;
  localparam integer LATCH_CAPTURE = 6;
  localparam integer LATCH_CLOSED = 7;
  localparam integer LATCH_OPEN = 8;
  localparam integer RD_STABLE = 9;
  localparam integer MODEL = 10;
  localparam integer CYCLE_TIME = 11;

  integer failures = 0;
  integer reads = 0;
  integer writes = 0;
  integer idles = 0;
  integer speed_changes = 0;
  integer resets = 0;
  integer input_moves = 0;
  integer check_failures [0:CHECKS-1];
  integer check_runs [0:CHECKS-1];
  logic armed = 1'b0;

  function automatic string check_name(input integer check);
    case (check)
      PRECHARGE_BEFORE_WL:     check_name = "precharge_before_wl";
      WL_LOW_BEFORE_PRECHARGE: check_name = "wl_low_before_precharge";
      PRECHARGE_OVERLAP:       check_name = "precharge_overlap";
      DATA_UNDER_WWL:          check_name = "data_under_wwl";
      WL_GLITCH:               check_name = "wl_glitch";
      ROW_UNDER_WWL:           check_name = "row_under_wwl";
      LATCH_CAPTURE:           check_name = "latch_capture";
      LATCH_CLOSED:            check_name = "latch_closed";
      LATCH_OPEN:              check_name = "latch_open";
      RD_STABLE:               check_name = "rd_stable";
      MODEL:                   check_name = "model";
      CYCLE_TIME:              check_name = "cycle_time";
      default:                 check_name = "unknown";
    endcase
  endfunction

  function automatic string state_text();
    state_text = $sformatf(
      "clk=%b rst_n=%b en=%b we=%b pre_n=%b wl_en=%b wwl_en=%b rwl=%b rwwl=%b rd=%b row=%h col=%h din_q=%h din_qn=%h speed_q=%b",
      clk, rst_n, en, we, pre_n, wl_en, wwl_en, rwl, rwwl, rd, row, col, din_q, din_qn, speed_q);
  endfunction

  task automatic check(input integer which, input logic passed, input string detail);
    if (armed) begin
      check_runs[which] = check_runs[which] + 1;
      if (passed !== 1'b1) begin
        failures = failures + 1;
        check_failures[which] = check_failures[which] + 1;
        if (failures <= max_reports)
          $display("FAIL %0.3f ns %s: %s", $realtime, check_name(which), detail);
      end
    end
  endtask

  // Replica word line far ends
  // Each edge lands no earlier than the one before, so a short pulse keeps
  // its order at the far end whatever delays are drawn.
  realtime rwl_due = 0.0;
  realtime rwwl_due = 0.0;

  always begin : replica_wl
    realtime delay;
    delay = pick_delay(REPLICA_MIN_PS, REPLICA_MAX_PS) / 1000.0;
    if ($realtime + delay <= rwl_due)
      delay = rwl_due - $realtime + 0.001;
    rwl_due = $realtime + delay;
    rwl <= #(delay) wl_en;
    @(wl_en);
  end

  always begin : replica_wwl
    realtime delay;
    delay = pick_delay(REPLICA_MIN_PS, REPLICA_MAX_PS) / 1000.0;
    if ($realtime + delay <= rwwl_due)
      delay = rwwl_due - $realtime + 0.001;
    rwwl_due = $realtime + delay;
    rwwl <= #(delay) wwl_en;
    @(wwl_en);
  end

  // Reference model of the sequencing
  // PRECHARGE: pre_n low, latches open while clk is low. ACCESS: pre_n and
  // wl_en high, wwl_en in a write. RECOVER: wl_en low, pre_n still high until
  // both replica far ends are low.
  localparam integer PRECHARGE = 0;
  localparam integer ACCESS = 1;
  localparam integer RECOVER = 2;

  integer     phase = PRECHARGE;
  logic       model_en = 1'b0;
  logic       model_we;
  logic       model_speed;
  logic [5:0] model_addr;
  logic [3:0] model_din;

  task automatic model_step();
    repeat (3) begin
      case (phase)
        PRECHARGE: if (clk === 1'b1 && model_en === 1'b1) phase = ACCESS;
        ACCESS:    if (clk !== 1'b1 || model_en !== 1'b1) phase = RECOVER;
        RECOVER:   if (rwl === 1'b0 && rwwl === 1'b0) phase = PRECHARGE;
        default:   phase = PRECHARGE;
      endcase
      if (clk === 1'b0 && phase == PRECHARGE) begin
        model_en = en;
        model_we = we;
        model_speed = speed;
        model_addr = addr;
        model_din = din;
      end
      if (rst_n === 1'b0)
        model_en = 1'b0;
    end
  endtask

  // Flag clk rising before the last access has recovered
  always @(posedge clk)
    check(CYCLE_TIME, phase != RECOVER,
          $sformatf("clk rose with a replica line still high; %s", state_text()));

  always @(clk, rst_n, rwl, rwwl, en, we, speed, addr, din)
    model_step();

  // Compare with the model once every event has settled
  integer event_count = 0;
  integer compare_tick = 0;

  always @(clk, rst_n, rwl, rwwl, en, we, speed, addr, din, row, col, wl_en,
           wwl_en, pre_n, rd, speed_q, din_q, din_qn) begin
    event_count = event_count + 1;
    compare_tick <= #(SETTLE) event_count;
  end

  always @(compare_tick) begin : compare
    logic [3:0] expect_row;
    logic [1:0] expect_col;
    logic       expect_pre_n;
    logic       expect_wl_en;
    logic       expect_wwl_en;
    logic       expect_rd;
    expect_row = model_addr[5:2];
    expect_col = model_addr[1:0];
    expect_pre_n = phase != PRECHARGE;
    expect_wl_en = phase == ACCESS;
    expect_wwl_en = phase == ACCESS && model_we === 1'b1;
    expect_rd = model_en & ~model_we;
    check(MODEL,
          row === expect_row && col === expect_col && pre_n === expect_pre_n &&
          wl_en === expect_wl_en && wwl_en === expect_wwl_en && rd === expect_rd &&
          speed_q === model_speed && din_q === model_din && din_qn === ~model_din,
          $sformatf("expected pre_n=%b wl_en=%b wwl_en=%b rd=%b row=%h col=%h din_q=%h speed_q=%b; got %s",
                    expect_pre_n, expect_wl_en, expect_wwl_en, expect_rd, expect_row,
                    expect_col, model_din, model_speed, state_text()));
    check(PRECHARGE_OVERLAP,
          !(pre_n === 1'b0 && (wl_en !== 1'b0 || wwl_en !== 1'b0 || rwl !== 1'b0 || rwwl !== 1'b0)),
          $sformatf("precharge on with a word line up; %s", state_text()));
  end

  // Bitline precharged before WL rises
  logic precharged = 1'b0;

  always @(negedge pre_n)
    precharged = 1'b1;

  always @(posedge wl_en) begin
    check(PRECHARGE_BEFORE_WL, pre_n === 1'b1 && precharged,
          $sformatf("wl_en rose, precharged since last WL %b; %s", precharged, state_text()));
    precharged = 1'b0;
  end

  // WL and WWL low at the far end before precharge starts
  always @(negedge pre_n)
    check(WL_LOW_BEFORE_PRECHARGE,
          rwl === 1'b0 && rwwl === 1'b0 && wl_en === 1'b0 && wwl_en === 1'b0,
          $sformatf("pre_n fell; %s", state_text()));

  // Write data and column held under WWL
  always @(din_q, din_qn, col)
    check(DATA_UNDER_WWL, wwl_en === 1'b0 && rwwl === 1'b0,
          $sformatf("din_q, din_qn or col moved; %s", state_text()));

  // Row held under WWL
  always @(row)
    check(ROW_UNDER_WWL, wwl_en === 1'b0 && rwwl === 1'b0,
          $sformatf("row moved; %s", state_text()));

  // No WL glitch
  // A second wl_en edge in one time step is a zero-width glitch.
  realtime last_wl_edge = -1.0;

  always @(wl_en) begin
    check(WL_GLITCH, $realtime != last_wl_edge,
          $sformatf("wl_en moved twice at one time; %s", state_text()));
    last_wl_edge = $realtime;
    if (wl_en === 1'b1)
      check(WL_GLITCH, wwl_en === 1'b0 && rwwl === 1'b0,
            $sformatf("wl_en rose under WWL; %s", state_text()));
    else
      check(WL_GLITCH, clk === 1'b0 || rst_n === 1'b0,
            $sformatf("wl_en fell with clk high; %s", state_text()));
  end

  // Inputs taken as they were at clk rising
  always @(posedge clk) begin : capture
    logic       was_open;
    logic       sample_en;
    logic       sample_we;
    logic       sample_speed;
    logic [5:0] sample_addr;
    logic [3:0] sample_din;
    was_open = phase == PRECHARGE || phase == ACCESS;
    sample_en = en & rst_n;
    sample_we = we;
    sample_speed = speed;
    sample_addr = addr;
    sample_din = din;
    #(SETTLE);
    if (armed && sample_en === 1'b1) begin
      if (sample_we === 1'b1)
        writes = writes + 1;
      else
        reads = reads + 1;
    end
    if (was_open && rst_n === 1'b1)
      check(LATCH_CAPTURE,
            row === sample_addr[5:2] && col === sample_addr[1:0] &&
            din_q === sample_din && din_qn === ~sample_din && speed_q === sample_speed &&
            rd === (sample_en & ~sample_we) && wl_en === sample_en &&
            wwl_en === (sample_en & sample_we),
            $sformatf("inputs at clk rise en=%b we=%b addr=%h din=%h speed=%b; %s",
                      sample_en, sample_we, sample_addr, sample_din, sample_speed, state_text()));
  end

  // Latched outputs still while the latches are closed
  always @(row, col, din_q, din_qn, speed_q)
    check(LATCH_CLOSED, clk === 1'b0 && pre_n === 1'b0,
          $sformatf("latched output moved while closed; %s", state_text()));

  always @(rd)
    check(LATCH_CLOSED, (clk === 1'b0 && pre_n === 1'b0) || rst_n === 1'b0,
          $sformatf("rd moved while closed; %s", state_text()));

  // Latches open when precharge starts, or at clk falling in an idle cycle
  always @(negedge pre_n, negedge clk)
    if (clk === 1'b0 && pre_n === 1'b0) begin
      #(SETTLE);
      check(LATCH_OPEN,
            row === addr[5:2] && col === addr[1:0] && din_q === din &&
            speed_q === speed && rd === (en & rst_n & ~we),
            $sformatf("inputs en=%b we=%b addr=%h din=%h speed=%b; %s",
                      en, we, addr, din, speed, state_text()));
    end

  // Read flag stable from wl_en rising to rwl low
  logic in_access = 1'b0;
  logic reset_in_access = 1'b0;
  logic rd_moved = 1'b0;
  logic rd_start;

  always @(posedge wl_en) begin
    in_access = 1'b1;
    reset_in_access = 1'b0;
    rd_moved = 1'b0;
    rd_start = rd;
  end

  always @(negedge rwl)
    if (in_access && wl_en === 1'b0) begin
      in_access = 1'b0;
      if (!reset_in_access)
        check(RD_STABLE, !rd_moved && rd === rd_start,
              $sformatf("rd moved during the access, rd at wl_en rising %b; %s", rd_start, state_text()));
    end

  always @(negedge rst_n)
    if (in_access)
      reset_in_access = 1'b1;

  always @(rd)
    if (in_access)
      rd_moved = 1'b1;

  // Stimulus
  integer reset_left = 0;

  task automatic wait_until(input realtime when);
    if (when > $realtime)
      #(when - $realtime);
  endtask

  task automatic scramble_inputs(input logic move_speed);
    en = pick_stimulus(0, 1);
    we = pick_stimulus(0, 1);
    addr = pick_stimulus(0, 63);
    din = pick_stimulus(0, 15);
    if (move_speed)
      speed = pick_stimulus(0, 1);
    input_moves = input_moves + 1;
  endtask

  // One cycle's input traffic, from hold after clk rising to setup before the next
  task automatic drive_cycle(input integer cycle);
    integer    operation;
    integer    moves;
    integer    move;
    logic      idle;
    realtime   start;
    realtime   stop;
    realtime   times [0:3];
    realtime   swap;
    integer    first;
    integer    second;

    // Choose the next access
    operation = pick_stimulus(0, 99);
    idle = operation >= 70;
    start = cycle * PERIOD + HALF + HOLD;
    stop = (cycle + 1) * PERIOD + HALF - SETUP;

    // Draw sorted move times
    moves = pick_stimulus(1, 4);
    for (move = 0; move < moves; move = move + 1)
      times[move] = start + pick_stimulus(0, $rtoi((stop - start) * 1000.0)) / 1000.0;
    for (first = 0; first < moves; first = first + 1)
      for (second = first + 1; second < moves; second = second + 1)
        if (times[second] < times[first]) begin
          swap = times[first];
          times[first] = times[second];
          times[second] = swap;
        end

    // Move the inputs, the last move sets the access
    for (move = 0; move < moves; move = move + 1) begin
      wait_until(times[move]);
      scramble_inputs(idle);
      if (move == moves - 1) begin
        if (idle) begin
          en = 1'b0;
          idles = idles + 1;
        end else begin
          en = 1'b1;
          we = operation < 35;
        end
      end
    end

    // Reset now and then, asserted and released with clk low
    if (reset_left == 0 && operation >= 95) begin
      wait_until((cycle + 1) * PERIOD + pick_stimulus(100, $rtoi((HALF - SETUP) * 1000.0) - 100) / 1000.0);
      rst_n = 1'b0;
      resets = resets + 1;
      reset_left = pick_stimulus(1, 3);
    end else if (reset_left > 0) begin
      reset_left = reset_left - 1;
      if (reset_left == 0) begin
        wait_until((cycle + 1) * PERIOD + pick_stimulus(100, $rtoi((HALF - SETUP) * 1000.0) - 100) / 1000.0);
        rst_n = 1'b1;
      end
    end
  endtask

  // Count speed changes as the controller sees them
  logic last_speed_q;

  always @(speed_q)
    if (armed && last_speed_q !== speed_q && last_speed_q !== 1'bx)
      speed_changes = speed_changes + 1;

  always @(speed_q)
    last_speed_q = speed_q;

  // Clock
  initial
    forever #(HALF) clk = ~clk;

  initial begin : main
    integer check;
    integer cycle;

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20000;
    if (!$value$plusargs("reports=%d", max_reports)) max_reports = 20;
    stimulus_state = seed;
    delay_state = seed * 7919 + 13;
    for (check = 0; check < CHECKS; check = check + 1) begin
      check_failures[check] = 0;
      check_runs[check] = 0;
    end
    $display("bench: seed %0d, %0d cycles of %0.1f ns, replica delays %0d to %0d ps",
             seed, cycles, PERIOD, REPLICA_MIN_PS, REPLICA_MAX_PS);

    // Reset over the first two cycles
    rst_n = 1'b0;
    addr = pick_stimulus(0, 63);
    din = pick_stimulus(0, 15);
    #(2 * PERIOD + 3.0);
    rst_n = 1'b1;
    #(HALF / 2.0);
    armed = 1'b1;

    // Random traffic
    for (cycle = 2; cycle < cycles + 2; cycle = cycle + 1) begin
      drive_cycle(cycle);
      if ((cycle - 1) % progress_every == 0)
        $display("progress: %0d of %0d cycles, %0d failures", cycle - 1, cycles, failures);
    end
    wait_until((cycles + 3) * PERIOD);

    // Summary
    for (check = 0; check < CHECKS; check = check + 1)
      $display("check %s: %0d runs, %0d failures", check_name(check), check_runs[check], check_failures[check]);
    $display("stimulus: %0d reads, %0d writes, %0d idle cycles, %0d speed changes, %0d resets, %0d input moves",
             reads, writes, idles, speed_changes, resets, input_moves);
    if (reads == 0 || writes == 0 || idles == 0 || speed_changes == 0 || resets == 0)
      $fatal(1, "bench: a kind of stimulus never ran");
    $display("result: seed %0d, %0d cycles, failures %0d", seed, cycles, failures);
    $finish;
  end

endmodule
