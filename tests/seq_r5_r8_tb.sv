// Short directed test of the sequencer's ready alignment and grant handling.
`timescale 1ns/1ps

module seq_r5_r8_tb;

  localparam int EDGES = 2400;
  localparam int IN    = 3;
  localparam int LOOP  = 2;
  localparam int SENSE = 1;
  localparam int READY = 0;

  // Edges counted from the first rising edge after en rises, which is edge 1
  localparam int LOOP_RISE  = 4;
  localparam int PRESET     = 32;
  localparam int CALIBRATE  = 56;
  localparam int REFRESH    = 24;
  localparam int WATCHDOG   = 510;
  localparam int MCU_WAIT   = 500;
  localparam int READY_EDGE = 94;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic grant = 1'b0;
  logic rate = 1'b0;
  logic cal_in, cal_loop, cal_sense, ready;

  seq dut (
    .clk(clk), .en(en), .grant(grant), .rate(rate),
    .cal_in(cal_in), .cal_loop(cal_loop), .cal_sense(cal_sense), .ready(ready)
  );

  always #2 clk = ~clk;

  // RECORDING
  // grant_plan[k] is the grant level sampled at edge k, grant_plan[0] the
  // level during reset. trace[k] holds the outputs just after edge k.
  logic       grant_plan [0:EDGES + 1];
  logic [3:0] trace [0:EDGES];
  int         failures = 0;

  task automatic clear_plan(input logic level);
    for (int k = 0; k <= EDGES + 1; k++)
      grant_plan[k] = level;
  endtask

  task automatic run(input logic rate_level, input int edges);
    en    = 1'b0;
    rate  = rate_level;
    grant = grant_plan[0];
    repeat (4) @(posedge clk);
    #1;
    trace[0] = {cal_in, cal_loop, cal_sense, ready};
    en    = 1'b1;
    grant = grant_plan[1];
    for (int k = 1; k <= edges; k++) begin
      @(posedge clk);
      #1;
      trace[k] = {cal_in, cal_loop, cal_sense, ready};
      grant = grant_plan[k + 1];
    end
  endtask

  // First edge at or after from where the output changes to level, or -1
  function automatic int change(input int signal, input logic level, input int from, input int last);
    for (int k = (from < 1 ? 1 : from); k <= last; k++)
      if (trace[k][signal] === level && trace[k - 1][signal] !== level)
        return k;
    return -1;
  endfunction

  task automatic expect_true(input string what, input logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic expect_edge(input string what, input int got, input int want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: edge %0d, expected %0d", what, got, want);
    end
  endtask

  // START
  // Checks the start of one recorded run and returns the edge where
  // cal_loop fell.
  task automatic check_start(input string label, input int scale, input int last, output int loop_fall);
    int in_fall;
    expect_true({label, " reset state"}, trace[0] === 4'b1000);
    expect_edge({label, " cal_loop rises"}, change(LOOP, 1'b1, 1, last), LOOP_RISE);
    expect_edge({label, " cal_sense rises"}, change(SENSE, 1'b1, 1, last), LOOP_RISE + scale * PRESET);
    loop_fall = change(LOOP, 1'b0, 1, last);
    expect_edge({label, " cal_loop falls"}, loop_fall, LOOP_RISE + scale * (PRESET + CALIBRATE));
    in_fall = change(IN, 1'b0, 1, last);
    expect_edge({label, " cal_in falls"}, in_fall, loop_fall + 1);
    expect_edge({label, " cal_sense falls with cal_in"}, change(SENSE, 1'b0, 1, last), in_fall);
    expect_edge({label, " ready one cycle after cal_in"}, change(READY, 1'b1, 1, last), in_fall + 1);
  endtask

  // REFRESH
  // Checks one refresh whose cal_in rises at edge start and returns the
  // edge where cal_loop fell.
  task automatic check_refresh(input string label, input int start, input int scale, input int last, output int loop_fall);
    expect_edge({label, " cal_in rises"}, change(IN, 1'b1, start - 1, last), start);
    expect_edge({label, " ready falls with cal_in"}, change(READY, 1'b0, start - 1, last), start);
    expect_edge({label, " cal_loop rises"}, change(LOOP, 1'b1, start - 1, last), start + 1);
    expect_edge({label, " cal_sense rises"}, change(SENSE, 1'b1, start - 1, last), start + 1);
    loop_fall = change(LOOP, 1'b0, start, last);
    expect_edge({label, " cal_loop falls"}, loop_fall, start + scale * REFRESH);
    expect_edge({label, " cal_in falls"}, change(IN, 1'b0, start, last), loop_fall + 1);
    expect_edge({label, " cal_sense falls"}, change(SENSE, 1'b0, start, last), loop_fall + 1);
    expect_edge({label, " ready rises"}, change(READY, 1'b1, start, last), loop_fall + 2);
  endtask

  int loop_fall;
  int refresh_fall;
  int grant_edge;
  string label;
  int held_from [3] = '{5, 79, 85};

  initial begin
    // R5: START AT RATE 0, THEN THE WATCHDOG TWICE
    clear_plan(1'b0);
    run(1'b0, 1200);
    check_start("start", 1, 1200, loop_fall);
    expect_edge("ready edge after en", change(READY, 1'b1, 1, 1200), READY_EDGE);
    check_refresh("first watchdog", loop_fall + WATCHDOG, 1, 1200, refresh_fall);
    check_refresh("second watchdog", refresh_fall + WATCHDOG, 1, 1200, refresh_fall);

    // R8: ONE-CYCLE GRANT AT EVERY START CYCLE
    // Edge 94 is also ignored, because ready was not yet high before it.
    for (int c = 1; c <= READY_EDGE; c++) begin
      clear_plan(1'b0);
      grant_plan[c] = 1'b1;
      run(1'b0, 200);
      $sformat(label, "grant at start edge %0d", c);
      check_start(label, 1, 200, loop_fall);
      expect_edge({label, " no refresh"}, change(IN, 1'b1, READY_EDGE, 200), -1);
    end

    // R8: GRANT RAISED IN START AND HELD INTO RUN
    foreach (held_from[i]) begin
      clear_plan(1'b0);
      for (int k = held_from[i]; k <= EDGES + 1; k++)
        grant_plan[k] = 1'b1;
      run(1'b0, 200);
      $sformat(label, "grant held from edge %0d", held_from[i]);
      check_start(label, 1, 200, loop_fall);
      expect_edge({label, " no refresh"}, change(IN, 1'b1, READY_EDGE, 200), -1);
    end

    // R8: ONE-CYCLE GRANT IN RUN, ANOTHER DURING ITS REFRESH
    grant_edge = 120;
    clear_plan(1'b0);
    grant_plan[grant_edge] = 1'b1;
    grant_plan[grant_edge + 10] = 1'b1;
    run(1'b0, 800);
    check_start("granted run", 1, 800, loop_fall);
    check_refresh("granted refresh", grant_edge + 1, 1, 800, refresh_fall);
    expect_edge("one refresh only", change(IN, 1'b1, refresh_fall + 1, refresh_fall + WATCHDOG - 1), -1);
    check_refresh("watchdog after grant", refresh_fall + WATCHDOG, 1, 800, refresh_fall);

    // R16: GRANT 500 CYCLES AFTER READY RISES
    // The MCU times its 2 us from the rise of ready, so its grant must start the
    // refresh before the watchdog does.
    grant_edge = READY_EDGE + MCU_WAIT;
    clear_plan(1'b0);
    grant_plan[grant_edge] = 1'b1;
    run(1'b0, 1200);
    check_start("grant on time", 1, 1200, loop_fall);
    expect_edge("grant on time, no watchdog refresh before it", change(IN, 1'b1, READY_EDGE, grant_edge), -1);
    check_refresh("grant on time", grant_edge + 1, 1, 1200, refresh_fall);
    check_refresh("watchdog after the grant on time", refresh_fall + WATCHDOG, 1, 1200, refresh_fall);

    // R8: GRANT HIGH THROUGH RESET AND EN RISE
    clear_plan(1'b1);
    for (int k = 300; k <= EDGES + 1; k++)
      grant_plan[k] = 1'b0;
    grant_plan[400] = 1'b1;
    run(1'b0, 500);
    check_start("grant high through reset", 1, 500, loop_fall);
    expect_edge("grant high through reset, no refresh", change(IN, 1'b1, READY_EDGE, 399), -1);
    check_refresh("grant after release", 401, 1, 500, refresh_fall);

    // RATE 1
    clear_plan(1'b0);
    grant_plan[300] = 1'b1;
    run(1'b1, 1500);
    check_start("rate 1", 2, 1500, loop_fall);
    expect_edge("rate 1 start length", loop_fall - LOOP_RISE, 2 * (PRESET + CALIBRATE));
    check_refresh("rate 1 granted refresh", 301, 2, 1500, refresh_fall);
    check_refresh("rate 1 watchdog", refresh_fall + 2 * WATCHDOG, 2, 1500, refresh_fall);

    // ASYNCHRONOUS RESET
    // en falls a quarter period after an edge, in the middle of run.
    clear_plan(1'b0);
    run(1'b0, 150);
    #0.5 en = 1'b0;
    #0.2;
    expect_true("en low resets at once", {cal_in, cal_loop, cal_sense, ready} === 4'b1000);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "%0d sequencer checks failed", failures);
    $finish;
  end

endmodule
