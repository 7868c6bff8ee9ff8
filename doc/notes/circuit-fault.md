# The circuit fault

The fourth planted fault is a slip in a block that the model reads, planted in the schematic and the layout together, and aimed at the model's trip-point sigma at +150 mV. The model's block decks simulate the drawn latch carved from the extracted channel, so a slip in the latch's layout reaches them only through `make gds`, which the fault's build runs.

## The slip

`tests/faults/latch_pair_short.patch` draws the StrongARM's input pair at the minimum length, 0.13 µm instead of 0.5 µm, in `cells/latch.spice` and `layout/latch.py`. Its area falls from 0.6 to 0.16 µm² a device, so its threshold mismatch about doubles. On a scratch copy with the patch and `make gds`, the model bench with 30 samples gave these figures:

| Corner | Row | Without the slip | With the slip |
|---|---|---|---|
| ff_hot | model_trip_sigma_p150 | 1.73 mV | 2.68 mV |
| ff_hot | model_trip_sigma_m150 | 2.25 mV | 2.22 mV |

The +150 mV row fails at ff_hot, where the preamplifier's gain is least. The -150 mV row does not move, because the samples' draws of channel -3 change with the devices' new order and its sigma of 30 samples is no better than about 13%. The fault's entry therefore names the +150 mV row.

## Candidates that did not serve

We estimated each candidate as the root sum of the latch's and A1's offset sigmas over the preamplifier's gain, from scratch runs of the latch, a1_offset and preamp benches.

| Slip | Estimate at ff_hot | Why not |
|---|---|---|
| The preamplifier's load resistors at half value | 1.82 mV | the current sources set most of the gain, which fell only from 6.17 to 5.69 |
| The preamplifier's pairs at 0.5 µm length | 1.84 mV | the gain fell at ss_cold, not at ff_hot |
| The latch's input pair at one finger of 0.6 µm | 1.66 mV (model run) | the regeneration pair dominates the latch's offset |
| The preamplifier's pairs at half width | the model's calibration fails | the gain at ff_hot falls to 1.2, the model's Newton calibration of the preamplifier does not converge and the bench exits with an error, and a crash is no catch |
