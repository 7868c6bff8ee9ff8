# Offset before calibration

The offset_before bench runs the start sequence up to the end of the preset and then sweeps channels +3 and -3 through their thresholds, so the hold nodes keep the values that the followers left on them. `make offset` runs it with 30 samples at ss_cold and at ff_hot on the extracted channel, and `doc/offset.md` holds the figures of the run at 4a0f4e9.

At ff_hot both channels behave as comparators with a large offset. The trips before calibration have a mean of -10.5 and -11.6 mV and a sigma of 11.3 and 11.9 mV at +150 and -150 mV, six to seven times the sigma after calibration.

At ss_cold most samples trip within a few millivolts, but a few lie far away. 26 of 30 samples of each channel trip within ±20 mV. Channel +3 trips 68, 108 and 180 mV above its threshold in samples 15, 13 and 11, and not within the 200 mV sweep in sample 14. Channel -3 trips 27 to 108 mV above in four samples. Channel +3 at ss_cold therefore has no sigma, and channel -3's 21.2 mV is set by its tail.

## Why the tail

Before calibration nothing regulates the preamplifier's output common mode. The PMOS current sources carry almost all of the tail current, and we read the far-off samples as a mismatch between them and the tail devices, which moves the common mode a long way until the common-mode loop's calibration brings it back to vcm_ref. We probed the output nodes of samples 14 and 16 at ss_cold in scratch copies of their run decks with a uniform sweep of 4 mV a cycle over ±200 mV (run by hand in the run folders' copies, not kept):

| Sample | Channel | op and om before the sweep | vcm_ref | Trip |
|---|---|---|---|---|
| 14 | +3 | 0.37 and 0.38 V | 0.64 V | not within 200 mV |
| 14 | -3 | 0.67 and 0.69 V | 0.64 V | 6 mV |
| 16 | +3 | 0.77 and 0.80 V | 0.64 V | 6 mV |
| 16 | -3 | 0.43 and 0.44 V | 0.64 V | 106 mV |

With the outputs near 0.4 V the preamplifier has little gain and the StrongARM's input pair barely conducts, as in the step bench's miss at ss_cold. The trip then depends on the input's history as well. In the first run of the bench, whose sweep started 40 mV below the threshold, sample 16's channel -3 read high at every sample, so its trip lay more than 40 mV below the threshold. With the sweep starting 200 mV below, the same sample tripped 106 mV above (108 mV in the recorded run). The figures in `doc/offset.md` are those of a rising sweep from 200 mV below.

C_cm had not finished its preset when the loop opened in these samples. On sample 14's channel -3 it still rose from 0.406 V at 140 ns to 0.415 V at 150 ns, across the loop's opening at 146 ns. The shipped sequence carries on into the calibration there, so this costs nothing after calibration, but it adds to the common-mode error before it.

## The first run

The first run swept ±40 mV about each threshold at 1 mV a cycle (commit 7da37f7). At ss_cold 6 of its 30 samples tripped outside that range and failed, so it stopped before ff_hot. The sweep now reaches ±200 mV with 8 mV steps beyond ±40 mV and 2 mV steps from ±20 to ±40 mV, and each run costs 35,500 to 38,300 transient iterations, against about 40,000 for a trip sample.
