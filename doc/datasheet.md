# culflash datasheet

culflash is a self-calibrating 3-bit flash quantizer on IHP SG13G2 for the power-control loop of a microcontroller. It converts a ±200 mV differential error signal about a 0.8 V common mode at 250 MS/s into a seven-bit thermometer code, one LSB being 50 mV. Its main figure is the trip-point sigma after calibration, at most 2.5 mV. The extracted channel meets it at ss_cold and ff_hot and misses it with ff devices at 1.08 V and 85 °C (see Known limitations).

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
| Ladder ends | 0.9 V and 0.7 V, about 64 µA through the ladder at tt |
| Clock | 250 MHz, 50% duty, rate low; 500 MHz with rate high |
| Output load | 10 fF and an inverter of 0.5 and 1 µm on each output, as in the benches |

The benches run three corners: tt (typical devices, 1.2 V, 27 °C), ss_cold (slow devices, 1.08 V, -40 °C) and ff_hot (fast devices, 1.32 V, 85 °C). The trip rows also run at ff_hot with the supply at 1.08 V, where the trip-point sigma misses its limit. The loop phase-margin rows also run with ff devices and bcs passives and with tt devices, both at 1.32 V and -40 °C, where the preamplifier's gain and with it each loop's crossover is highest.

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
edge        0    4            36                  92   93   94
            |    |            |                   |    |    |
