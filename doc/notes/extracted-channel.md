# The channel extracted

The benches that hold a channel now simulate it as drawn: Magic's capacitance extraction of `layout/channel.py`'s GDS, with each transistor's fingers joined into one device and the shorted dummies left out (`culflash/extraction.py`). Loops, followers, A1's offset, the preamplifier, the gates and the latch stay on the schematic, because they take the channel apart.

## Operating point of the common-mode loop

The first extracted trip run at ss_cold (30 samples) had 11 samples over the 1 mV settling row, up to 4.54 mV, against 0.25 mV on the schematic. Without mismatch, C_cm settled at 362.9 mV on the extraction and at 399.6 mV on the schematic, while the preset left it at about 395 mV in both. The calibration then had 37 mV more to move on C_cm, and the offset loop waited on it.

We compared every transistor of the extraction with the schematic, finger by finger. The load replica xdp and its mirror xpt were drawn as two 1.6 µm fingers each, where the schematic has single 3.2 µm fingers and the loads they bias have 3.4 µm fingers. LVS compares total widths, so it matched, but the narrow fingers' threshold shift moved the loads' current. With the extracted replica's fingers set to 3.2 µm in the netlist alone, C_cm settled at 399.5 mV. `layout/channel_bias.py` now draws them as single 3.2 µm fingers, and the cell grew from 16 to 17 µm high to fit them.

Twenty-seven other devices are drawn with narrower fingers than the schematic gives them (M6 and M7, the latch's pairs, A1's cascodes and follow sources, A2's load mirror, the input gates). Setting all of them to the schematic's finger width in a trip sample's netlist changed its settling from 3.39 to 3.59 mV, so they do not explain what is left.

## Settling after the replica fix

With the replica redrawn, 3 of 30 trip samples at ss_cold settled to more than 1 mV (3.39, 2.64 and 3.47 mV), and the ready bench at ss_cold settled to 4.13 mV against 0.59 mV on the schematic. In each, C_os slews for some 30 cycles, overshoots by about 17 mV and is still ringing when the loop opens.

We removed wiring capacitance from sample 3's netlist, one group of nets at a time (ngspice on copies of the sample's deck):

| Removed | settle_mv |
|---|---|
| nothing | 3.39 |
| all wiring of the channel | 0.05 |
| the couplings of A1's inner nets (folding, cascode and mirror nodes, its input nodes and tail) | 0.74 |
| op and om | 2.23 |
| a1out | 3.63 |
| a1out, cos, a2out and ccm | 4.00 |

The drawn A1 is the main cause. Its folding nodes carry 15 to 16 fF of wiring, its mirror node 10.7 fF, and its input nodes 15 fF each, with couplings to vaux, op and om. Redrawing A1 tighter is the mend in the layout, and it is not done.

The calibration is 56 cycles long now instead of 48, which gives the loops 32 ns more, and READY rises at 373 ns instead of 341 ns, within the 400 ns limit. With 56 cycles, samples 3 and 18 settle to 0.15 and 0.49 mV. In the full sign-off run on a clean clone of 48edba8 (extracted channel), the ready bench settles to 0.55 mV at ss_cold and READY rises at 373.2 ns. Of the trip bench's 30 samples one is still over, sample 21 at 1.03 mV, where C_os of channel +3 overshoots and creeps back by 1 mV in the last ten cycles, so the trip settling row stands in `signoff/pending` with the A1 layout as its mend. A shorter preset with a longer calibration in the same 80 cycles was worse (8 to 24 mV on samples 3, 4 and 18, with 24 + 56 and 28 + 52 cycles), because the preset then leaves C_os further from its end.

## Decisions after a full-scale step

The step bench at ss_cold makes 3 wrong decisions of 18 on the extraction, none on the schematic: channel -3's two decisions after the step down to 25 mV below its threshold, and channel +3's first decision after the step up. Removing all the channel's wiring capacitance from the run's netlist gives none. Removing only op and om's, or only the couplings of the input pairs' tails, or setting every finger to the schematic's width, still gives 3.

We traced channel -3 with its outputs and the StrongARM's nodes saved (the run's deck with more saves, 48 cycles of calibration). Before the step down the preamplifier is overdriven, with op at 916 mV and om at 279 mV. One cycle after the step op has fallen to 419 mV while om has only risen to 442 mV, so the latch sees 23 mV of the right sign at a common mode of 0.43 V. Its input pair is then barely on, outp and outm are still at 0.93 V when the clock falls 2 ns later, and the SR latch keeps the old decision. The next cycle decides late in the same way, and the third decides in time. With the wiring of the StrongARM's own nodes (outp, outm, xp, xm and the tail, 44 capacitors) removed, every decision is right; removing only the 9 capacitors among those nodes, or the clock's, still leaves 2 wrong.

The mends are a latch drawn with less wire on those nodes, or a preamplifier whose outputs do not fall so far in overdrive. Neither is done, and the row stands in `signoff/pending`.

## Cost

The whole extraction has 344 transistors in a channel against 147 in the schematic, 63 of them dummies, and 1242 capacitors. A trip run at tt took 332 s with it and 152 s with the fingers joined (ngspice's rusage, the two side by side), with the same trips and a settling of 0.055 against 0.018 mV. Signoff checks the joined netlist against the schematic with LVS before it is simulated. The whole `.ci/run` with the joined extraction took 196 CPU minutes (see the note on the benches' CPU time).
