# CPU time of the benches

The first landing's whole `.ci/run` took 220 CPU minutes and 34 minutes on 8 cores. The whole converter simulates at about 0.6 CPU seconds per nanosecond at ss_cold with a few runs side by side, and about 1.1 with eight. Each run takes about 60 time points a clock cycle, set by the latches, whatever the maximum step, so the levers are the simulated time and the maximum step.

## Cuts

Every cut was checked by running the bench at ss_cold before and after it (`signoff sim signoff/culflash.toml BENCH --corner ss_cold`, schematic, on a machine shared with other runs, so CPU times vary by about 20%).

| Bench | Before | After | Resolution after | Figures before | Figures after | CPU before | CPU after |
|---|---|---|---|---|---|---|---|
| ramp | 1170 ns, 2 mV a sample over ±200 mV | 640 ns, 2 mV a sample from 9 mV below each threshold to 9 mV above | 2 mV | 0.0778 LSB, idd 1.598 mA, asymmetry 5.74 mV, vaux 1.07 to 1.32 mV | 0.0779 LSB, idd 1.598 mA, asymmetry 5.75 mV, vaux 1.60 to 2.35 mV | 761 s | 367 s |
| sine | 1000 ns, 128 samples at 250/256 MHz | 724 ns, 64 samples at 250/128 MHz, refresh granted at edge 88 | | 0.0525 LSB | 0.117 LSB | 665 s | 535 s |
| ready | 450 ns, matched channels | 356 ns, channels skewed by ±20 mV | | ready 341.2 ns | ready 341.2 ns, settle 1.02 mV | 516 s (first landing) | 267 s |
| trip | 670 ns, one sweep after the other, 0.5 mV a cycle over ±8 mV | 480 ns, both sweeps at once, 1 mV a cycle over ±12 mV and 2 mV to ±20 mV | 1 mV, 2 mV beyond ±12 mV | nominal -0.25 mV at +150 mV and +1.25 mV at -150 mV, settle 0.116 mV | nominal +0.50 and +1.50 mV, each within a step of before, settle 0.116 mV | 92 s | 77 s |
| hold | 2450 ns, 1.84 µs between trips | 2648 ns, at least 2.04 µs between trips | 0.5 mV | | shift 0.5 mV, interval 2.164 µs at ff_hot | | 454 s at ff_hot |

The ramp's vaux figure now runs from the first valid sample, 346 ns, where it used to start at 360 ns, so it includes the recovery of vaux after calibration. From 360 ns the new ramp gives much the same vaux change as the old one at ff_hot (7.83 against 7.40 mV on channel +3, both with a 400 ps maximum step), and from 346 ns it gives 17.2 mV there.

The sine is twice as fast as before. Its steepest slope, 2.3 mV/ns, lags a preamplifier with a 110 MHz pole by 3.4 mV, or 0.07 LSB, which the plan allows. The present preamplifier has a 29 MHz pole at ss_cold, and the sine figure there rose from 0.052 to 0.117 LSB. At tt and ff_hot it reads 0.080 and 0.079 LSB.

A 400 ps maximum step in place of 100 ps removed 23% of the iterations of a channel bench and 7% of the ramp's CPU time, and changed no figure by more than 0.01 mV (ramp and ready at ss_cold, trip nominal at ss_cold). The whole-converter decks keep it. The channel decks run with gear, and there the larger step stopped one trip sample of 30 and the step bench at ss_cold with a timestep too small, so trip, step and hold keep 100 ps. A 1 ns maximum step or a longer print step removed no further iterations.

The table in `doc/bench_times.md` comes from one `make timing` run with the step bench and the hold bench still at 400 ps, where the step bench stopped at ss_cold. At 100 ps the step bench took 110 s at ss_cold, 120 s at tt and 107 s at ff_hot, and the hold bench 454 s at ff_hot with the same shift as at 400 ps.

## Estimate

From the runs above at every corner that the rows need, on the same shared machine: ramp 1100 s, sine 1440 s, ready 690 s, trip 2080 s for its 30 samples, step 340 s, hold 454 s, loops and startup about 90 s, or about 100 CPU minutes before the A1 offset and follower benches. Eight runs side by side cost 1.6 to 1.7 times as much CPU as a few (ramp 1287 against 761 s, sine 1107 against 665 s), so the whole `.ci/run` may come to about 160 CPU minutes on 8 cores, over the aim of 120. It has not been timed.

## Later changes

