// Sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module seq_cosim (
  input  logic [3:0] inputs,   // clk, en, grant, rate
  output logic [3:0] outputs   // cal_in, cal_loop, cal_sense, ready
);

  seq sequencer (
    .clk(inputs[3]),
    .en(inputs[2]),
    .grant(inputs[1]),
    .rate(inputs[0]),
    .cal_in(outputs[3]),
    .cal_loop(outputs[2]),
    .cal_sense(outputs[1]),
    .ready(outputs[0])
  );

endmodule
