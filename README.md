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

Each channel compares the input with a pair of ladder taps. Its preamplifier has a signal pair on the inputs and an equal reference pair on the taps with its outputs crossed, so op - om is proportional to the input less the threshold. In calibration the offset loop A1 nulls op - om through M6's gate on C_os and the common-mode loop A2 sets the output common mode through C_cm. The sequencer calibrates at start-up and in every refresh that the microcontroller grants, and raises ready while the code is valid.

The cells are in `cells/`, one subcircuit a file, with the reason for each size beside the device. The sequencer is `rtl/seq.sv`, and it runs inside the ngspice decks through d_cosim and Icarus. The benches are plain ngspice decks in `benches/`, the channel's layout is drawn by the KLayout scripts in `layout/`, and the Python model is `model/`. The measurements that the benches need are the Python package `culflash/`.

The datasheet is [doc/datasheet.md](doc/datasheet.md): ports, operating conditions, the calibration sequence, the microcontroller's duties, every figure with its corner and source, the offsets before and after calibration, linearity, SNDR, noise and what the model explains. The design review's findings and the runs that cover them are in `doc/design_review.rst`, and design failures met along the way are in `doc/notes/`.

## Results

The table comes from the full `signoff run signoff/culflash.toml` that `.ci/run` made on a clean clone of commit 7c6a714 on 2026-12-23, with the specification's three corners (tt at 1.2 V and 27 °C, ss_cold at 1.08 V and -40 °C, ff_hot at 1.32 V and 85 °C), ff_hot with the supply at 1.08 V for two trip rows, ff_hot and tt at 1.32 V and -40 °C for two loop rows, and 30 fixed-seed mismatch samples where a row says so. The rows from the A1 offset on are the project's own. "Extracted channel" means the drawn channel, extracted, inside a converter whose other cells are on the schematic. The datasheet gives the other figures of the same run and what each one means.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| Largest transition error after calibration, slow ramp, typical | at most 0.25 LSB | 0.042627 LSB | tt | extracted channel | met |
| Largest transition error after calibration, slow ramp, every corner | at most 0.5 LSB | 0.083016 LSB | ff_hot | extracted channel | met |
| Sine input: largest distance of a sample from its code's ideal interval, typical | at most 0.25 LSB | 0.054239 LSB | tt | extracted channel | met |
| Sine input: largest distance of a sample from its code's ideal interval, every corner | at most 0.5 LSB | 0.055657 LSB | ss_cold | extracted channel | met |
| Supply current at 250 MS/s with A1 and A2 biased | at most 5 mA | 3.6728 mA | tt | extracted channel | met |
| READY after EN rises | at most 400 ns | 373.29 ns | ss_cold | extracted channel | met |
| Largest change of any channel's held corrections over the last ten cycles of calibration | at most 1 mV | 0.55285 mV | ss_cold | extracted channel | met |
| Bias reference within 10% of its design current after EN rises | at most 100 ns | 51.455 ns | ss_cold | schematic | met |
| Phase margin of the offset loop (A1) in CAL mode | at least 55 deg | 65.256 deg | ff_hot | schematic | met |
| Phase margin of the common-mode loop (A2) in CAL mode | at least 55 deg | 63.761 deg | ss_cold | schematic | met |
| Phase margin of the offset loop (A1) in CAL mode, ff_hot and tt at 1.32 V and -40 °C | at least 55 deg | 57.461 deg | ff_hot at 1.32 V and -40 °C | schematic | met |
| Phase margin of the common-mode loop (A2) in CAL mode, ff_hot and tt at 1.32 V and -40 °C | at least 55 deg | 58.333 deg | ff_hot at 1.32 V and -40 °C | schematic | met |
| Trip-point sigma after calibration at +150 mV, latch included | at most 2.5 mV | 1.6523 mV | ff_hot, sigma of 30 samples | extracted channel | met |
| Trip-point sigma after calibration at -150 mV, latch included | at most 2.5 mV | 1.6607 mV | ff_hot, sigma of 30 samples | extracted channel | met |
| Threshold shift over a 2 us hold, from just after CAL falls | at most 5 mV | 0.50002 mV | ff_hot | extracted channel | met |
| Largest gap between model and transistor transition levels | at most 3 mV | 0.32304 mV | tt | model against the extracted converter | met |
| SNDR from a long sine record, model | at least 17.5 dB | 19.853 dB | tt | model | met (stretch) |
| Largest transition error at 500 MS/s, typical | at most 0.25 LSB | 0.09577 LSB | tt | extracted channel | met (stretch) |
| Failed checks in the sequencer's self-checking bench | at most 0 | 0 | none | RTL in Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | none | RTL in Icarus | met |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 ns | 0.1147 ns | slow and fast Liberty | routed layout | met |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 ns | 0.1033 ns | slow and fast Liberty | routed layout | met |
| Routing violations of the sequencer | at most 0 | 0 | slow and fast Liberty | routed layout | met |
| A1 input offset sigma in sense mode, inputs at vcm_ref and output at vaux | at most 5 mV | 3.0245 mV | ss_cold, sigma of 30 samples | schematic | met |
| A1 open-loop DC gain in sense mode, inputs at vcm_ref and output at vaux | at least 60 dB | 63.612 dB | ff_hot | schematic | met |
| Phase margin of A1 as a follower with its loop gate open, channels -3 and +3 | at least 55 deg | 74.946 deg | ff_hot | schematic | met |
| Phase margin of A1 as a follower driving C_os through the closed loop gate, channels -3 and +3 | at least 55 deg | 88.414 deg | ff_hot | schematic | met |
| Phase margin of A2 as a follower with its loop gate open, channels -3 and +3 | at least 55 deg | 77.544 deg | ff_hot | schematic | met |
| Phase margin of A2 as a follower driving C_cm through the closed loop gate, channels -3 and +3 | at least 55 deg | 99.297 deg | ff_hot | schematic | met |
| Wrong decisions of channels -3, 0 and +3 after full-scale steps that end 0.5 LSB beyond the threshold and arrive 3.7 ns before the sampling edge | at most 0 | 3 | ss_cold | extracted channel | missed, pending |
| Largest change of the held corrections of channels +3 and -3 over the last ten cycles of calibration, mismatch samples | at most 1 mV | 0.69242 mV | ss_cold sample 2 | extracted channel | met |
| Time between the early and late trips of the hold bench | at least 2.04 us | 2.168 us | ff_hot | extracted channel | met |
| Trip-point sigma after calibration at +150 mV, latch included, ff_hot at 1.08 V | at most 2.5 mV | not measured: in sample 6 channel -3 does not trip within the sweep, 3.61 mV over the other 29 | ff_hot at 1.08 V, 30 samples | extracted channel | missed, pending |
| Trip-point sigma after calibration at -150 mV, latch included, ff_hot at 1.08 V | at most 2.5 mV | not measured: in sample 6 channel -3 does not trip within the sweep, 3.61 mV over the other 29 | ff_hot at 1.08 V, 30 samples | extracted channel | missed, pending |
| Largest gap between model and transistor transition levels, held to 1 mV | at most 1 mV | 0.32304 mV | tt | model against the extracted converter | met |
| Model trip-point sigma after calibration at +150 mV, from its block decks | at most 2.5 mV | 1.7312 mV | ff_hot, sigma of 30 samples | model | met |
| Model trip-point sigma after calibration at -150 mV, from its block decks | at most 2.5 mV | 2.2487 mV | ff_hot, sigma of 30 samples | model | met |
| Model A1 input offset sigma, within 10% of the a1_offset bench | at least 2.73, at most 3.34 mV | 3.1669 mV | ss_cold, sigma of 30 samples | model | met |