en         _/-------------------------------------------------------
cal_in     --------------------------------------------\____________
cal_loop   ______/--------------------------------\_________________
cal_sense  ___________________/------------------------\____________
ready      _________________________________________________/-------
```

ready rises 94 edges after en, 373 ns at 250 MHz. With rate high every count doubles, so ready rises at edge 182 of a 2 ns clock.

## The microcontroller's duties

- Give a grant at least every 2 µs, counted from the rise of ready. A refresh starts on a rising edge of grant seen while ready is high.
- Make each dead time last at least REFRESH + 3 cycles, 27 cycles at rate low. The code is not valid from the edge after grant rises until ready rises again.
- Hold rate steady from before en rises. The sequencer reads it while en is low.
- Hold en low until vdd is within its range. en low is the sequencer's only reset, so with en high through power-up ready can rise before any calibration.
- If no grant comes within 510 cycles (2.04 µs) of the loop opening, ready falls and the watchdog starts a refresh at once. A grant on time always comes first, because the 2 µs are counted from ready, two cycles after the loop opens.
- grant is ignored during start and refresh, with nothing queued.

## Performance

Every figure below comes from the full `signoff run signoff/culflash.toml` that `.ci/run` made on a clean clone of commit 7c6a714 on 2026-12-23, at the specification's three corners and, for two trip rows, at ff_hot with the supply at 1.08 V and, for two loop rows, at ff_hot and tt at 1.32 V and -40 °C, with 30 fixed-seed mismatch samples where a row says so. "Extracted channel" means the drawn channel, extracted, in a converter whose ladder, bias block, buffers and sequencer are on the schematic. "Schematic" rows take the channel apart and run its schematic with estimated wire loads. The rows from the A1 offset on are the project's own. signoff labels every transistor row "on the schematic" because the converter's other cells have no layout.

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

Three project rows miss on the extracted channel and stand in `signoff/pending`, so the run ends SIGNOFF OPEN: the step at ss_cold and the trip sigma at +150 and -150 mV with ff devices at 1.08 V and 85 °C, where sample 6's channel -3 does not trip within the sweep and the other 29 samples give 3.61 mV at both thresholds. The channel's own configuration, `signoff/channel.toml`, ends SIGNOFF PASS in the same run: no DRC error, an LVS match and its settling at tt within 0.013 mV. All four planted faults are caught: A1's sense inputs crossed by the a1_gain row, M7 drawn in place of half of M6 by LVS, the sequencer's phase counter one bit short by its bench, and the latch's input pair at minimum length by the model's trip-sigma row at ff_hot, 2.68 mV against 2.5 (`doc/notes/circuit-fault.md`).

![The ramp's codes at tt, extracted channel](transfer.png)

![Trips of channels +3 and -3 before and after calibration, extracted channel](trips.png)

## The model

`model/` is a Python model of the transition levels. After calibration channel j trips at

    T_j = thr_j + (V_latch,j - B_j - G_cos,j (dV_open,j + dV_drift,j - dV_aux,j)) / A_j + v_noise

| Term | Meaning | Measured on |
|---|---|---|
| thr_j | the ladder's tap difference, 50j mV ideally | the ladder cell, with mismatch |
| A_j | the preamplifier's gain with both pairs steered by 50j mV, at its calibrated operating point | the preamplifier's deck, schematic |
| G_cos,j | the gain from C_os to op - om, so G_cos/A is gm6/gm1 | the preamplifier's deck, schematic |
| B_j | op - om at which A1 balances, where the loop leaves the preamplifier | A1's deck, schematic; at tt without mismatch, op - om probed in the comparison run, extracted |
| V_latch,j | op - om at which the latch flips, with its kickback | the latch deck on the drawn latch, carved from the extraction |
| dV_open,j, dV_drift,j | the step on C_os when the loop gate opens, and its drift until the channel's sample | C_os probed in the comparison run, extracted |
| dV_aux,j | the change of vaux, M7's gate, between calibration and conversion | vaux probed in the comparison run, extracted |
| v_noise | the input-referred noise of preamplifier and latch | .noise of the preamplifier and an estimate for the latch |

Before calibration the hold nodes sit at their preset and the channel trips at thr_j + V_os,j + V_latch,j / A_j, where V_os,j is the preamplifier's input-referred offset there. The offsets come from seeded 30-sample mismatch runs of the model's own block decks at the bench's corner, not from device areas. A1's finite gain leaves (C_os - vaux)/G_A1 at op - om. With at least 60 dB and C_os within 150 mV of vaux that is under 0.15 mV there and under 0.02 mV at the input, so the model carries it only inside B_j where B_j is probed.

The model bench runs the block decks at every corner and sample. At tt it also draws its own 30 seeds and runs the whole extracted converter without mismatch in 0.5 mV steps over ±3.5 mV about each level that the block decks predict. It prints the largest gap between the model's levels and the transistors', and beside it the transistors' largest gap from the ideal thresholds.

In the run named above the model's levels lie within 0.32 mV of the transistors', whose largest gap from the ideal thresholds is 3.18 mV, so the ideal thresholds alone would miss the project's 1 mV row. `tests/test_model_levels.py` checks that against the levels recorded from an earlier run of the bench. In the run of 56da3df the block decks' levels, before the comparison run adds the terms it probes, lay within 0.26 mV. In the run named above the probed terms again move each level by less than 0.25 mV, and the block decks' levels alone were not compared.

## Systematic error by channel

At tt without mismatch every extracted channel trips 1.5 to 3.2 mV below its ideal threshold. The model names the cause of each part. The table gives each term's share in mV at the input, from the model bench's comparison in the run named above (`python3 -m model.report` on its `model.json`).

| Channel | Ladder | Drawn latch | A1 balance | C_os step | C_os drift | vaux | Model | Transistors | Left over |
|---|---|---|---|---|---|---|---|---|---|
| -3 | +0.96 | -2.50 | +0.01 | -0.14 | +0.01 | -0.13 | -1.79 | -1.77 | +0.02 |
| -2 | +0.64 | -2.38 | +0.01 | -0.15 | +0.02 | +0.07 | -1.79 | -1.48 | +0.31 |
| -1 | +0.32 | -2.32 | +0.01 | -0.15 | +0.04 | +0.07 | -2.04 | -1.73 | +0.30 |
| 0 | +0.00 | -2.30 | +0.01 | -0.16 | +0.05 | +0.07 | -2.33 | -2.03 | +0.30 |
| +1 | -0.32 | -2.32 | +0.01 | -0.17 | +0.06 | +0.07 | -2.67 | -2.37 | +0.30 |
| +2 | -0.64 | -2.38 | +0.01 | -0.19 | +0.07 | +0.07 | -3.06 | -2.75 | +0.31 |
| +3 | -0.96 | -2.50 | +0.01 | -0.21 | +0.08 | +0.07 | -3.50 | -3.18 | +0.32 |

- The drawn latch has an offset of its own, -19.7 mV in a rising sweep and -25.2 mV at a single edge, against 0 for the schematic. Its clock wiring couples unequally onto the StrongARM's internal nodes (`doc/notes/drawn-latch-offset.md`). Over the preamplifier's gain it lowers every threshold by 2.3 to 2.5 mV, and this is the systematic error of channel +3 that the trip bench shows.
- The benches drive the ladder's ends through 10 Ω from each reference. Its 64 µA drops 0.64 mV across each, so the ladder spans 198.7 mV and the outer thresholds, six of its eight segments, are ±149.05 mV, as the model's ladder deck gives. A system whose references drive the ladder harder loses less.
- The step on C_os when the loop gate opens, its drift while the loop is open and the change of vaux each move a threshold by less than 0.25 mV.
- About 0.3 mV is left unexplained in channels -2 to +3. The latch deck drives the latch from ideal sources with the preamplifier's output resistance and capacitance, while in the converter the latch's kickback works into the drawn op and om nets, whose wiring differs by 9.5 fF.

The latch's memory of its last decision is the largest effect that the model does not carry as an equation. A single edge and a rising sweep differ by 5.5 mV at the latch, 0.7 mV at the input. The comparison's staircase rises, so the model uses the rising sweep's figure.

## Offset before and after calibration

Calibration removes the preamplifier's offset at its output, so what remains is the latch's and A1's offsets over the preamplifier's gain. The table gives the trip error of channels +3 and -3 in mV over 30 fixed-seed samples, input-referred with the latch included.

| Corner | Channel | Before, extracted (mean, sigma) | After, extracted (mean, sigma) | Before, model (sigma) | After, model (sigma) |
|---|---|---|---|---|---|
| ss_cold | +3 | 26 of 30 within ±20 mV, one beyond 200 mV, so no sigma | -1.90, 1.28 | 2.62 | 1.02 |
| ss_cold | -3 | 10.34, 21.17 | -0.36, 1.33 | 3.07 | 1.43 |
| ff_hot | +3 | -10.52, 11.27 | -4.10, 1.65 | 2.63 | 1.73 |
| ff_hot | -3 | -11.56, 11.89 | -2.50, 1.66 | 3.06 | 2.25 |

The transistor figures before calibration come from `make offset` on the extracted channel (`doc/offset.md`, run at 4a0f4e9), and those after it from the trip bench of the run named above. The model's figures come from its block decks in the same run, where the model bench draws each sample's offsets. After calibration the model's sigma lies within 0.5 mV of the transistors' at both corners. Its means, -2.8 and -1.3 mV at ss_cold and -6.0 and -4.8 mV at ff_hot, lie 0.9 to 2.3 mV below the transistors', because its samples take the latch's offset at a single edge, while the trip bench sweeps upwards, and at tt the drawn latch's offset in a rising sweep is 5.5 mV nearer zero at the latch.

Before calibration the model and the transistors disagree by a factor of four to seven. The model takes the latch at its calibrated input common mode of 0.6 vdd. In the transistor run nothing regulates the preamplifier's output common mode before calibration, and we found it near 0.4 V in the far-off samples at ss_cold, where the StrongARM's input pair barely conducts and the latch keeps memory of its last decision (`doc/notes/offset-before.md`). The figure before calibration is therefore that of the converter as it leaves its preset, not of the preamplifier alone.

## Linearity and SNDR

In the model bench's run at tt in the run named above, the model draws 1000 converters from the spreads of its block decks, 30 seeds with seven channels each, around its nominal levels of the comparison. INL is each transition's distance from its ideal level, so it carries the systematic error of the next section.

| Figure | Median of the converters | 99th percentile |
|---|---|---|
| Worst INL of a converter | 0.087 LSB | 0.133 LSB |
| Worst DNL of a converter | 0.056 LSB | 0.115 LSB |

The SNDR comes from a coherent sine of 190 mV at 1021 cycles in 8192 samples, quantized with each drawn converter's levels and the input-referred noise below, and reconstructed at each code's midpoint. Its median over the converters is 19.85 dB, against 19.93 dB for an ideal 3-bit quantizer with the same sine.

![INL and DNL over the drawn converters, model at tt](linearity.png)

![Spectrum of the model's sine record with its nominal levels at tt](spectrum.png)

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate. The preamplifier's input-referred noise is 246 µV rms from .noise at its calibrated operating point at tt, integrated from 500 kHz to 2.5 GHz, with the poly resistors making 1.7% of its output noise. The latch's noise is a hand estimate from the kT/C of its integrating nodes and its input pair's noise over a 100 ps integration, with round values of 5 fF and 60 µS read from the cell, about 2 mV at its own input. Referred through the preamplifier's gain, the two give 0.35 mV rms at the input, under a hundredth of an LSB.

## Supply current and area

The converter draws 3.67 mA at tt from a 1.2 V supply at 250 MS/s, with A1 and A2 biased (ramp bench, extracted channel). One channel measures 251.4 by 113.1 µm, 28,427 µm², drawn and extracted (`doc/channel_layout.png`). The routed sequencer has 153 cells in a core of 7,105 µm². The ladder, bias block and buffers are not drawn, so the converter's area is not known yet. Seven channels and the sequencer come to about 0.21 mm².

![The channel's layout](channel_layout.png)

## Known limitations

These stand in `signoff/pending` with their best figures.

- After a full-scale step that arrives 3.7 ns before the sampling edge, the extracted latch decides too late at ss_cold. The step bench counts 3 wrong decisions of 18.
- At 500 MS/s the first valid sample after calibration can read wrong.
- The trip-point sigma misses its 2.5 mV limit with ff devices at 1.08 V and 85 °C. There the preamplifier's outputs sit at 0.65 V, under the steered input device's gate, and its gain at the ±150 mV thresholds falls to 3.5, against 6.2 at ff_hot. The extracted channel's sigma is 3.61 mV at both thresholds over 29 samples, and in the thirtieth channel -3 does not trip within the bench's sweep. Three attempts on the preamplifier's loads, vcm_ref and bias current did not meet the limit (`doc/notes/trip-sigma-low-supply.md`).
- vaux moves by 7 to 25 mV over a ramp on the extracted channel.

## Benches

Every transistor bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of its rows. The benches that hold a whole channel simulate the drawn channel extracted: Magic's capacitance extraction with each transistor's fingers joined (`culflash/extraction.py`). The loop, follower, A1 offset, preamplifier, gate and latch benches take the channel apart and run its schematic with estimated wire loads. The model bench runs its own block decks on the schematic's cells, with the drawn latch carved from the extraction, and the whole converter extracted.

| Bench | Resolution |
|---|---|
| ramp | 2 mV a sample from 9 mV below each threshold to 9 mV above, so a transition is placed to ±1 mV (0.02 LSB) |
| ramp_500 | the ramp bench's steps at 500 MHz with rate high, from the first valid sample at edge 182 |
| sine | 32 samples of half a 190 mV sine at 250/64 MHz after one granted refresh; each sample's distance from its code's interval is exact |
| ready | settle_mv between the clock edges ten cycles and one cycle before cal_loop falls, with each channel's M1 shifted by 8 mV |
| trip | 1 mV a cycle within ±12 mV of the ideal threshold and 2 mV a cycle out to ±20 mV, so each trip is placed to ±0.5 mV |
| hold | 0.5 mV a cycle over ±8 mV, two sweeps at least 2.04 µs apart |
| step | 18 decisions of channels -3, 0 and +3 around full-scale steps that end 25 mV beyond the threshold and arrive 3.7 ns before the sampling edge. A step that arrives 1.9 ns before the edge gives wrong decisions at tt and ff_hot too (extracted channel, `doc/notes/step-after-full-scale.md`). |
| model | the whole converter in 0.5 mV steps over ±3.5 mV about each of the model's levels, so each transition is placed to ±0.25 mV |
| offset_before | 1 mV a cycle within ±20 mV of the ideal threshold, 2 mV a cycle out to ±40 mV and 8 mV a cycle out to ±200 mV |

Block benches, run with `make blocks` on 2026-12-21 before the channel was extracted (schematic; they were not run again). Since then A1's PMOS cascodes, which the preamp bench contains, went from 2/1 to 2/0.4 µm, and the sequencer model's output delay in d_cosim from 10 to 100 ps. The seq_cosim row comes from `signoff sim signoff/culflash.toml seq_cosim` on the tree with the 56-cycle calibration and the 10 ps delay.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| preamp | gain at the ±150 mV thresholds | 7.88 | 8.07 | 6.17 |
| preamp | differential output pole in conversion, A1 and A2 following (MHz) | 142 | 99 | 206 |
| preamp | differential output pole in calibration, A1 and A2 sensing (MHz) | 75 | 56 | 106 |
| preamp | common-mode output pole (MHz) | 25.8 | 20.3 | 34.1 |
| preamp | change of op - om for C_os and C_cm stepped together, per volt | 0.85 | 0.99 | 0.66 |
| preamp | correction range at the input (mV) | ±14.6 | ±14.3 | ±15.1 |
| gates | loop gates and every selector of A1 and A2, largest on-resistance from 0.3 to 0.9 V (kΩ) | 6.7 | 16.9 | 4.5 |
| gates | input gate, largest on-resistance from 0.65 to 0.95 V (kΩ) | 0.66 | 1.74 | 0.43 |
| latch | resolution of 10 mV after the clock edge (ps) | 529 | 866 | 401 |
| latch | supply current at 250 MHz (µA) | 14.0 | 11.5 | 17.9 |
| ctrlbuf | smallest break-before-make gap (ps) | 446 | 618 | 361 |
| seq_cosim | en to ready through d_cosim (ns) | 375.6 | 375.6 | 375.6 |

The preamp bench steps C_os and C_cm together when it measures the gain from the hold nodes. The model's preamplifier deck steps C_os alone and gives 0.841, 0.994 and 0.647, which the model uses. The conversion pole falls short of the plan's 110 MHz at ss_cold and stays listed in `signoff/pending`.

`make crossings` runs the shortest bench of each block once at four crossings of the specification's ranges: ss devices at -40 °C and 1.08 V with typical passives and with bcs passives, ff devices at 85 °C and 1.08 V, and ff devices at 85 °C and 1.32 V with wcs passives. Its run on 2026-12-23 at 7c6a714 is in `doc/crossings.md` (schematic). The preamplifier's gain at the ±150 mV thresholds falls to 3.5 with ff devices at 85 °C and 1.08 V, where the steered input device sits at the edge of triode, and stands in `signoff/pending`. The offset loop and the common-mode loop have 60.5° and 55.4° with ss devices and bcs passives. The step bench makes 2 wrong decisions of 18 with ss devices at -40 °C and 1.08 V, with typical and with bcs passives, and none at the other two crossings. Before A1's cascodes were shortened it made none.
