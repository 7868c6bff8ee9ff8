# culflash

culflash is a self-calibrating 3-bit flash quantizer on IHP SG13G2 for the power-control loop of a microcontroller. It converts a ±200 mV differential error signal about a 0.8 V common mode at 250 MS/s into a seven-bit thermometer code, so one LSB is 50 mV. Each of its seven channels removes its own offset at start-up by output-side cancellation: an auxiliary pair, fed from a 0.5 pF hold capacitor, corrects the preamplifier, so no capacitor sits at the input and one clock serves. Binary encoding belongs to the microcontroller.

The IP is sg13_lv devices only, runs from 1.08 to 1.32 V over -40 to 85 °C, and is written as hand-made SPICE cells, a SystemVerilog sequencer and ngspice benches.

## Block diagram

```
 vreft 0.9 V --+-- ladder: 8 x rppd, 25 mV each --+-- vrefb 0.7 V
               +------ taps t1..t7 ---------------+
                          | t(4+j), t(4-j)
 vinp, vinm --> channel j = -3..3 (x7) -----------------------------> d[j+3]
                 input gates -> preamp -> StrongARM -> SR latch -> buffer
                  (tap, sig)     ^  | op, om
                                 |  +-> A1 -> loop gate -> C_os (M6 gate)
                     M6/M7, trim |  +-> A2 -> loop gate -> C_cm (trim gates)
 clk --> clkbuf --> seven latches, sequencer
 en, grant, rate --> seq --> cal_in, cal_loop, cal_sense --> ctrlbuf --> channels
 en --> bias (constant gm, start-up) --> 40 uA to each channel's local diodes
 seq --> ready
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinm | analog in | input pair, 0.8 V common mode, ±200 mV differential |
| vreft, vrefb | analog in | ladder ends, 0.9 V and 0.7 V |
| clk | digital in | sample clock, 250 MHz (500 MHz with rate high) |
| en | digital in | enable, asynchronous; low powers the converter down and restarts calibration |
| grant | digital in | dead time granted by the MCU for a refresh, synchronous to clk |
| rate | digital in | doubles every sequencer count, read while en is low |
| d0 to d6 | digital out | thermometer code; d[k] is high when vinp - vinm exceeds 50(k - 3) mV |
| ready | digital out | high while the code is valid |

The cells are in `cells/`, one subcircuit a file, with the reason for each size beside the device. The sequencer is `rtl/seq.sv`, and it runs inside the ngspice decks through d_cosim and Icarus. The benches are plain ngspice decks in `benches/`. The channel benches take the start sequence from `benches/calibration.inc`, whose counts a test holds equal to the sequencer's, and the measurements that the benches need are the Python package `culflash/`. Design failures met along the way are in `doc/notes/`, and the design review's findings with the runs that cover them are in `doc/design_review.rst`.

The channel and each of its cells are drawn by short KLayout scripts in `layout/`, one a cell (`$PYTHON_EXE layout/CELL.py` writes `build/gds/CELL.gds`, and `layout/channel.py` places and wires the others). The channel measures 251.4 by 113.1 µm, 28,427 µm². Its own configuration, `signoff/channel.toml`, checks it with the kit's DRC deck (without density rules, and without antenna rules, which signoff does not run), LVS against the schematic less its estimated wire loads, and a capacitance extraction, and holds one row on the channel alone: its settling at tt. It also plants a layout fault, M7 drawn in place of half of M6, which LVS catches.

The culflash configuration simulates the same extraction wherever a bench holds a whole channel: the ramp, sine, ready, trip, step and hold benches. The extraction is Magic's, with each transistor's fingers joined into one device and the shorted dummies left out (`culflash/extraction.py`), which halves a channel's simulation time and leaves the circuit as drawn. The loop, follower, A1 offset, preamplifier, gate and latch benches take the channel apart and stay on the schematic with its estimated wire loads. What the extraction changed is in `doc/notes/extracted-channel.md`: the load replica is now drawn with the schematic's finger width, and the calibration takes 56 cycles instead of 48, so READY rises at 373 ns.

![The channel's layout, drawn by layout/channel.py and pictured by layout/plot.py](doc/channel_layout.png)

## Results

The ramp, ramp_500, sine, ready, trip, step and hold rows below come from the extracted channel (Magic's capacitance extraction of the drawn channel, fingers joined), with the ladder, bias, clock buffer, control buffer and sequencer on the schematic. The loop, follower and A1 rows come from the schematic with its estimated wire loads, because their benches take the channel apart. The sequencer rows come from its own benches in Icarus and its flow. The table is `spec/table.md` of the full `signoff run signoff/culflash.toml` that `.ci/run` made on a clean clone of commit 889e91d on 2026-12-21 (the commits after it change only documents, `doc/iterations.md` and the pending list), with the three corners of the specification (tt at 1.2 V and 27 °C, ss_cold at 1.08 V and -40 °C, ff_hot at 1.32 V and 85 °C) and 30 fixed-seed mismatch samples for the trip rows at ss_cold and at ff_hot, the settling row at ss_cold and the A1 offset row. Rows below the specification's own are the project's rows. signoff labels every transistor row "on the schematic" because the configuration's other cells have no layout. The run ends SIGNOFF OPEN: every row that is not met stands in `signoff/pending`. The channel's own configuration ends SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught, and its settling row at tt met at 0.013 mV.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest transition error after calibration, slow ramp, typical | at most 0.25 | 0.042627 | LSB | tt | 0.042627 | 0.042627 | met on the schematic |
| Largest transition error after calibration, slow ramp, every corner | at most 0.5 | 0.083016 | LSB | ff_hot | 0.0026152 | 0.083016 | met on the schematic |
| Sine input: largest distance of a sample from its code's ideal interval, typical | at most 0.25 | 0.054237 | LSB | tt | 0.054237 | 0.054237 | met on the schematic |
| Sine input: largest distance of a sample from its code's ideal interval, every corner | at most 0.5 | 0.055657 | LSB | ss_cold | 0.052547 | 0.055657 | met on the schematic |
| Supply current at 250 MS/s with A1 and A2 biased | at most 5 | 3.6716 | mA | tt | 3.6716 | 3.6716 | met on the schematic |
| READY after EN rises | at most 400 | 373.2 | ns | ss_cold | 373.12 | 373.2 | met on the schematic |
| Largest change of any channel's held corrections over the last ten cycles of calibration | at most 1 | 0.55343 | mV | ss_cold | 0.0096096 | 0.55343 | met on the schematic |
| Bias reference within 10% of its design current after EN rises | at most 100 | 51.455 | ns | ss_cold | 39.048 | 51.455 | met on the schematic |
| Phase margin of the offset loop (A1) in CAL mode | at least 55 | 62.445 | deg | ff_hot | 62.445 | 68.922 | met on the schematic |
| Phase margin of the common-mode loop (A2) in CAL mode | at least 55 | 63.749 | deg | ss_cold | 63.749 | 79.322 | met on the schematic |
| Trip-point sigma after calibration at +150 mV, latch included | at most 2.5 | 1.8474 | mV | ff_hot, sigma of 30 samples | 1.2794 | 1.8474 | met on the schematic |
| Trip-point sigma after calibration at -150 mV, latch included | at most 2.5 | 1.7354 | mV | ff_hot, sigma of 30 samples | 1.2077 | 1.7354 | met on the schematic |
| Threshold shift over a 2 us hold, from just after CAL falls | at most 5 | 0.50001 | mV | ff_hot | 0.50001 | 0.50001 | met on the schematic |
| Largest gap between model and transistor transition levels | at most 3 |  | mV |  |  |  | not measured |
| SNDR from a long sine record, model | at least 17.5 |  | dB |  |  |  | not measured (stretch) |
| Largest transition error at 500 MS/s, typical | at most 0.25 | 0.16684 | LSB | tt | 0.16684 | 0.16684 | met on the schematic (stretch) |
| Failed checks in the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 | 0.1147 | ns | tt | 0.1147 | 0.1147 | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 | 0.1033 | ns | tt | 0.1033 | 0.1033 | met |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| A1 input offset sigma in sense mode, inputs at vcm_ref and output at vaux | at most 5 | 3.0334 | mV | ss_cold, sigma of 30 samples | 3.0334 | 3.0334 | met on the schematic |
| A1 open-loop DC gain in sense mode, inputs at vcm_ref and output at vaux | at least 60 | 63.39 | dB | ff_hot | 63.39 | 66.104 | met on the schematic |
| Phase margin of A1 as a follower with its loop gate open, channels -3 and +3 | at least 55 | 71.794 | deg | ff_hot | 71.794 | 87.678 | met on the schematic |
| Phase margin of A1 as a follower driving C_os through the closed loop gate, channels -3 and +3 | at least 55 | 85.71 | deg | ff_hot | 85.71 | 111.8 | met on the schematic |
| Phase margin of A2 as a follower with its loop gate open, channels -3 and +3 | at least 55 | 77.544 | deg | ff_hot | 77.544 | 78.864 | met on the schematic |
| Phase margin of A2 as a follower driving C_cm through the closed loop gate, channels -3 and +3 | at least 55 | 99.297 | deg | ff_hot | 99.297 | 101.78 | met on the schematic |
| Wrong decisions of channels -3, 0 and +3 after full-scale steps that end 0.5 LSB beyond the threshold | at most 0 | 3 |  | ss_cold | 0 | 3 | missed on the schematic |
| Largest change of the held corrections of channels +3 and -3 over the last ten cycles of calibration, mismatch samples | at most 1 | 1.0203 | mV | ss_cold sample 21 | 0.018292 | 1.0203 | missed on the schematic |
| Time between the early and late trips of the hold bench | at least 2.04 | 2.168 | us | ff_hot | 2.168 | 2.168 | met on the schematic |

The channel's own configuration, from the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest change of the held corrections of channels +3 and -3 over the last ten cycles of calibration, extracted, no mismatch | at most 1 | 0.012836 | mV | tt | 0.012836 | 0.012836 | met |

On the extracted channel every row of the specification that has its bench is met at all its corners. The trip-point sigma is 1.85 and 1.74 mV at ff_hot and 1.28 and 1.21 mV at ss_cold, over 30 samples each, the threshold shift over 2 µs at ff_hot is one 0.5 mV step, and READY rises at 373 ns, with the loops settled to 0.55 mV. Two project rows miss on the extraction and stand in `signoff/pending`: the trip bench's settling, 1.02 mV in 1 of 30 samples after three attempts, and the step row, 3 wrong decisions of 18 at ss_cold. Both come from the drawn circuit's wiring, inside A1 and inside the latch, and `doc/notes/extracted-channel.md` gives the runs that show it. The sequencer's bench, reset test and flow meet their five rows. The planted faults, A1's sense inputs crossed, M7 drawn in place of half of M6 and the sequencer's phase counter one bit short, fail the a1_gain row, LVS and the sequencer_bench row. The model is not built yet.

The stretch row at 500 MS/s reads 0.167 LSB at tt. That figure is one wrong sample, not a threshold. The first valid sample after calibration comes one 2 ns cycle after the input gates switch to the signal, and channel -3 reads it high at -165 mV, while every later sample of channel -3 changes code between -151.2 and -149.2 mV (`doc/notes/ramp-500.md`, listed in `signoff/pending`).

The ramp bench also gives the checks of design review R1, which are plan targets and not rows of the specification. Both stand in `signoff/pending`.

- On the extracted channel the ±150 mV transitions sit 2.3 mV off symmetry at tt, 0.2 mV at ss_cold and 6.3 mV at ff_hot, against a target of 1 mV (1.7 mV at every corner on the schematic). The ramp's 2 mV steps place each transition to ±1 mV. Without mismatch the extracted channel +3 trips 2.5 to 4.8 mV below its ideal threshold at tt and ff_hot on the trip and hold benches, and channel -3 0.5 to 2.2 mV, which the layout has not yet explained.
- Each channel's vaux moves by 7.0 to 13.8 mV peak to peak over the ramp at tt, 4.8 to 7.7 mV at ss_cold and 10.9 to 24.7 mV at ff_hot on the extracted channel, counted from the first valid sample, against a target of 0.5 mV (3.2 to 11, 1.7 to 2.8 and 7.7 to 24 mV on the schematic). Most of it falls in the first 30 ns after the inputs switch to the signal, when the preamplifier is overdriven, and it is largest on channel +3 (`doc/notes/a1-follow-start.md`).

Each bench's resolution:

| Bench | Resolution |
|---|---|
| ramp | 2 mV a sample from 9 mV below each threshold to 9 mV above, so a transition is placed to ±1 mV (0.02 LSB) |
| ramp_500 | the ramp bench's steps at 500 MHz with rate high, from the first valid sample at edge 182 |
| sine | 32 samples of half a 190 mV sine at 250/64 MHz after one granted refresh; each sample's distance from its code's interval is exact |
| ready | settle_mv between the clock edges ten cycles and one cycle before cal_loop falls, with each channel's M1 shifted by 8 mV |
| trip | 1 mV a cycle within ±12 mV of the ideal threshold and 2 mV a cycle out to ±20 mV, so each trip is placed to ±0.5 mV |
| offset_before | 1 mV a cycle within ±20 mV of the ideal threshold, 2 mV a cycle out to ±40 mV and 8 mV a cycle out to ±200 mV |
| hold | 0.5 mV a cycle over ±8 mV, two sweeps at least 2.04 µs apart |
| step | 18 decisions of channels -3, 0 and +3 around full-scale steps that end 25 mV beyond the threshold |

The sequencer's logic has two benches in Icarus, which run the RTL itself and have no corners. `make rtl` compiles both into `build/`.

- `benches/seq_bench.sv` runs `rtl/seq.sv` beside a model of the phase table (`benches/seq_model.sv`) and compares all four outputs after every clock edge and just after every fall of en. It runs the directed cases that the architecture lists under Sequencer verification, at both rates, and three fixed-seed random patterns of grant, en and rate, and it holds the model's own control edges to the specification's. Each sample that differs is one failure.
- `benches/seq_reset.sv` starts four copies with every register unknown, reaches reset with en unknown, low, high or floating, and counts every output that is unknown once en has been low for one clock edge. grant and rate are unknown while en is low.

| Bench | Figure | Result |
|---|---|---|
| seq_bench | failures | 0 of 179,319 samples in 375 cases |
| seq_reset | unknown_outputs | 0 in 8,474 checks |

Both come from the clean-clone run above. The planted logic fault, a phase counter one bit short (`tests/faults/seq_counter_short.patch`), fails the sequencer_bench row in that run's faults check with 2,220 failures. At rate high it starts the watchdog's refresh 508 cycles after the loop opens instead of 1020. A stored grant level that resets to 0 instead of 1 is no fault that any bench can catch in this design, because a grant counts only while ready is high, and by then the stored level has followed grant since the third edge after en rose.

Block benches, run with `make blocks` on 2026-12-21 before the channel was extracted (schematic; their cells and decks are unchanged since, but they were not run again). The seq_cosim row comes from `signoff sim signoff/culflash.toml seq_cosim` on the tree with the 56-cycle calibration:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| preamp | gain at the ±150 mV thresholds | 7.88 | 8.07 | 6.17 |
| preamp | differential output pole in conversion, A1 and A2 following (MHz) | 142 | 99 | 206 |
| preamp | differential output pole in calibration, A1 and A2 sensing (MHz) | 75 | 56 | 106 |
| preamp | common-mode output pole (MHz) | 25.8 | 20.3 | 34.1 |
| preamp | gain from C_os to op - om | 0.85 | 0.99 | 0.66 |
| preamp | correction range at the input (mV) | ±14.6 | ±14.3 | ±15.1 |
| gates | loop gates and every selector of A1 and A2, largest on-resistance from 0.3 to 0.9 V (kΩ) | 6.7 | 16.9 | 4.5 |
| gates | input gate, largest on-resistance from 0.65 to 0.95 V (kΩ) | 0.66 | 1.74 | 0.43 |
| latch | resolution of 10 mV after the clock edge (ps) | 529 | 866 | 401 |
| latch | supply current at 250 MHz (µA) | 14.0 | 11.5 | 17.9 |
| ctrlbuf | smallest break-before-make gap (ps) | 446 | 618 | 361 |
| seq_cosim | en to ready through d_cosim (ns) | 375.6 | 375.6 | 375.6 |

The conversion pole falls short of the plan's 110 MHz at ss_cold, and stays listed in `signoff/pending`. The step row, which the pole serves, makes no wrong decision on the schematic, and 3 at ss_cold on the extracted channel, where the latch decides too late after the preamplifier's overdrive (see above).

`make crossings` runs the shortest bench of each block once at four crossings of the specification's ranges: ss devices at -40 °C and 1.08 V with typical passives and with bcs passives, ff devices at 85 °C and 1.08 V, and ff devices at 85 °C and 1.32 V with wcs passives. Its run on 2026-12-21 is in `doc/crossings.md` (schematic). One block misses there and stands in `signoff/pending`: the preamplifier's gain at the ±150 mV thresholds falls to 3.5 with ff devices at 85 °C and 1.08 V, where the steered input device sits at the edge of triode. The offset loop and the common-mode loop, which missed 55° with ss devices and bcs passives in the run before, now have 57.1° and 55.4° there, after A1's follow sources moved behind switches and its input pair shrank (`doc/notes/a1-offset-and-gain.md`). The step bench makes no wrong decision at any crossing.

The offset before calibration comes from `make offset`, which runs the offset_before bench on channels +3 and -3 of the extracted channel with the hold nodes left at their preset, 30 samples at ss_cold and at ff_hot, and writes `doc/offset.md` (run at 4a0f4e9 on 2026-12-21). No row reads that bench, so `signoff run` leaves it out. At ff_hot the trips before calibration have a mean of -10.5 and -11.6 mV and a sigma of 11.3 and 11.9 mV at +150 and -150 mV, against 1.85 and 1.74 mV after calibration. At ss_cold 26 of 30 samples of each channel trip within ±20 mV, and the rest lie 27 to 180 mV above the threshold, or beyond the 200 mV sweep in one sample of channel +3. Channel +3 has no sigma at ss_cold for that reason, and channel -3's 21.2 mV comes from those few samples. Before calibration nothing regulates the preamplifier's output common mode, which sat near 0.4 V in the two far-off samples that we probed (`doc/notes/offset-before.md`).

The hold row's shift on the extracted channel is one step of the hold bench's 0.5 mV steps, on channel +3; on the schematic both sweeps of each channel tripped at the same step.

![Codes of the ramp at typical, schematic](doc/ramp_codes.png)

## CI cost

We count the cost of a run in ngspice's transient iterations, which do not depend on the machine, beside its CPU minutes. Every transient deck prints its iterations, and `make iterations` sums them by bench and by class from the run folders into `doc/iterations.md`, which is the table of the clean-clone run of 889e91d. The counts to keep are those of the benches on 981f38d, with one trip sample at ss_cold for each sample at ff_hot that the locked limits added, and ramp_500 inside the whole-converter count.

| Class | Count to keep | Clean-clone run of 889e91d | Transient CPU (min) |
|---|---|---|---|
| whole-converter decks (ramp, ramp_500, sine, ready) | 518,735 | 534,592 | 108.7 |
| channel and block decks (trip, hold, step, startup, followers) | 2,680,564 | 2,306,376 | 150.1 |

The trip bench's trapezoidal rule paid for the 30 samples at ff_hot. A 200 ps maximum step and a sine of 32 samples at 250/64 MHz paid for most of ramp_500, and the whole-converter decks stay 3.1% over, after four recorded levers (`doc/notes/bench-cpu-time.md`). The whole `.ci/run` took 46 minutes 12 seconds and 267 CPU minutes on 8 cores (`/usr/bin/time`, empty HOME), with 137 pytest tests passed, the channel's configuration at SIGNOFF PASS and the culflash configuration at SIGNOFF OPEN. A first clean-clone run, of 55bbf85, counted the same iterations in 266 CPU minutes and 46 minutes 39 seconds, and failed because the flow hung. Priced at 3.1 ms a channel iteration (two trip samples side by side) and 12.2 ms a converter iteration (this run, eight runs side by side), the benches alone would take about 115 minutes on 2 cores, close to CI's 120. Both stand in `signoff/pending` under ci-time. signoff starts the runs in the order of the rows, so the hold bench and ramp_500 start last and end the run.

## Sequencer flow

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

## Commands

```
make demo    # the whole converter at typical from enable: its transitions and doc/ramp_codes.png
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`bash flow/seq.sh` runs the sequencer's flow alone into `build/seq_flow/`. `make` alone builds the sequencer from source (`build/seq.vvp`), which every whole-converter deck needs, with its bench and reset test (`build/seq_bench.vvp`, `build/seq_reset.vvp`), and the layout: `make gds` draws every cell into `build/gds/` with `$PYTHON_EXE`, writes the channel's LVS netlist and its joined extraction into `build/lvs/` and `build/extracted/`, and `make layout` also redraws `doc/channel_layout.png`. `make loops` runs the loop bench at every corner, `make blocks` runs the block benches that no row uses (preamp, gates, latch, ctrlbuf, seq_cosim), `make crossings` runs the shortest bench of each block at the crossings into `doc/crossings.md`, `make timing` times one run of every bench at ss_cold into `doc/bench_times.md`, `make offset` runs the offset_before bench with 30 samples at ss_cold and at ff_hot into `doc/offset.md`, and `make iterations` sums ngspice's transient iterations and CPU time of the last sign-off run by bench and by class into `doc/iterations.md`.

## Tools

The project is checked by `signoff`, the project's sign-off command. Only a run that ends SIGNOFF PASS is signed off. Until then every open item stands in `signoff/pending` with its reason and best figure, and `make test` prints that list.

| Tool | Used for |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the sequencer, in the decks and in its own benches |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and the demo's plot |
| KLayout's Python module, in `$PYTHON_EXE` | the layout scripts |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys 0.69, OpenROAD 26Q2 and KLayout | the sequencer's flow |

`.ci/run` checks that the tools, the OpenROAD flow and KLayout's module are present, installs GNU time if it is missing, installs the Python packages and runs `make test`.