With the final channel (A1 with the loop gate's control, the faster preamplifier) the whole `.ci/run` stopped in two benches with a timestep too small. The ramp at tt and ff_hot stopped in the preset at a 400 ps maximum step, and runs to 160 ns passed with 100 ps (trapezoidal) and with gear at 400 ps, so the ramp is back at 100 ps. The hold bench at ff_hot stopped at the clock buffer's input with 20 fF on that node, with gear and with the default integration, and at the control buffer's input with gear and 60 fF. It ran through with the default integration and 60 fF, which it now uses. Each was checked with `signoff sim` at the corner where it had stopped (schematic).

After A1's follow sources were switched at their drains, the sine bench at ff_hot stopped in the preset with a timestep too small at a 400 ps maximum step, and at 200 ps. It ran through at 100 ps (777 s) and with gear at 400 ps (920 s), with the same code error within 0.0001 LSB, so the sine bench is now at 100 ps like the ramp (`signoff sim signoff/culflash.toml sine --corner ff_hot`, scratch copies, four runs side by side, schematic). Other runs on the machine slow each run. The ramp at tt of the tree before the change took 529 s alone and 681 s with three other runs beside it, where the changed tree's took 687 s, so the change itself costs no time.

The clean-clone run of 2bc312c took 162 CPU minutes against 119 for f53f81f a few hours earlier. ngspice's rusage gives 39,605 and 40,626 solver iterations for trip samples 1 and 2 at ss_cold on 2bc312c, and 39,589 and 40,556 on f53f81f, so the channel costs the same. What moved is the machine: eight trip samples of f53f81f ran in 77 to 88 s each at one time, and two of them in 158 and 163 s some ten minutes later with fewer runs beside them.

One lever is left untried in CI. The trip bench with the default trapezoidal integration instead of gear ran all 30 samples at ss_cold on this channel with 33,831 solver iterations a sample on average, against about 40,000 with gear, and gave trip sigmas of 0.87 and 1.41 mV and a largest settle_mv of 0.25 mV, against 0.88, 1.36 and 0.25 with gear (scratch copy of 2bc312c, `signoff sim signoff/culflash.toml trip --corner ss_cold --samples 30`, schematic). Gear went in when some samples of an earlier channel stopped with a timestep too small under the trapezoidal rule.

## Extracted channel

Magic's extraction of the drawn channel has 344 transistors, 63 of them shorted dummies, where the schematic has 147 devices with their fingers, and 1242 wiring capacitors. A trip run at tt took 332 s on that netlist and 152 s with each transistor's fingers joined and the dummies left out (ngspice's rusage, the two runs side by side, 37,114 and 36,846 iterations), so the benches simulate the joined netlist (`culflash/extraction.py`). The first full `.ci/run` on the extracted channel, on a clean clone of a73b157, took 32 minutes 54 seconds and 192 CPU minutes on 8 cores (`/usr/bin/time`), against 21 minutes 40 seconds and 141 CPU minutes for the schematic of a6b1900. That run failed on two items that were then mended or listed. The run of 48edba8, with the 56-cycle calibration, took 32 minutes 54 seconds and 196 CPU minutes, against the budget of 25 minutes and 150 CPU minutes. The calibration's 8 more cycles add 32 ns to every channel and converter bench. The hold bench at ff_hot, started after the 30 trip samples, ends last and sets the wall time.

Two levers were measured on the extracted channel after that run, outside CI and not taken (scratch copies of 4954537, eight runs side by side, run times from the run folders):

| Lever | Before | After | Figures |
|---|---|---|---|
| ramp and sine at a 200 ps maximum step instead of 100 ps | ramp 13.9 and 14.1 min at tt and ff_hot, sine 15.2 to 15.4 min | ramp 13.3 and 13.4 min, sine 14.5 to 14.9 min | the same to 0.0001 LSB at every corner; the ramp at ss_cold also ran through at 200 ps |
| trip with the trapezoidal rule instead of gear | 64.3 min for 30 samples at ss_cold | 61.0 min | all 30 samples ran; sigmas 1.28 and 1.21 mV against 1.38 and 1.23, settle_mv 1.02 against 1.03 mV in sample 21 |

Each saves about 5%, far from the 46 CPU minutes that the budget needs. Every channel and converter bench simulates the whole calibration, 373 ns, before it measures, and the 30 trip samples, the sine and the ramp take three quarters of the run.

## Iterations

We count cost in ngspice's transient iterations, which do not depend on the machine's speed. Every deck with a transient ends its control block with `rusage traniter trantime`, which prints the transient iterations and the transient's CPU seconds in the run's log. signoff does not take either line for a figure. The startup bench at tt printed the same figures with the line as without it, and no others (`signoff sim signoff/culflash.toml startup --corner tt`, schematic).

ngspice adds up every tran run of one circuit, so a line after the last tran counts them all, and `reset` starts the counts again from zero (both seen on a small RC deck with two tran runs and a reset). The followers bench resets its circuit between its ac runs, so it prints its counts right after its transient. Its figures at tt were the same with the line as without it.

`make iterations` reads the run folders that the last `make test` left and writes `doc/iterations.md`, with runs, iterations and CPU minutes by bench, for the whole-converter decks (those that instantiate the converter), for the other transient decks and in all.

- A transient run whose log lacks either line, holds one that is not a number, or counts no iterations stops it with an error.
- Benches with no transient are listed without counts.
- Command benches are listed as not counted, since their simulations run in decks of their own.
- Fault runs, which signoff keeps in their own folders, are not counted.

Two trip samples at tt took 39,652 and 40,295 iterations and 124.1 and 129.7 CPU seconds in their transients (`signoff sim signoff/culflash.toml trip --corner tt --samples 2`, extracted channel, the two runs side by side).

## Levers counted in iterations

The lock added 30 trip samples at ff_hot, and ramp_500 is new, so both classes had to pay for them. We measured each lever by one run of the bench before and after it at one corner, on scratch copies of this tree with the extracted channel, and compared the bench's figures. The counts are ngspice's, so they do not depend on how many runs shared the machine.

| Lever | Bench and corner | Iterations before | Iterations after | Figures before | Figures after | Taken |
|---|---|---|---|---|---|---|
| trapezoidal rule in place of gear | trip, ff_hot, samples 1 and 2 | 39,753 and 39,753 | 33,583 and 32,925 | four trips from -4.50 to +0.50 mV | the same within 0.0001 mV | yes |
| trtol 14 with gear | trip, ff_hot, samples 1 and 2 | 39,753 and 39,753 | 33,769 and 34,106 | as above | the same within 0.0001 mV | no, the trapezoidal rule saves as much without gear |
| 200 ps maximum step in place of 100 ps | ramp, tt | 64,200 | 59,399 | 0.042633 LSB, 3.6716 mA | 0.042627 LSB, 3.6716 mA | yes |
| 200 ps maximum step | ramp_500, tt | 78,600 | 77,130 | 0.16744 LSB | 0.16684 LSB | yes |
| sine of 32 samples at 250/64 MHz in place of 64 at 250/128 MHz | sine, ss_cold | 73,499 | 61,328 | 0.0237 LSB | 0.0557 LSB | yes |
| 200 ps maximum step on the shorter sine | sine, ss_cold | 61,328 | 57,817 | 0.0557 LSB | 0.0557 LSB | yes |
| trtol 14 | ramp_500 and sine, with the 200 ps step | 77,130 and 57,817 | 77,130 and 57,817 | | the same | no, no effect |
| reltol 2e-3 | ready, ss_cold | 36,156 | stopped at 18 ns | 373.2 ns, 0.553 mV | none: "time reversal in Icarus Shim VPI" | no |

The trapezoidal rule ran all 30 trip samples at ff_hot (993,853 iterations, 33,128 a sample, 55.9 CPU minutes of transient), with sigmas of 1.85 and 1.74 mV. In whole-converter decks the timestep is set by the latches and the sequencer's bridges, so trtol changes nothing there, and a looser reltol lets ngspice step back past a d_cosim event. The shorter sine is the harder case, with twice the slope, and its code error at ss_cold rose from 0.024 to 0.056 LSB.

KLU in place of Sparse on one trip run at tt took the same 33,602 iterations in 90.3 CPU seconds against 91.9, two runs side by side. That 2% is not worth a solver that .noise cannot use, so the decks keep Sparse.

The clean-clone run of 55bbf85 counted 534,592 transient iterations in the whole-converter decks and 2,306,376 in the channel and block decks (`make iterations`), in 266 CPU minutes and 46 minutes 39 seconds on 8 cores. The trip bench's 30 samples at ss_cold took 1,035,867 iterations with the trapezoidal rule, against 1,207,499 with gear on 981f38d, and its settling row moved from 1.03 to 1.02 mV in sample 21. signoff started the runs in the order of the rows, not of the benches in the configuration, so the hold bench and ramp_500 started last and ended the run.

Leaving the 607 wiring capacitors under 0.1 fF out of the joined netlist (of 1242) did not help either. One trip run at tt took 33,689 iterations against 33,602, in no less CPU time, and channel +3's trip moved by one 1 mV step, from -3.50 to -2.50 mV, while channel -3's stayed at -1.50 mV (scratch copy, extracted channel, no mismatch). Those small couplings are part of channel +3's systematic offset, so the benches keep them.
