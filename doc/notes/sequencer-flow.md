# Sequencer verification and flow

The sequencer's logic has two benches in Icarus, which run the RTL itself and have no corners. `make rtl` compiles both into `build/`.

- `benches/seq_bench.sv` runs `rtl/seq.sv` beside a model of the phase table (`benches/seq_model.sv`) and compares all four outputs after every clock edge and just after every fall of en. It runs the directed cases that the architecture lists under Sequencer verification, at both rates, and three fixed-seed random patterns of grant, en and rate, and it holds the model's own control edges to the specification's. Each sample that differs is one failure.
- `benches/seq_reset.sv` starts four copies with every register unknown, reaches reset with en unknown, low, high or floating, and counts every output that is unknown once en has been low for one clock edge. grant and rate are unknown while en is low.

| Bench | Figure | Result |
|---|---|---|
| seq_bench | failures | 0 of 179,319 samples in 375 cases |
| seq_reset | unknown_outputs | 0 in 8,474 checks |

Both come from the full sign-off run on a clean clone of 889e91d. The planted logic fault, a phase counter one bit short (`tests/faults/seq_counter_short.patch`), fails the sequencer_bench row in that run's faults check with 2,220 failures. At rate high it starts the watchdog's refresh 508 cycles after the loop opens instead of 1020. A stored grant level that resets to 0 instead of 1 is no fault that any bench can catch in this design, because a grant counts only while ready is high, and by then the stored level has followed grant since the third edge after en rose.

## Flow

`flow/seq.sh` takes `rtl/seq.sv` through the stock OpenROAD flow for ihp-sg13g2 (OpenROAD-flow-scripts under `$FLOW_HOME`) at a 2 ns clock, because with rate high the converter clocks the sequencer at 500 MHz. The flow repairs setup and hold at the kit's slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together, with the 5% derate, early and late, that `flow/seq.sdc` sets. After routing, the script times each corner alone in openroad, on the routed design with the flow's OpenRCX parasitics and the same derate, and prints the worst setup and hold slack of the two corners and the detailed router's last violation count (`culflash/flow.py` reads the reports). It is the command bench seq_flow, which carries the rows sequencer_setup, sequencer_hold and sequencer_routing. Everything it writes stays in `build/seq_flow/`, the tools' home and scratch folders too.

The ports are constrained as the converter uses them:

| Port | Constraint | Reason |
|---|---|---|
| clk | 2 ns, propagated once the tree is built | 500 MHz with rate high |
| grant | input delay 0 to 1.0 ns | launched by a register of the MCU on clk, half the period on each side |
| en | at most 2 ns from the clock edge, no hold check | asynchronous, its release passes the two-flop synchroniser |
| rate | at most 2 ns from the clock edge, no hold check | steady from before en rises |
| cal_in, cal_loop, cal_sense | output delay 0 to 1.0 ns, 10 fF | the control buffer's break-before-make starts from their edge |
| ready | output delay 0 to 1.0 ns, 10 fF | captured by a register of the MCU on clk |

The clean-clone run of 889e91d gave these figures, from the routed layout with its extracted parasitics. Run alone with `bash flow/seq.sh` on a clean clone of 72697ad with an empty HOME, the flow took 1 minute 43 seconds and 115 CPU seconds (`/usr/bin/time -v`, two threads) and gave the same figures. In a batch run with TERM unset, Yosys's ABC step never finished, so the script sets TERM itself (`doc/notes/seq-flow-term.md`).

| Figure | Worst | Corner | Row |
|---|---|---|---|
| setup_slack_ns | 0.1147 ns | slow | sequencer_setup, at least 0 |
| hold_slack_ns | 0.1033 ns | fast | sequencer_hold, at least 0 |
| violations | 0 | | sequencer_routing, at most 0 |

The other corner gives 0.6588 ns of setup slack at fast and 0.2561 ns of hold slack at slow. A scratch run of the slow corner on the same layout without the derate gave 0.2054 ns of setup slack. The routed sequencer has 153 standard cells in a core of 7,105 µm², 2,502 µm² of them cells: 26 flip-flops (Yosys recodes the phase one-hot), 95 logic cells and inverters, 25 buffers from timing repair and 7 cells in the clock tree, with 1,303 fillers.
