# Trip-point sigma, recorded attempts

The specification holds the trip-point sigma at ±150 mV to 2.5 mV after calibration, on 30 mismatch samples at ss_cold with the latch included. The trip bench calibrates channels +3 and -3 on the real ladder, bias and control buffer, then ramps the input by 0.5 mV a cycle over ±8 mV through each threshold. Every run below is the schematic, through `signoff sim` with the kit's mismatch libraries and signoff's fixed seeds.

| Attempt | Design | Corner | Measured samples | Sigma at +150 mV | Sigma at -150 mV |
|---|---|---|---|---|---|
| 1 | first cut: 10 µA replicas of 2 µm by 2 µm, degenerated followers | tt | 24 of 30 | 1.94 mV | 2.14 mV |
| 2 | replicas and tails 4 µm long | tt | 7 of 30 | | |
| 3 | 40 µA replicas, follower degeneration shorted, wider trims | tt | 30 of 30 | 2.70 mV | 2.26 mV |
| 4 | attempt 3 with 0.2 pF on vaux and vcm_ref, gear integration | ss_cold | 28 of 30 | 3.61 mV | 3.11 mV |
| 5 | faster preamplifier with resistor loads, gain 8.07 at ss_cold, first cut's A1 | ss_cold | 8 of 10 | 3.47 mV | 2.69 mV |
| 6 | A1 undegenerated in weak inversion with the loop gate's control, faster preamplifier, sweeps to ±20 mV | ss_cold | 30 of 30 | 1.14 mV | 1.14 mV |

The sigmas of attempt 1 are over the 24 samples that were measured. In attempt 1, 3 samples did not cross within ±8 mV and 3 failed at the operating point. Attempt 2 failed because the tail bias line settled too slowly. The causes and fixes are in the notes on preset speed and trim range, on the bias line and on the operating point with mismatch.

In attempt 4 the two samples that were not measured tripped outside the ±8 mV ramp on one channel each. The plan's budget adds to 1.7 mV, from the latch (12 mV over a gain of 8), A1, the ladder and kickback. The preamplifier bench gives a gain near 10 at the ±150 mV thresholds at tt, and a mismatch run of the latch alone (a scratch deck, not kept in the repository, 30 samples at ss_cold) gave an offset sigma near 10 mV, so the latch accounts for about 1 mV. We have not yet split the rest between incomplete settling of the loops under mismatch, kickback memory at the preamplifier outputs, and A1's offset over its 43 dB of gain. The rows stay pending with the figures of attempt 4.

Attempt 5 ran 10 samples only (`signoff sim signoff/culflash.toml trip --corner ss_cold --samples 10`, commit "Faster preamplifier with resistor loads, its own tail replica, and the common-mode loop sized for it"). In sample 1 channel -3 and in sample 6 channel +3 tripped outside the ±8 mV ramp. It still carries the degenerated A1 of the first cut, whose 21.6 mV sigma over a gain of 8 is 2.7 mV at the input, so it says little about the preamplifier's own share.

Attempt 6 is the design of this tree, from the full sign-off run that the README's table names. A1's offset, 2.08 mV sigma at ss_cold on its own bench, now reaches the input divided by the preamplifier's gain of about 8, and every sample trips inside the sweep. Both trip rows are met.
