// Self-checking bench of the sequencer against its reference model.
`timescale 1ns/1ps

module seq_bench;

  localparam int PRESET     = 32;
  localparam int CALIBRATE  = 56;
  localparam int REFRESH    = 24;
  localparam int WATCHDOG   = 510;
  localparam int LOOP_RISE  = 4;
  localparam int READY_EDGE = 94;
  localparam int MCU_WAIT   = 500;
  localparam int PLAN       = 2600;
  localparam int DESCRIBED  = 10;

  logic clk   = 1'b0;
  logic en    = 1'b0;
  logic grant = 1'b0;
  logic rate  = 1'b0;
  logic cal_in, cal_loop, cal_sense, ready;
  logic model_in, model_loop, model_sense, model_ready;

  seq dut (
    .clk(clk), .en(en), .grant(grant), .rate(rate),
    .cal_in(cal_in), .cal_loop(cal_loop), .cal_sense(cal_sense), .ready(ready)
  );

  seq_model model (
    .clk(clk), .en(en), .grant(grant), .rate(rate),
    .cal_in(model_in), .cal_loop(model_loop), .cal_sense(model_sense), .ready(model_ready)
  );

  always #2 clk = ~clk;

  // COMPARISON
  // Each sample compares all four outputs, and a sample that differs is one
  // failure. The first few of each case are described, the rest counted.
  string case_name;
  int    failures = 0;
  int    samples = 0;
  int    cases = 0;
  int    case_failures;
  int    edge_count;

  function automatic string describe(input string name, input logic got, input logic want);
    if (got === want)
      return "";
    return $sformatf(", %s is %b where the model has %b", name, got, want);
  endfunction

  task automatic compare(input string when);
    samples++;
    if ({cal_in, cal_loop, cal_sense, ready} !== {model_in, model_loop, model_sense, model_ready}) begin
      failures++;
      case_failures++;
      if (case_failures <= DESCRIBED)
        $display("MISMATCH %s, %s%s%s%s%s", case_name, when,
                 describe("cal_in", cal_in, model_in),
                 describe("cal_loop", cal_loop, model_loop),
                 describe("cal_sense", cal_sense, model_sense),
                 describe("ready", ready, model_ready));
    end
  endtask

  // ANCHORS
  // The model's own control edges are held to the specification's, so that
  // the model and the logic cannot agree on a wrong count. model_trace[k]
  // holds the model's outputs just after edge k, and model_trace[0] those
  // before en rose.
  localparam int IN    = 3;
  localparam int LOOP  = 2;
  localparam int SENSE = 1;
  localparam int READY = 0;

  logic [3:0] model_trace [0:PLAN];
  int         case_edges;

  // First edge at or after from where the model's output turns to level, or -1
  function automatic int turn(input int signal, input logic level, input int from);
    for (int k = (from < 1 ? 1 : from); k <= case_edges; k++)
      if (model_trace[k][signal] === level && model_trace[k - 1][signal] !== level)
        return k;
    return -1;
  endfunction

  task automatic expect_edge(input string what, input int got, input int want);
    if (got != want) begin
      failures++;
      $display("MODEL %s, %s at edge %0d after en rose, the specification has edge %0d",
               case_name, what, got, want);
    end
  endtask

  task automatic expect_start(input int scale, output int loop_open);
    expect_edge("cal_loop rises", turn(LOOP, 1'b1, 1), LOOP_RISE);
    expect_edge("cal_sense rises", turn(SENSE, 1'b1, 1), LOOP_RISE + scale * PRESET);
    loop_open = turn(LOOP, 1'b0, 1);
    expect_edge("cal_loop falls", loop_open, LOOP_RISE + scale * (PRESET + CALIBRATE));
    expect_edge("cal_in falls", turn(IN, 1'b0, 1), loop_open + 1);
    expect_edge("cal_sense falls", turn(SENSE, 1'b0, 1), loop_open + 1);
    expect_edge("ready rises", turn(READY, 1'b1, 1), loop_open + 2);
  endtask

  // A refresh that is the first after edge from and shows from edge start
  task automatic expect_refresh(input string which, input int from, input int start, input int scale,
                                output int loop_open);
    expect_edge({which, ", cal_in rises"}, turn(IN, 1'b1, from), start);
    expect_edge({which, ", ready falls"}, turn(READY, 1'b0, from), start);
    expect_edge({which, ", cal_loop rises"}, turn(LOOP, 1'b1, from), start + 1);
    expect_edge({which, ", cal_sense rises"}, turn(SENSE, 1'b1, from), start + 1);
    loop_open = turn(LOOP, 1'b0, start);
    expect_edge({which, ", cal_loop falls"}, loop_open, start + scale * REFRESH);
    expect_edge({which, ", cal_in falls"}, turn(IN, 1'b0, start), loop_open + 1);
    expect_edge({which, ", cal_sense falls"}, turn(SENSE, 1'b0, start + 1), loop_open + 1);
    expect_edge({which, ", ready rises"}, turn(READY, 1'b1, start), loop_open + 2);
  endtask

  // STIMULUS
  // grant_plan[k] is the grant level seen at edge k after en rises and
  // grant_plan[0] its level while en is low. rate_plan likewise, except that
  // the level of en low holds through edge 1, where the rate is read.
  logic grant_plan [0:PLAN];
  logic rate_plan  [0:PLAN];
  real  fall_delay = 0.0;

  task automatic clear_plan(input logic grant_level, input logic rate_level);
    for (int k = 0; k <= PLAN; k++) begin
      grant_plan[k] = grant_level;
      rate_plan[k]  = rate_level;
    end
  endtask

  task automatic pulse(input int at);
    grant_plan[at] = 1'b1;
  endtask

  task automatic hold_from(input int at, input logic level);
    for (int k = at; k <= PLAN; k++)
      grant_plan[k] = level;
  endtask

  task automatic tick();
    @(posedge clk);
    if (en)
      edge_count++;
    #1;
    if (en)
      compare($sformatf("at edge %0d after en rose", edge_count));
    else
      compare("at an edge with en low");
    if (en && edge_count <= PLAN)
      model_trace[edge_count] = {model_in, model_loop, model_sense, model_ready};
  endtask

  // One case from reset. en has just fallen, stays low for low_edges edges
  // (none: it rises again within the same cycle) and then runs for edges
  // edges, after which it falls again, fall_delay after the bench's step.
  task automatic run_case(input string name, input int low_edges, input int edges);
    case_name          = name;
    case_failures      = 0;
    case_edges         = edges;
    cases++;

    grant = grant_plan[0];
    rate  = rate_plan[0];
    repeat (low_edges) tick();

    #0.5;
    edge_count = 0;
    model_trace[0] = {model_in, model_loop, model_sense, model_ready};
    en    = 1'b1;
    grant = grant_plan[1];
    for (int k = 1; k <= edges; k++) begin
      tick();
      grant = grant_plan[k + 1];
      rate  = rate_plan[k + 1];
    end

    #(fall_delay);
    en = 1'b0;
    #0.2;
    compare($sformatf("just after en fell after edge %0d", edges));
    if ({model_in, model_loop, model_sense, model_ready} !== 4'b1000) begin
      failures++;
      $display("MODEL %s, the outputs are not at their reset levels just after en fell", case_name);
    end
    if (case_failures > DESCRIBED)
      $display("MISMATCH %s, %0d more mismatching samples not described", case_name,
               case_failures - DESCRIBED);
  endtask

  // RANDOM PATTERNS
  // Each stretch of en high draws its length, its rate and a grant style:
  // none, sparse pulses, a level drawn every edge, or slow toggles. The rate
  // also moves while en is high, which the sequencer must ignore.
  // The seed of $random is a static variable, because vvp crashed with an
  // automatic one.
  int seed;

  task automatic random_run(input int seed_value, input int total_edges);
    int done;
    int stretch;
    int low_edges;
    int edges;
    int style;
    int draw;
    logic level;

    seed    = seed_value;
    done    = 0;
    stretch = 0;
    while (done < total_edges) begin
      stretch++;
      low_edges = $unsigned($random(seed)) % 4;
      draw      = $unsigned($random(seed)) % 10;
      if (draw < 3)
        edges = 1 + $unsigned($random(seed)) % 120;
      else if (draw < 7)
        edges = 120 + $unsigned($random(seed)) % 800;
      else
        edges = 900 + $unsigned($random(seed)) % 1600;
      style = $unsigned($random(seed)) % 4;

      clear_plan(1'b0, $random(seed) & 1);
      level = $random(seed) & 1;
      for (int k = 0; k <= edges + 1; k++) begin
        case (style)
          0: level = 1'b0;
          1: level = ($unsigned($random(seed)) % 200) == 0;
          2: level = $random(seed) & 1;
          default: if (($unsigned($random(seed)) % 150) == 0) level = !level;
        endcase
        grant_plan[k] = level;
        if (k >= 2 && ($unsigned($random(seed)) % 300) == 0)
          rate_plan[k] = !rate_plan[k - 1];
        else if (k >= 2)
          rate_plan[k] = rate_plan[k - 1];
      end

      fall_delay = 0.1 * ($unsigned($random(seed)) % 23);
      run_case($sformatf("random seed %0d stretch %0d", seed_value, stretch), low_edges, edges);
      done += low_edges + edges;
    end
    fall_delay = 0.0;
  endtask

  // DIRECTED CASES
  int    fall_edges [22] = '{1, 2, 3, 4, 20, 35, 36, 60, 91, 92, 93, 94, 95, 300,
                              601, 602, 603, 610, 625, 626, 627, 628};
  int    fall_edges_granted [6] = '{120, 121, 122, 145, 146, 147};
  int    fall_edges_fast [12] = '{40, 100, 179, 180, 181, 182, 183, 1200, 1201, 1230, 1248, 1250};
  int    held_from [5] = '{5, 79, 85, 93, 94};
  int    granted_edge = 120;
  int    loop_open;

  initial begin
    // The first edge resets both from their unknown start, which the reset
    // test covers.
    @(posedge clk);
    #1;

    // START, RUN AND THE WATCHDOG AT RATE LOW
    clear_plan(1'b0, 1'b0);
    run_case("start and two watchdog refreshes at rate low", 2, 1200);
    expect_start(1, loop_open);
    expect_edge("ready rises", turn(READY, 1'b1, 1), READY_EDGE);
    expect_refresh("the watchdog's first refresh", READY_EDGE, loop_open + WATCHDOG, 1, loop_open);
    expect_refresh("the watchdog's second refresh", loop_open + 2, loop_open + WATCHDOG, 1, loop_open);

    // A REFRESH ON GRANT
    clear_plan(1'b0, 1'b0);
    pulse(granted_edge);
    run_case("one-cycle grant in run", 2, 800);
    expect_start(1, loop_open);
    expect_refresh("the granted refresh", READY_EDGE, granted_edge + 1, 1, loop_open);
    expect_refresh("the watchdog's refresh after it", loop_open + 2, loop_open + WATCHDOG, 1, loop_open);

    // GRANT IGNORED DURING START
    // A grant seen at the edge where ready rises is ignored too, and the
    // first that counts is seen at the edge after.
    for (int c = 1; c <= READY_EDGE + 1; c++) begin
      clear_plan(1'b0, 1'b0);
      pulse(c);
      run_case($sformatf("one-cycle grant at start edge %0d", c), 1, 140);
      expect_start(1, loop_open);
      expect_edge("the first refresh begins", turn(IN, 1'b1, READY_EDGE), c <= READY_EDGE ? -1 : c + 1);
    end

    foreach (held_from[i]) begin
      clear_plan(1'b0, 1'b0);
      hold_from(held_from[i], 1'b1);
      run_case($sformatf("grant held high from start edge %0d", held_from[i]), 1, 700);
      expect_start(1, loop_open);
      expect_refresh("the watchdog's refresh", READY_EDGE, loop_open + WATCHDOG, 1, loop_open);
    end

    // GRANT IGNORED DURING A REFRESH
    // The refresh granted at edge 120 shows from edge 121 and ready returns
    // at edge 147, where a grant is still ignored.
    for (int c = granted_edge + 1; c <= granted_edge + REFRESH + 4; c++) begin
      clear_plan(1'b0, 1'b0);
      pulse(granted_edge);
      pulse(c);
      run_case($sformatf("second grant at edge %0d, after a grant at edge %0d", c, granted_edge), 1, 260);
      expect_refresh("the granted refresh", READY_EDGE, granted_edge + 1, 1, loop_open);
      expect_edge("the next refresh begins", turn(IN, 1'b1, loop_open + 2), c <= loop_open + 2 ? -1 : c + 1);
    end

    clear_plan(1'b0, 1'b0);
    pulse(granted_edge);
    hold_from(granted_edge + 5, 1'b1);
    run_case("grant raised during a refresh and held into run", 1, 800);
    expect_refresh("the granted refresh", READY_EDGE, granted_edge + 1, 1, loop_open);
    expect_refresh("the watchdog's refresh after it", loop_open + 2, loop_open + WATCHDOG, 1, loop_open);

    // GRANT HELD HIGH THROUGH RESET
    clear_plan(1'b1, 1'b0);
    hold_from(300, 1'b0);
    pulse(400);
    run_case("grant held high through reset, released and raised again", 3, 500);
    expect_start(1, loop_open);
    expect_refresh("the granted refresh", READY_EDGE, 401, 1, loop_open);

    // GRANT 500 CYCLES AFTER READY
    // The MCU times its wait from the rise of ready, so its grant comes
    // before the watchdog.
    clear_plan(1'b0, 1'b0);
    pulse(READY_EDGE + MCU_WAIT);
    run_case("grant 500 cycles after ready rises", 2, 1200);
    expect_start(1, loop_open);
    expect_refresh("the granted refresh", READY_EDGE, READY_EDGE + MCU_WAIT + 1, 1, loop_open);
    expect_refresh("the watchdog's refresh after it", loop_open + 2, loop_open + WATCHDOG, 1, loop_open);

    // RATE HIGH
    clear_plan(1'b0, 1'b1);
    run_case("start and two watchdog refreshes at rate high", 2, 2400);
    expect_start(2, loop_open);
    expect_edge("ready rises", turn(READY, 1'b1, 1), LOOP_RISE + 2 * (PRESET + CALIBRATE) + 2);
    expect_refresh("the watchdog's first refresh", loop_open + 2, loop_open + 2 * WATCHDOG, 2, loop_open);
    expect_refresh("the watchdog's second refresh", loop_open + 2, loop_open + 2 * WATCHDOG, 2, loop_open);

    clear_plan(1'b0, 1'b1);
    pulse(400);
    run_case("one-cycle grant in run at rate high", 2, 1600);
    expect_start(2, loop_open);
    expect_refresh("the granted refresh", loop_open + 2, 401, 2, loop_open);
    expect_refresh("the watchdog's refresh after it", loop_open + 2, loop_open + 2 * WATCHDOG, 2, loop_open);

    for (int c = 180; c <= 184; c++) begin
      clear_plan(1'b0, 1'b1);
      pulse(c);
      run_case($sformatf("one-cycle grant at edge %0d at rate high", c), 1, 300);
      expect_start(2, loop_open);
      expect_edge("the first refresh begins", turn(IN, 1'b1, loop_open + 2), c <= loop_open + 2 ? -1 : c + 1);
    end

    clear_plan(1'b0, 1'b1);
    for (int k = 2; k <= PLAN; k++)
      rate_plan[k] = 1'b0;
    run_case("rate falling after en rose at rate high", 2, 1300);
    expect_start(2, loop_open);

    clear_plan(1'b0, 1'b0);
    for (int k = 2; k <= PLAN; k++)
      rate_plan[k] = 1'b1;
    run_case("rate rising after en rose at rate low", 2, 700);
    expect_start(1, loop_open);
    expect_refresh("the watchdog's refresh", READY_EDGE, loop_open + WATCHDOG, 1, loop_open);

    // EN FALLING IN EVERY PHASE
    // Each case ends with en falling, and the next one starts from it. A
    // short fall lets en rise again before the next edge.
    foreach (fall_edges[i]) begin
      clear_plan(1'b0, 1'b0);
      run_case($sformatf("en falling after edge %0d at rate low", fall_edges[i]), 1, fall_edges[i]);
    end

    foreach (fall_edges_granted[i]) begin
      clear_plan(1'b0, 1'b0);
      pulse(granted_edge);
      run_case($sformatf("en falling after edge %0d, with a grant at edge %0d", fall_edges_granted[i], granted_edge), 1,
               fall_edges_granted[i]);
    end

    foreach (fall_edges_fast[i]) begin
      clear_plan(1'b0, 1'b1);
      run_case($sformatf("en falling after edge %0d at rate high", fall_edges_fast[i]), 1, fall_edges_fast[i]);
    end

    fall_delay = 1.5;
    foreach (fall_edges[i]) begin
      clear_plan(1'b0, 1'b0);
      run_case($sformatf("start after a short fall, en falling short after edge %0d", fall_edges[i]), 0, fall_edges[i]);
    end
    fall_delay = 0.0;

    clear_plan(1'b0, 1'b0);
    run_case("start after a short fall, run to the watchdog", 0, 700);
    expect_start(1, loop_open);
    expect_refresh("the watchdog's refresh", READY_EDGE, loop_open + WATCHDOG, 1, loop_open);

    // SEEDED RANDOM PATTERNS
    random_run(1, 40000);
    random_run(2, 40000);
    random_run(3, 40000);

    $display("checked %0d samples in %0d cases", samples, cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
