# Decisions after a full-scale step

The step bench calibrates channels -3, 0 and +3 with the shipped sequence and then steps each input from -200 mV to 25 mV above the channel's threshold, and from +200 mV to 25 mV below it. Each step starts 200 ps after a clock edge and takes 100 ps, so the next edge sees the new input 3.7 ns after it arrived. The bench checks the last decision before each step and the two after it, 18 decisions in all.

With the present preamplifier the bench counts 2 wrong decisions at ss_cold and none at tt or ff_hot (`signoff sim signoff/culflash.toml step` at each corner, schematic). Both wrong decisions are the first after a step of 375 mV: channel +3 reads low at 175 mV after the step up from -200 mV, and channel -3 reads high at -175 mV after the step down from +200 mV. Channel 0, whose steps are 225 mV, decides right. The next decision after each step is right.

The cause is the preamplifier's differential output pole, 29 MHz at ss_cold, or a time constant of 5.5 ns. The outputs clip during the hold at ±200 mV, and in 3.7 ns they cannot swing through the 350 mV that lies between the clipped level and the far side of the threshold. The fix is the faster preamplifier of the plan, with a differential pole of at least 110 MHz at ss_cold, which is not in this tree yet. The step row stays open until then.

With the preamplifier rebuilt for speed (about 99 MHz at ss_cold with A1 and A2 following, see the note on preamplifier speed) the bench counts no wrong decision at ss_cold, tt or ff_hot (`signoff sim signoff/culflash.toml step --corner C`, schematic).

## Steps nearer the sampling edge

No requirement sets a step response, and the step row holds the bench's 3.7 ns. To see how much of that time the channel needs, we moved the bench's three step times later in scratch copies of the deck, keeping the 100 ps rise, and ran `signoff sim signoff/culflash.toml step --corner C` on 592b76b (extracted channel). The table gives the wrong decisions of 18.

| Step arrives before the sampling edge | tt | ss_cold | ff_hot |
|---|---|---|---|
| 3.7 ns, the bench | 0 | 3 | 0 |
| 2.0 ns | 0 | 5 | 0 |
| 1.9 ns | 2 | not run | 1 |
| 1.8 ns | 2 | not run | 2 |
| 1.5 ns | 4 | not run | 3 |
| 1.0 ns | 6 | not run | 5 |

The 3.7 ns figures come from the clean-clone `.ci/run` of 592b76b. At 0.5 ns the bench's post gave no figure at tt, because the input at the pins lay within 20 mV of the threshold at the checked edge (-169.2 mV against -150 mV). The circuit stays as it is.

## Timestep at the clock node

The first run of the bench with the new channel at tt stopped with "timestep too small" at the clock node, 206 ns into calibration. The channel benches drive the clock buffer's input through 50 Ω with nothing else on it, so the node's time constant was under a picosecond, far stiffer than anything else in the deck. The shared calibration include now puts capacitance on that node for the route to a clock pin. 20 fF served the step bench, but the hold bench at ff_hot still stopped there 202 ns into its run, with gear and with the default integration, and 60 fF let it run through. The include has 60 fF.

With 60 fF the step bench at tt then stopped at the clock node with gear, at 238 ns, with or without a higher iteration limit a time point (itl4 of 40). With the default integration it runs at every corner with no wrong decision (`signoff sim signoff/culflash.toml step --corner C`, schematic), so the bench no longer sets gear.

## Crossings after the shorter A1 cascodes

After A1's PMOS cascodes went from 2/1 to 2/0.4 µm (see the note on the offset loop at -40 °C and 1.32 V), `make crossings` at 7c6a714 counts 2 wrong decisions of 18 on the schematic with ss devices at -40 °C and 1.08 V, with typical and with bcs passives, where the run of 2026-12-21 counted none. The step row at ss_cold on the extracted channel stays at 3 of 18. We have not traced which decisions these are or why the cascodes change them, and nothing is mended yet.