The run ends SIGNOFF OPEN. Its three missed rows, the step after a full-scale input at ss_cold and the trip sigma at both thresholds with ff devices at 1.08 V and 85 °C, stand in `signoff/pending` with every plan target that is not met yet, and `make test` prints that list. The channel's own configuration ends SIGNOFF PASS: no DRC error, an LVS match, and its settling row at tt met at 0.013 mV. All four planted faults are caught.

## CI cost

We count a run's cost in ngspice's transient iterations, which do not depend on the machine, beside its CPU minutes. `make iterations` sums them by bench and by class from the run folders into `doc/iterations.md`, here from the run of 592b76b. The counts to keep are those that the sequencer's work left: the benches of 981f38d, with one trip sample at ss_cold for each sample at ff_hot that the locked limits added, and ramp_500 inside the whole-converter count.

| Class | Count to keep | Run of 592b76b | Transient CPU (min) |
|---|---|---|---|
| whole-converter decks (ramp, ramp_500, sine, ready, the model's comparison) | 518,735 | 607,307 | 162.7 |
| channel and block decks (trip, hold, step, startup, followers, the model's block decks) | 2,680,564 | 3,664,735 | 309.8 |

The whole `.ci/run` on a clean clone of 592b76b took 81 minutes 58 seconds and 528 CPU minutes on 8 cores (`/usr/bin/time`, empty HOME), with 351 pytest tests passed and nothing else on the machine. Its table and figures are those of the run of 7c6a714 above. The model's comparison, one run of the whole converter at tt, puts the whole-converter class 17% over its count, and the 30 extracted trip samples at ff_hot with 1.08 V put the channel class 37% over. On 2 cores the run would need about 265 minutes at this run's prices, against CI's 120. This stands in `signoff/pending` under ci-time with the levers tried (`doc/notes/ci-cost.md`).

## Commands

```
make demo    # the whole converter at typical from enable: its transitions and doc/ramp_codes.png
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make` alone builds the sequencer and its benches into `build/` and draws the layout: `make gds` draws every cell into `build/gds/` with `$PYTHON_EXE`, writes the channel's LVS netlist and its joined extraction, and `make layout` also redraws `doc/channel_layout.png`. `make offset` runs the offset before calibration into `doc/offset.md`, `make figures` draws the datasheet's plots from the last sign-off run, and `make iterations` sums its transient iterations into `doc/iterations.md`. `make loops`, `make blocks`, `make crossings` and `make timing` run the recorded block and timing runs that the datasheet and `doc/` cite. `bash flow/seq.sh` runs the sequencer's flow alone into `build/seq_flow/`.

## Tools

The project is checked by `signoff`, the project's sign-off command. Only a run that ends SIGNOFF PASS is signed off. Until then every open item stands in `signoff/pending` with its reason and best figure, and `make test` prints that list.

| Tool | Used for |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the sequencer, in the decks and in its own benches |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with numpy, pytest and matplotlib | the model, measurements, tests and plots |
| KLayout's Python module, in `$PYTHON_EXE` | the layout scripts |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys 0.69, OpenROAD 26Q2 and KLayout | the sequencer's flow |

`.ci/run` checks that the tools, the OpenROAD flow and KLayout's module are present, installs GNU time if it is missing, installs the Python packages and runs `make test`.
