# culflash datasheet

culflash is a self-calibrating 3-bit flash quantizer on IHP SG13G2 for the power-control loop of a microcontroller. It converts a ±200 mV differential error signal about a 0.8 V common mode at 250 MS/s into a seven-bit thermometer code, one LSB being 50 mV. Its main figure is the trip-point sigma after calibration, at most 2.5 mV.

Each of the seven channels removes its own offset at start-up and in every refresh. An auxiliary pair M6/M7 in the preamplifier, whose gate M6 is held on a 0.5 pF capacitor C_os, corrects the preamplifier's output. An offset loop A1 sets C_os and a common-mode loop A2 sets the output common mode on a second 0.5 pF capacitor C_cm. No capacitor sits in the signal path, so the input sees only the input gates and one clock serves. A StrongARM latch and an SR latch decide on every rising clock edge. A SystemVerilog sequencer runs the calibration and tells the microcontroller when the code is valid. Binary encoding belongs to the microcontroller.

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

Channel j compares vinp - vinm with the difference of two ladder taps, 50j mV. Its preamplifier has a signal pair on the inputs and an equal reference pair on the taps with its outputs crossed, so op - om is proportional to the input less the threshold.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinm | analog in | input pair, 0.8 V common mode, ±200 mV differential |
| vreft, vrefb | analog in | ladder ends, 0.9 V and 0.7 V from the system's references |
| clk | digital in | sample clock, 250 MHz, or 500 MHz with rate high |
| en | digital in | enable, asynchronous; low powers the converter down and restarts calibration |
| grant | digital in | dead time granted by the microcontroller for a refresh, synchronous to clk |
| rate | digital in | high doubles every sequencer count for 500 MS/s; read while en is low |
| d0 to d6 | digital out | thermometer code; d[k] is high when vinp - vinm exceeds 50(k - 3) mV |
| ready | digital out | high while the code is valid |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 °C |
| Input common mode | 0.8 V |
| Differential input | ±200 mV |
| Ladder ends | 0.9 V and 0.7 V, 100 µA through the ladder |
| Clock | 250 MHz, 50% duty, rate low; 500 MHz with rate high |
| Output load | 10 fF and one minimum inverter on each output |

The benches run three corners: tt (typical devices, 1.2 V, 27 °C), ss_cold (slow devices, 1.08 V, -40 °C) and ff_hot (fast devices, 1.32 V, 85 °C).

## Normal operation

The StrongARM latch decides on the rising clock edge and resets while the clock is low. The SR latch holds each decision for a whole cycle, so d changes shortly after edge n and the microcontroller reads it at edge n + 1. The code is valid while ready is high.

## Calibration

The sequencer calibrates all seven channels at once after en rises and again in every refresh. While it does, cal_in connects each channel's tap pair to its signal inputs, so both pairs of the preamplifier see the threshold itself.

| Phase | cal_in | cal_loop | cal_sense | ready | Length at rate low |
|---|---|---|---|---|---|
| reset, en low | 1 | 0 | 0 | 0 | |
| start, preset | 1 | 1 | 0 | 0 | PRESET = 32 cycles |
| start, calibrate | 1 | 1 | 1 | 0 | CALIBRATE = 56 cycles |
| run | 0 | 0 | 0 | 1 | until grant or the watchdog |
| refresh | 1 | 1 from its second cycle | 1 from its second cycle | 0 | REFRESH = 24 cycles |

- In preset A1 and A2 follow their references and charge C_os to vaux and C_cm to the tail bias.
- In calibrate A1 compares op with om and drives C_os, and A2 compares op with vcm_ref and drives C_cm. The latches keep clocking, so the correction includes their average kickback.
- At the exit the loop gates open, one cycle later cal_sense and cal_in fall, and one cycle after that ready rises. The decision taken at the edge where cal_in fell still saw the taps, so it is not marked valid.
- A refresh enters with cal_in first and closes the loops one cycle later without a preset, so the held corrections carry over.

Start-up at rate low, counted in rising clock edges after en rises and passes its two-flop synchroniser:

```
edge        0   4                36                         92  93  94
            |   |                 |                          |   |   |
en       __/--------------------------------------------------------------
cal_in   -----------------------------------------------------+__________
cal_loop ______/------------------------------------------+______________
cal_sense ______________________/--------------------------------+__________
ready    ________________________________________________________/-------
```

ready rises 94 edges after en, 373 ns at 250 MHz. With rate high every count doubles, so ready rises at edge 182 of a 2 ns clock.

## The microcontroller's duties

- Give a grant at least every 2 µs, counted from the rise of ready. A refresh starts on a rising edge of grant seen while ready is high.
- Make each dead time last at least REFRESH + 3 cycles, 27 cycles at rate low. The code is not valid from the edge after grant rises until ready rises again.
- Hold rate steady from before en rises. The sequencer reads it while en is low.
- If no grant comes within 510 cycles (2.04 µs) of the loop opening, ready falls and the watchdog starts a refresh at once. A grant on time always comes first, because the 2 µs are counted from ready, two cycles after the loop opens.
- grant is ignored during start and refresh, with nothing queued.
