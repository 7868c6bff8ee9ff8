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

RESULTS_TABLE

## Commands

```
make demo    # the whole converter at typical from enable: its transitions and doc/ramp_codes.png
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make` alone builds the sequencer from source (`build/seq.vvp`), which every whole-converter deck needs. `make loops` runs the loop bench at every corner, and `make timing` times one run of every bench at ss_cold into `doc/bench_times.md`.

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
