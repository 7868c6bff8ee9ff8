# Layout of the channel

`layout/channel.py` builds the cell channel from the seven cell scripts in `layout/`. It calls each script's `draw()` once, places the input gate four times, and wires every net of the channel's subcircuit by hand on Metal2 to Metal4. The channel is 251.37 µm wide and 113.09 µm high, the preamplifier's height.

## Floorplan

| Place | Cells |
|---|---|
| Left column, top | xgsp, xgtp, xgtm, xgsm stacked, the middle two mirrored so that neighbours share a rail |
| Left column, bottom | the local bias |
| Beside it | the preamplifier, full height |
| Row along the bottom | the hold block, A2 and A1, each 50.5 µm high, the first two mirrored |
| Top right, over A1 | the latch, its vdd on the top rail and d on the right edge |

The hold block is mirrored so that cos and ccm face the preamplifier's pins across a 4 µm gap. C_os and C_cm therefore sit at the far end of the row from the latch and the clock, and their lines stay in that gap. The clock enters the latch straight from the top edge and passes nothing else.

A2 is mirrored too. Its output then faces the hold block's a2out, and its inputs face A1's inputs across one gap, so a single column of op serves both amplifiers.

The area above the row is the wiring channel. The controls run on Metal3 tracks 0.8 µm apart just above the row, and the analog nets a1out, vaux, a2out, ibias and vcm on tracks 3.2 µm apart above them. Each track drops on Metal4 into the gaps between the row's cells, where short Metal2 stubs enter the pins. One pin of each control rises on Metal2 straight to the top edge as the channel's port.

## Ports and supplies

| Edge | Ports |
|---|---|
| Left | vinp, vrefp, vrefm, vinm at the gates, ibias at the bias |
| Top | sig, sigb, tap, tapb, loopb, loop, senseb, sense, follow, followb, ck |
| Right | d |
| Rails | vss along the bottom and vdd along the top, 1.6 µm of Metal1 over the full width |

The preamplifier and the row stand on the vss rail, and the top gate, the preamplifier and the latch hang from the vdd rail. The other rails reach the channel's rails through Metal1 straps. The gates' vdd goes up a strap on the left edge and their vss down a strap to their right. The bias vdd rises in the gap before the preamplifier. The row's vdd rail runs across the gaps between its cells and rises through the wiring channel in two 2 µm straps, and the latch's vss comes down the right edge.

## Wiring

- The preamplifier draws no Metal4, so vaux, ibias and vcm cross it on Metal4 from the bias to the wiring channel. In the gap before the preamplifier the bias nets rise in order of the height where they turn, so no Metal4 crosses another.
- op and om leave the preamplifier on parallel Metal3 lines 2 µm apart with a vdd shield between them, tied to the row's vdd straps. They rise to the latch inputs on Metal2.
- In the gap between A2 and A1 the columns are a2out, vcm, op, ibias, a1out, vaux and om. op and om have three columns between them, and neither lies next to an amplifier output.
- The input gates' b outputs join on Metal4 to the right of the gates. inp runs 2.6 µm above inm to the preamplifier and steps down just before its pin.

## Checks

The channel's own configuration, `signoff/channel.toml`, runs the kit's DRC deck without density rules, LVS against the channel's schematic less its estimated wire loads (`build/lvs/channel.spice`, made by `make gds`), the extraction, the planted layout fault and a settling row on the channel alone at tt. Antenna rules are not run. The same layout key in `signoff/culflash.toml` makes every bench that holds a channel simulate it extracted.

The table gives the wiring on the channel's sensitive nets from `signoff extract` of a scratch configuration with the channel alone (extracted layout, commit 17d9d32), before the channel's own configuration existed. The cells' column adds up each cell's own figure for the net from `signoff extract` of the cell alone, at the same commit, less the coupling between A1's out and fb, which are one net in the channel. The channel's column is the difference.

| Net | Total (fF) | In the cells (fF) | Added by the channel (fF) | Largest parts |
|---|---|---|---|---|
| op | 56.1 | 35.6 | 20.5 | vss 14.5, vdd 10.7, om 5.3, vcm 4.9 |
| om | 46.6 | 30.5 | 16.1 | vss 13.2, vdd 11.5, op 5.3 |
| cos | 24.7 | 23.2 | 1.5 | vss 22.0, ccm 0.6 |
| ccm | 59.3 | 58.0 | 1.4 | vss 50.3 |
| vaux | 49.0 | | | vss 21.9, a1out 4.8, vcm 3.4 |
| a1out | 41.8 | 27.4 | 14.4 | vss 9.3, vaux 4.8, vdd 4.1 |
| ck | 5.1 | 5.1 | 0 | vdd 1.3, latch outp 1.0 |

vaux has no cells' column because the local bias has no subcircuit of its own to extract against. Of the 5.3 fF between op and om, 2.0 fF lie in the preamplifier and 1.7 fF in the latch.

What the extraction did to the benches, and what we changed for it, is in the note on the extracted channel.

## Open points

- op carries 9.5 fF more than om. 5.1 fF of it lies in the cells, mostly A2's own op input, and 4.4 fF in the channel's wires, where op reaches two pins. Only the benches on the extraction can show whether the two outputs' poles differ enough to matter.
- op carries 4.9 fF to vcm, 1.4 fF of it inside A2, which compares the two. They also run side by side down the gap between the amplifiers. vcm holds 0.2 pF, so a step on op moves it by under 3% of the step.
- inp and inm carry 6.7 fF to each other. We have not split it between the gates, the preamplifier and the channel's wires.
- The Metal4 crossings over the preamplifier stand at 62.2, 68.6 and 71.8 µm above its bottom edge. Any Metal4 that the preamplifier gains under them would short them.

## Failures met while drawing

**Wells of the mirrored gates (NW.b, NBL.b).** The two tap gates meet vdd rail to vdd rail. Each cell ends its NWell 0.06 µm inside its edge, which left a 0.12 µm notch between the wells and ten buried-layer notches along it. One NWell strip across the shared rail now joins the two wells, and the deck reports nothing there.

**op and om side by side (coupling).** The first channel gave op and om neighbouring Metal4 columns 0.8 µm apart for 70 µm in the gap before A1. The extraction showed 14.4 fF between them against 2.0 fF in the preamplifier alone (`signoff extract`, commit 78b49b5, extracted layout). With quiet columns between op and om, the vdd shield between their lines and the latch taps 1.6 µm apart, it is 5.3 fF in the present layout.

**op beside a1out.** An intermediate layout, not committed, had a1out in the column next to op in both gaps, and its extraction gave 5.6 fF between A1's output and its input. a1out now lies two columns from op.

**op heavier than om.** With A2 to the right of A1, op needed one column in each gap and carried 14.1 fF more than om (61.2 against 47.1 fF, `signoff extract`, commit d893a7b, extracted layout). Mirroring A2 and placing it between the hold block and A1 gave the 9.5 fF above.

**Pins over the outline.** The top pins' wires ran 0.1 µm past the top edge and grew the outline to 113.19 µm. They now end at the edge.
