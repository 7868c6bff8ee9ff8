# CI cost

We count a run's cost in ngspice's transient iterations, which do not depend on the machine, beside its CPU minutes, because these machines' speed varies by 1.7 times from day to day. Every transient deck ends with `rusage traniter trantime`, and the model bench's own decks print theirs the same way. `make iterations` sums them by bench and by class from a sign-off run's folders into `doc/iterations.md`.

## Counts

The counts to keep are those of the benches on 981f38d, with one trip sample at ss_cold for each sample at ff_hot that the locked limits added, and ramp_500 inside the whole-converter count.

| Class | Count to keep | Run of 889e91d | Run of c1ed46d | Run of 56da3df |
|---|---|---|---|---|
| whole-converter decks | 518,735 | 534,592 | 607,511 | 607,511 |
| channel and block decks | 2,680,564 | 2,306,376 | 2,671,777 | 3,671,449 |

The model bench added 72,919 iterations of whole-converter decks, its one comparison run at tt, and 365,401 of block decks: 92 runs of its latch deck, 91 at a single edge for the tt seeds and the samples at ss_cold and ff_hot, and one in a rising sweep at tt. Its A1 and preamplifier decks have no transient.

The two trip rows at ff_hot with the supply at 1.08 V added 30 extracted trip samples, 999,672 iterations of channel decks, which puts that class 990,885 iterations (37%) over its count.

## Levers on the whole-converter class

Four levers were measured on scratch copies before the model landed (`doc/notes/bench-cpu-time.md`). A 200 ps maximum step on ramp, sine and ramp_500 and a 32-sample sine were taken. trtol 14 had no effect, and reltol 2e-3 stopped the ready bench with a time reversal in d_cosim. The model's comparison was priced before it landed, as the architecture asks: its steps are centred on the block decks' levels, so ±3.5 mV covers each transition in 15 samples, and the fault aimed at the model reruns only its block decks.

We also tried to take the model's layout terms from a cheaper deck of seven extracted channels that starts from the operating point with the loops closed, instead of from the converter's own calibration. Its transient ran at about 220 ms an iteration, against 12 ms for the converter from zero, and 273 iterations took 61 s, so we dropped it and read the terms from the comparison run.

The largest lever left is a shorter calibration, which every channel and converter bench simulates and which is a design change.

## Time

| Run | Wall time | CPU | pytest |
|---|---|---|---|
| clean clone of 889e91d | 46 min 12 s | 267 min | 137 passed |
| clean clone of c1ed46d | 39 min 4 s | 200 min | 347 passed |
| clean clone of ecc513b | 38 min 30 s | 194 min | 348 passed |
| clean clone of b285ee3 | 38 min 2 s | 195 min | 351 passed |
| clean clone of 56da3df | 85 min 52 s | 567 min | 351 passed |
| clean clone of 7c6a714 | 81 min 41 s | 498 min | 351 passed |
| clean clone of 592b76b | 81 min 58 s | 528 min | 351 passed |

All ran on 8 cores with an empty HOME under `/usr/bin/time`. The runs of c1ed46d, ecc513b and b285ee3 gave the same table and the same iterations. The run of c1ed46d met a faster machine: its channel iterations cost 2.1 ms and its converter iterations 8.2 ms, against 3.1 and 12.2 ms on the day of 889e91d. On 2 cores it would need about 100 minutes at this run's prices and about 150 minutes at the slower day's, against CI's 120. That estimate is arithmetic on this run, not a run on a 2-core machine.

The run of 56da3df has the trip rows at ff_hot with 1.08 V and met the slowest machine yet: its channel iterations cost 5.4 ms and its converter iterations 17.5 ms, with the same converter iterations as before. On 2 cores it would need about 285 minutes at its own prices, about 120 minutes at the prices of c1ed46d and about 175 at those of 889e91d, against CI's 120. This stands in `signoff/pending` under ci-time.

The runs of 7c6a714 and 592b76b have A1's shorter cascodes and the two loop rows at 1.32 V and -40 °C, and both counted 607,307 converter and 3,664,735 channel iterations. A crossing run shared the machine for the first hour of the run of 7c6a714, so we take the prices of 592b76b, which ran alone: 5.1 ms a channel iteration and 16.1 ms a converter iteration. On 2 cores that run would need about 265 minutes, against CI's 120.

signoff starts the runs in the order of the rows. The model's run at tt is one worker for about 15 minutes, since it draws its 30 seeds and runs the comparison in turn, and it starts after the trip samples.
