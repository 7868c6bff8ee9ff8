// Reset test of the sequencer from unknown state.
`timescale 1ns/1ps

module seq_reset;

  localparam int DESCRIBED = 20;
  localparam int LANES = 4;

  // grant and rate may be unknown while en is low. rate is known before en rises, grant from the edge where ready rises.
  logic clk;
  logic grant = 1'bx;
  logic rate  = 1'bx;

  // LANES
  // Four copies start with every register unknown and meet reset in
  // different ways: en unknown then low, en low from the start with no edge
  // on it, en high over unknown state then falling between edges, and en
  // floating then low.
  logic en_unknown  = 1'bx;
  logic en_low      = 1'b0;
  logic en_high     = 1'b1;
  logic en_floating = 1'bz;

  logic [LANES - 1:0] en;
  logic [3:0]         outputs [LANES];
  string              lane_name [LANES] = '{"en unknown then low", "en low from the start",
                                            "en high over unknown state, then low", "en floating then low"};

  assign en = {en_floating, en_high, en_low, en_unknown};

  for (genvar lane = 0; lane < LANES; lane++) begin : copy
    seq sequencer (
      .clk(clk), .en(en[lane]), .grant(grant), .rate(rate),
      .cal_in(outputs[lane][3]), .cal_loop(outputs[lane][2]),
      .cal_sense(outputs[lane][1]), .ready(outputs[lane][0])
    );
  end

  initial begin
    clk = 1'bx;
    #1 clk = 1'b0;
    forever #2 clk = ~clk;
  end

  // CHECKS
  // A lane is checked from the first edge that sees its en low, just after
  // that edge, at every later edge and at every change of its outputs.
  logic [LANES - 1:0] armed = '0;
  int                 unknown_outputs = 0;
  int                 checks = 0;

  // In an automatic task Icarus's $isunknown takes a bit of an array element
  // as unknown whatever its value, so the test reduces the value instead.
  function automatic logic unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check(input int lane, input string when);
    string names [4] = '{"ready", "cal_sense", "cal_loop", "cal_in"};
    checks++;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (unknown(outputs[lane][bit_index])) begin
        unknown_outputs++;
        if (unknown_outputs <= DESCRIBED)
          $display("UNKNOWN %s: %s is %b %s, %0.1f ns", lane_name[lane], names[bit_index],
                   outputs[lane][bit_index], when, $realtime);
      end
  endtask

  always @(posedge clk) begin
    #0.1;
    for (int lane = 0; lane < LANES; lane++) begin
      if (!armed[lane] && en[lane] === 1'b0)
        armed[lane] = 1'b1;
      if (armed[lane])
        check(lane, "after a clock edge");
    end
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : watch
    always @(outputs[lane])
      if (armed[lane])
        check(lane, "as it changed");
  end

  // STIMULUS
  // Edges after en rises count from 1, as the sequencer's phases do.
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic all_en(input logic level);
    en_unknown  = level;
    en_low      = level;
    en_high     = level;
    en_floating = level;
  endtask

  initial begin
    // The test means nothing unless every lane starts unknown.
    #0.5;
    for (int lane = 0; lane < LANES; lane++)
      if (!unknown(outputs[lane]))
        $fatal(1, "the lane with %s did not start from unknown outputs", lane_name[lane]);

    #4.5 en_unknown = 1'b0;
    #4   en_floating = 1'b0;
    #4   en_high = 1'b0;

    // Start at rate low, a granted refresh and the watchdog
    edges(4);
    rate = 1'b0;
    edges(2);
    all_en(1'b1);
    edges(93);
    grant = 1'b0;
    edges(106);
    grant = 1'b1;
    edges(1);
    grant = 1'b0;
    edges(600);

    // Reset in run with unknown inputs, then start at rate high
    #1.5;
    all_en(1'b0);
    grant = 1'bx;
    rate  = 1'bx;
    edges(3);
    rate = 1'b1;
    edges(1);
    all_en(1'b1);
    edges(181);
    grant = 1'b0;
    edges(1100);

    if (armed !== '1)
      $fatal(1, "a lane never saw en low at a clock edge");
    $display("made %0d checks over four lanes", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
