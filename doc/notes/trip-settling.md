# Settling on the trip bench's mismatch samples

The trip bench carries the shipped calibration on channels +3 and -3 with the kit's mismatch, and prints settle_mv, the largest change of C_os or C_cm over the last ten cycles of calibration. The project's own row holds every one of the 30 samples at ss_cold to 1 mV. Each attempt below is `signoff sim signoff/culflash.toml trip --corner ss_cold --samples 30` (schematic).

| Attempt | Design | Samples over 1 mV | Largest |
|---|---|---|---|
| 1 | A1 as first redesigned, 0.2 pF load on its output in every mode | 5 of 30 | 6.81 mV |
| 2 | A1 with the loop gate's control, load off and half its degeneration shorted in the preset | 1 of 30 | 1.43 mV |
| 3 | attempt 2 with A2's tails doubled, so that C_cm's preset slews faster | not run | |
| 4 | attempt 2 with A1's follow sources switched at their drains, their gate line biased in every mode, and A1's input pair 6 by 1 µm | 0 of 30 | 0.25 mV |

In attempt 1 each failing sample entered the sense phase with C_os 40 to 60 mV short of vaux, because the follower had not finished the preset, and C_os then slewed at about 0.6 mV/ns. Attempt 2 finishes the preset (see the note on A1 as a follower and the preset).

The one sample left in attempt 2 (sample 13) holds C_os of channel +3 64 mV below vaux. Its C_os slews down at about 0.6 mV/ns from 146 to 250 ns, overshoots by 19 mV and is still moving by 1.4 mV in the last ten cycles. C_cm of both channels is preset to the bias line, 70 to 200 mV from its calibrated value, and is still slewing at 1.7 mV/ns until about 220 ns, so the offset loop works on a preamplifier whose output common mode is still moving. Attempt 3 doubled A2's tails for a faster preset of C_cm, but the common-mode loop then had 48.3° at ss_cold (loops bench, `--corner ss_cold`), under the specification's 55°, so it was dropped before the trip run. Attempt 2's figure was 1.44 mV in the full sign-off run after the clock pin of the channel benches got 60 fF.

Attempt 4 came from the ramp bench's vaux, whose cause was A1's start in follow mode (see that note). With A1's follow sources switched at their drains, the folding nodes carry less capacitance in calibration. Traced with vaux, C_cm and the outputs saved (14 samples, scratch copy), sample 13's C_os moves at 0.9 mV/ns instead of 0.65 mV/ns early in the sense phase and comes to rest 36 ns sooner, with the preset of C_os and C_cm almost unchanged. With the smaller input pair as well, sample 13 settles to 0.25 mV and the worst of the 30 samples is that one, in the full `signoff run signoff/culflash.toml` on a scratch copy of the tree with attempt 4 (schematic). The smaller input pair came with it for the offset loop's margin at the crossings (see the note on A1's offset and gain). The row is met.

## On the extracted channel

Since the channel is simulated extracted, the same row runs on Magic's extraction of the drawn channel (`signoff sim signoff/culflash.toml trip --corner ss_cold --samples 30`, extracted channel, the rest schematic). The mismatch draws differ from the schematic's, because the extraction lists its devices in another order.

| Attempt | Design | Samples over 1 mV | Largest |
|---|---|---|---|
| 5 | attempt 4 as first drawn, 48 cycles of calibration | 11 of 30 | 4.54 mV |
| 6 | the load replica redrawn with the schematic's 3.2 µm fingers | 3 of 30 | 3.47 mV |
| 7 | attempt 6 with 56 cycles of calibration | 1 of 30 | 1.03 mV |
| 8 | attempt 7 with A1's PMOS cascodes at 2/0.4 µm instead of 2/1 µm | 0 of 30 | 0.69 mV |

Attempt 6 mends the operating point of the common-mode loop, and the samples left are slowed by the wiring inside the drawn A1 (see the note on the extracted channel). Attempt 7 gives the loops 8 more cycles, and READY rises at 373 ns. Its figures come from the full sign-off run on a clean clone of a73b157 (extracted channel). The one sample over, sample 21, overshoots on C_os of channel +3 by 13 mV and then creeps back by 1 mV over the last ten cycles. Attempt 8 came from the offset loop's phase margin at 1.32 V and -40 °C (see the note on that loop). The shorter cascodes raise A1's folding pole, and in the drawn A1 each folding node carries 15 to 16 fF of wiring. In the full sign-off run on a clean clone of 7c6a714 sample 21 moves by 0.12 mV, the worst sample is sample 2 at 0.69 mV, and the row is met.
