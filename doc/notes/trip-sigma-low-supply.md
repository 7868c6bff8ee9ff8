# Trip-point sigma with ff devices at 1.08 V and 85 °C

The trip rows ran their mismatch at ss_cold and ff_hot. A corner inside the specification's ranges that they left out is ff devices with bcs passives at 85 °C and the supply at its low end, 1.08 V, and two project rows now hold the trip sigma there: trip_sigma_p150_fast_low_supply and trip_sigma_m150_fast_low_supply, the ff_hot corner with vdd at 1.08 V. Both miss, and the design is unchanged.

## The miss

The trip bench, unchanged, gives the figures below. The extracted ones come from the clean-clone `.ci/run` of 56da3df, which repeated a scratch run of the same tree to the last digit, and the schematic ones from a scratch run (`signoff sim signoff/culflash.toml trip --corner ff_hot --at vdd=1.08 --samples 30 --schematic`).

| Netlist | Sigma at +150 mV | Sigma at -150 mV | Means | Samples measured |
|---|---|---|---|---|
| extracted channel | 4.15 mV | 3.39 mV | -6.5 and -5.0 mV | 29 of 30 |
| schematic | 2.84 mV | 4.00 mV | -0.8 and +1.1 mV | 30 of 30 |

In sample 16 of the extracted channel, channel -3 trips beyond the ±12 mV sweep, so the post-processing stops and both rows lack a value, which fails them.

After A1's PMOS cascodes were shortened to 2/0.4 µm for the offset loop's margin (see the note on that loop at -40 °C and 1.32 V), the clean-clone `.ci/run` of 7c6a714 gives 3.61 mV at both thresholds over 29 samples, with means of -6.75 and -5.78 mV. There sample 16 trips at -13.0 mV, and in sample 6 channel -3 does not trip within the sweep, so the rows still lack a value.

The model bench at the same corner (`signoff sim signoff/culflash.toml model --corner ff_hot --at vdd=1.08 --samples 30`, scratch run) puts the latch's offset at 9.72 mV sigma, A1's at 3.15 mV and the preamplifier's gain at the thresholds at 3.52, for a model trip sigma of 2.93 and 3.83 mV. The same bench at ff_hot gives 10.34 mV, 3.12 mV and a gain of 6.19, for 1.76 and 2.24 mV. The latch and A1 therefore change little between the two corners, and the preamplifier's gain decides.

## Cause

We probed the calibrated operating point of channel +3 in a scratch copy of the preamp bench's deck at this corner, schematic:

| Quantity | ff, 1.08 V, 85 °C | ff_hot |
|---|---|---|
| Tail current of each pair | 215 µA | 245 µA |
| op and om | 0.649 V | 0.79 V |
| Steered input device, across and saturation voltage | 0.38 and 0.37 V | 0.55 and 0.39 V |
| PMOS load, across and saturation voltage | 0.43 and 0.41 V | 0.53 and 0.44 V |
| Output conductance at op | 167 µS | 105 µS |
| Gain at the ±150 mV thresholds | 3.51 | 6.17 |

vcm_ref is 0.6 vdd, so at 1.08 V the outputs sit 0.23 V under the steered device's gate, and that device stays saturated only while op is above its gate less its threshold, 0.875 - 0.17 V. The PMOS load needs vdd less its saturation voltage above op. The constant-gm bias block gives 1.46 times its typical current at this corner (59.7 against 41 µA), which raises both saturation voltages until neither device has room. The two input devices on op and the load then contribute 78 and 77 µS there, against 9 µS from the load resistor.

## Attempts

Every attempt kept the structure and was tried in worktrees that were not committed. Gains come from the preamp bench's deck on channel +3, schematic, and trip sigmas from the trip bench with the same 30 seeds.

| Attempt | Change | Gain at this corner | Trip sigma, schematic | Trip sigma, extracted | Other effects |
|---|---|---|---|---|---|
| 1 | loads 81.6 µm wide (three times), replicas xdp and xpt 9.6 µm, vcm_ref at 0.66 vdd with vaux kept at 0.55 vdd | 5.60 | 1.71 and 2.54 mV, 29 of 30 | 2.73 and 2.73 mV, 30 of 30 | A1's phase margin at ff_hot 55.7 degrees against 62.4, the pole in conversion at ss_cold 74 MHz against 99 |
| 2 | attempt 1 with the bias block's resistor in silicided poly (rsil, 1180 µm by 1 µm), whose rise with temperature lowers the current at 85 °C | 5.90 | 2.26 and 3.54 mV, 29 of 30 | not run | A1's phase margin with ff devices at 1.32 V and -40 °C 49.7 degrees against 53.4, A2's at ff_hot 56.0 |
| 3 | attempt 2 with the preamplifier's mirror xmp at 3 µm, three quarters of the current | 6.15 | 4.18 and 6.11 mV, 30 of 30 | not run | the pole in conversion at ss_cold 70 MHz |

The sample that attempts 1 and 2 lost on the schematic stopped with a timestep too small at the clock node early in calibration (samples 5 and 2). The extracted figure of attempt 1 comes from today's extraction with the load devices, the replicas and the divider resistors edited to attempt 1's sizes, so it lacks the wider loads' own wiring.

Before choosing attempt 1 we tried further sizings on the preamp bench alone: loads two to four times as wide and 0.67 to 1 µm long, input pairs 21 and 28 µm wide or 3 µm long, load resistors doubled, vcm_ref from 0.62 to 0.72 vdd and the preamplifier's current at 0.6 and 0.75 of its value, with and without the silicided bias resistor. The gain at this corner stayed between 3.2 and 6.2 in every one. Below 4.7 the loads or the input pairs were left at the edge of saturation, and above it the gain is held by the output conductance of the 2 µm pairs and 1 µm loads at this current. Raising vcm_ref without widening the loads puts the loads in triode, and widening the pairs raises their sources by as much as their saturation voltage falls, so the room across them does not grow.

None of the attempts meets the rows. Attempt 1 comes closest on the extracted channel, but it takes A1's phase margin at ff_hot to within 0.7 degrees of its row and slows the preamplifier at ss_cold, where the step and trip_settle rows already miss, so the design keeps its sizes and both rows stand in `signoff/pending`. The model's terms at a gain near 6 give 1.7 to 2.2 mV, while attempt 1's extracted channel lies about 0.9 mV above that, which we have not explained. Attempt 3 shows that less current does not help on the schematic, although its gain is the highest.
