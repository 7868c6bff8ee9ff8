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
| clk | digital in | sample clock, 250 MHz |
| en | digital in | enable, asynchronous; low powers the converter down and restarts calibration |
| grant | digital in | dead time granted by the MCU for a refresh, synchronous to clk |
| rate | digital in | doubles every sequencer count, read while en is low |
| d0 to d6 | digital out | thermometer code; d[k] is high when vinp - vinm exceeds 50(k - 3) mV |
| ready | digital out | high while the code is valid |

The cells are in `cells/`, one subcircuit a file, with the reason for each size beside the device. The sequencer is `rtl/seq.sv`, and it runs inside the ngspice decks through d_cosim and Icarus. The benches are plain ngspice decks in `benches/`, and the measurements that they need are the Python package `culflash/`. Design failures met along the way are in `doc/notes/`, and the design review's findings with the runs that cover them are in `doc/design_review.rst`.

## Results

All figures below come from the schematic: no layout is drawn yet, so nothing here is extracted. The table is `spec/table.md` of the full `signoff run signoff/culflash.toml` made on 2026-12-20 on the tree of this commit, with the three corners of the specification (tt at 1.2 V and 27 °C, ss_cold at 1.08 V and -40 °C, ff_hot at 1.32 V and 85 °C) and 30 fixed-seed mismatch samples for the trip rows. The run ends SIGNOFF OPEN: every row that is not met stands in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest transition error after calibration, slow ramp, typical | at most 0.25 | 0.037933 | LSB | tt | 0.037933 | 0.037933 | met on the schematic |
| Largest transition error after calibration, slow ramp, every corner | at most 0.5 | 0.077837 | LSB | ss_cold | 0.037914 | 0.077837 | met on the schematic |
| Sine input: largest distance of a sample from its code's ideal interval, typical | at most 0.25 | 0.040211 | LSB | tt | 0.040211 | 0.040211 | met on the schematic |
| Sine input: largest distance of a sample from its code's ideal interval, every corner | at most 0.5 | 0.052482 | LSB | ss_cold | 0.039735 | 0.052482 | met on the schematic |
| Supply current at 250 MS/s with A1 and A2 biased | at most 5 | 2.694 | mA | tt | 2.694 | 2.694 | met on the schematic |
| READY after EN rises | at most 400 | 341.17 | ns | ss_cold | 341.11 | 341.17 | met on the schematic |
| Largest change of any channel's held corrections over the last ten cycles of calibration | at most 1 | 0.20514 | mV | ss_cold | 0.017165 | 0.20514 | met on the schematic |
| Bias reference within 10% of its design current after EN rises | at most 100 | 51.455 | ns | ss_cold | 39.048 | 51.455 | met on the schematic |
| Phase margin of the offset loop (A1) in CAL mode | at least 55 | 63.937 | deg | ss_cold | 63.937 | 78.676 | met on the schematic |
| Phase margin of the common-mode loop (A2) in CAL mode | at least 55 | 68.689 | deg | ss_cold | 68.689 | 72.15 | met on the schematic |
| Trip-point sigma after calibration at +150 mV, latch included | at most 2.5 |  | mV |  |  |  | not measured |
| Trip-point sigma after calibration at -150 mV, latch included | at most 2.5 |  | mV |  |  |  | not measured |
| Threshold shift over a 2 us hold, from just after CAL falls | at most 5 | 0.50001 | mV | ff_hot | 0.50001 | 0.50001 | met on the schematic |
| Largest gap between model and transistor transition levels | at most 3 |  | mV |  |  |  | not measured |
| SNDR from a long sine record, model | at least 17.5 |  | dB |  |  |  | not measured (stretch) |
| Largest transition error at 500 MS/s, typical | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| Failed checks in the sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the sequencer | at most 0 |  |  |  |  |  | not measured |

The trip rows were not measured because 2 of the 30 samples tripped outside the bench's ±8 mV ramp. The other 28 give a sigma of 3.61 mV at +150 mV and 3.11 mV at -150 mV, over the limit of 2.5 mV (four attempts in `doc/notes/trip-sigma-attempts.md`). The model, the 500 MS/s ramp and the sequencer's bench, reset test and flow are not built yet.

The same run's ramp bench also gives the checks of design review R1, which are plan targets and not rows of the specification. The ±150 mV transitions sit 1.7 mV off symmetry at tt and ff_hot and 5.7 mV at ss_cold, measured with 2 mV steps, against a target of 1 mV. Each channel's vaux moves by 1.1 to 4.4 mV peak to peak over the ramp at tt, against a target of 0.5 mV. Both stand in `signoff/pending`.

Block benches, run with `make blocks` and `make loops` on 2026-12-20 (schematic):

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| preamp | gain at the ±150 mV thresholds | 9.97 | 9.18 | 9.44 |
| preamp | differential output pole (MHz) | 51 | 29 | 67 |
| preamp | common-mode output pole (MHz) | 5.0 | 3.8 | 7.7 |
| gates | loop gate, largest on-resistance from 0.3 to 0.9 V (kΩ) | 6.7 | 16.9 | 4.5 |
| gates | input gate, largest on-resistance from 0.65 to 0.95 V (kΩ) | 0.66 | 1.74 | 0.43 |
| latch | resolution of 10 mV after the clock edge (ps) | 529 | 866 | 401 |
| latch | supply current at 250 MHz (µA) | 14.0 | 11.5 | 17.9 |
| ctrlbuf | smallest break-before-make gap (ps) | 446 | 618 | 361 |
| seq_cosim | en to ready through d_cosim (ns) | 343.6 | 343.6 | 343.6 |

The CPU time of one run of each bench at ss_cold is in `doc/bench_times.md`, made by `make timing`. The whole `.ci/run` on a clean clone took 34 minutes and 220 CPU minutes on 8 cores, over the aim of 30 minutes and 170 CPU minutes. On a 2-core machine that is about 110 minutes of simulation, close to CI's limit of 120 minutes.

![Codes of the ramp at typical, schematic](doc/ramp_codes.png)

## Commands

```
make demo    # the whole converter at typical from enable: its transitions and doc/ramp_codes.png
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make` alone builds the sequencer from source (`build/seq.vvp`), which every whole-converter deck needs. `make loops` runs the loop bench at every corner, `make blocks` runs the block benches that no row of the specification uses (preamp, gates, latch, ctrlbuf, seq_cosim), and `make timing` times one run of every bench at ss_cold into `doc/bench_times.md`.

## Tools

The project is checked by `signoff`, the project's sign-off command. Only a run that ends SIGNOFF PASS is signed off. Until then every open item stands in `signoff/pending` with its reason and best figure, and `make test` prints that list.

| Tool | Used for |
|---|---|
| signoff | sign-off of every configuration in signoff/ |
| ngspice 45 with d_cosim | every bench |
| Icarus Verilog 13 | the sequencer, in the decks and in its test |
| IHP SG13G2 kit under $PDK_ROOT | device models |
| Python 3 with numpy, pytest and matplotlib | measurements, tests and the demo's plot |

`.ci/run` checks that the tools are present, installs the Python packages and runs `make test`.
