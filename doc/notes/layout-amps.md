# Layout of A1, A2 and the hold block

We draw A1, A2 and the hold block each with a short KLayout script that places IHP's PCells one finger at a time and draws the wiring as rectangles and via stacks. All three cells are 50.5 µm high, so they stand in one column beside the preamplifier. Each has a vss rail along its bottom edge and a vdd rail along its top edge, both 1.6 µm of Metal1 over the full width, with ptap1 ties under vss and ntap1 ties under vdd or inside the cell.

| Cell | Outline (µm) | Left edge | Right edge | Top edge |
|---|---|---|---|---|
| ota_a1 | 60.56 by 50.5 | op, om, vaux, fb, vbn | out | sense, senseb, follow, followb, loop, loopb |
| ota_a2 | 21.63 by 50.5 | op, vcm, vbias, fb, vbn | out | sense, senseb, follow, followb |
| hold | 30.4 by 50.5 | a1out, a2out | cos, ccm | loop, loopb |

Every pin other than the rails is a labelled Metal2 rectangle at the cell's edge. The top pins reach the top edge over the vdd rail.

## Amplifiers

A1 and A2 stand in four rows of devices, two of NMOS at the bottom and two of PMOS under one NWell at the top. Each row sends its sources and drains to the channel on one side and its gates to the channel on the other. Each terminal drops on Metal2 to its net's Metal3 track, and Metal4 lines join a net's tracks in different channels. Every track, join and pin position is written in the script by hand. The first slot tables were proposed by a packing script that was not kept, and every change since has been made by hand. Before it writes the GDS the script compares every Metal2 to Metal5 wire with those of the other nets and stops if two lie closer than 0.21 µm. Each script fixes its cell's outline and stops if a row outgrows it, because the channel is assembled from the outlines.

Matched devices stand in one orientation, with a dummy of their own size at each end. Pairs wider than 1 µm are split into equal fingers in ABBA order. A1's mirror and A2's input pair and tails are single 1 µm fingers in the order dummy, A, B, dummy.

| Cell | Pair | Fingers |
|---|---|---|
| ota_a1 | input pair xi1, xi2 | 4 of 3 by 1 µm |
| ota_a1 | input cascodes xic1, xic2 | 4 of 4 by 0.5 µm |
| ota_a1 | folding sources xp1, xp2 | 4 of 8 by 4 µm |
| ota_a1 | follow sources xpf1, xpf2 | 8 of 5 by 1 µm, ABBAABBA |
| ota_a1 | PMOS cascodes xpc1, xpc2 | 4 of 1 by 1 µm |
| ota_a1 | NMOS cascodes xnc1, xnc2 | 4 of 1 by 2 µm |
| ota_a1 | mirror xn1, xn2 | 2 of 1 by 2 µm, sharing one dummy with the cascodes |
| ota_a2 | input pair xi1, xi2 | 2 of 1 by 1 µm |
| ota_a2 | tails xt1, xt2 | 2 of 1 by 2 µm |
| ota_a2 | mirror xp1, xp2 | 4 of 1 by 2 µm |

A narrow device in a tall row stands at the row's edge nearest its source and drain channel, so its drain lines are short and its gate line is long. In A1 these are the PMOS cascodes and the PMOS load switches in the lower PMOS row, and the NMOS load switches in the upper NMOS row. All their gates are bias or control lines.

A1's out leaves Metal4 just above the load capacitor's bottom plate and climbs on Metal5, one layer above the Metal4 joins and the top pins of loop and sense. It crosses the cell on Metal5 over the middle of the folding sources, where only their Metal1 and a few joins lie below, and drops to its Metal2 pin at the right edge. The bias devices of A1's lower NMOS row keep their places, so the mirror's single fingers leave a 6.2 µm gap before them.

A1's degeneration is its two 25 µm rppd resistors in one line with sm between them, and its three rhigh bias resistors share a second line. Its 0.2 pF load capacitor lies over the left ends of the resistor lines and of the lower NMOS row, which its grounded bottom plate covers. A2's 48 µm rhigh resistor is four 12 µm segments folded at alternate ends. A2 alone would be 29.95 µm high. The rest of its height is a gap between its NMOS and PMOS rows, crossed only by the PMOS selectors' gate lines and the Metal4 joins.

## Hold block

C_os sits above C_cm, and each has its loop gates beside it on the left. Both bottom plates are one Metal5 plate tied to the vss rail, and cos and ccm run to the right edge on Metal3 under it. A grounded TopMetal2 plate covers both top plates, so no line drawn over the block can couple into them. The upper NMOS lies more than 20 µm from the rail's substrate ties, so it has its own tie to the vss plate. Each PMOS has its own well tie with a Metal4 line to the vdd rail.

## Single fingers

At 0.5 µm the narrow-width effect lowers a finger's current. Two 0.5 µm fingers carried 5.5% less than the schematic's 1 µm device at l = 2 µm and 6.7% less at l = 1 µm, with ss devices at 27 °C, 0.45 V on the gate and 0.3 V on the drain. At -40 °C the loss was 9.3% and 10.9%. With ff devices at 27 °C it turned to a gain of 5.1 to 5.5%. The single 1 µm finger, with the drain and source areas that the extraction gives it, carries the schematic device's current to all six printed digits with ss, tt and ff devices at -40, 27 and 85 °C and gate voltages of 0.35 to 0.55 V. These figures come from the model, in a scratch ngspice deck of lone devices that was not kept.

## Checks

Each cell has zero errors in the kit's KLayout deck run on one thread without density rules (`run_drc.py --mp=1 --density_thr=1 --run_mode=flat --no_density`). LVS passes for all three in `signoff run --only drawn` on a scratch configuration that lists the cells with their schematics less the estimated wire loads.

The wiring of a net below is the sum of the extracted capacitors on it, from `signoff extract` on that configuration (extracted layout). The earlier figures are those of commit "Drawing scripts fail on a wire clash; draw() returns the cell", the present ones of commit "A1: out climbs on Metal5 from above the load capacitor, f2 joins clear of follow, f1 and f2 apart in c3".

| Cell | Net | Earlier (fF) | Now (fF) |
|---|---|---|---|
| ota_a1 | out | 21.0 | 15.0 |
| ota_a1 | x1 | 14.3 | 10.7 |
| ota_a1 | f1 | 19.6 | 15.3 |
| ota_a1 | f2 | 17.7 | 16.0 |
| ota_a2 | out | 8.7 | 7.9 |
| ota_a2 | x1 | 11.9 | 9.7 |

The schematic estimates 3 fF on each amplifier's out. Of A1's out, 4.2 fF now lies to vss and 3.0 fF to vdd. f1 and f2 share 1.0 fF, against 4.2 fF before. cos and ccm in the hold block carry 14.2 and 14.8 fF, mostly to vss, and 0.6 fF to each other.

## Followers with A1 and A2 extracted

We ran the followers bench with A1 and A2 taken from the extraction of their layouts and every other cell from its schematic, through a scratch simulation configuration (`signoff sim CONFIG followers --corner ss_cold,ff_hot`, with `--schematic` for the schematic column). The extracted columns carry no estimated wire loads in A1 and A2. The earlier layout is that of the first commit named above and the present layout that of the second.

| Figure | ss_cold schematic | ss_cold earlier | ss_cold now | ff_hot schematic | ff_hot earlier | ff_hot now |
|---|---|---|---|---|---|---|
| A1 phase margin, gate open (°) | 87.9 | 77.5 | 79.8 | 71.7 | 68.2 | 69.4 |
| A1 phase margin, gate closed (°) | 112.1 | 99.6 | 102.0 | 85.7 | 80.0 | 81.4 |
| A2 phase margin, gate open (°) | 79.6 | 78.8 | 78.8 | 77.9 | 78.1 | 78.1 |
| A2 phase margin, gate closed (°) | 101.9 | 100.2 | 101.2 | 99.3 | 99.0 | 99.0 |
| A1 crossover, gate open (MHz) | 24.8 | 20.0 | 20.6 | 29.2 | 24.3 | 24.9 |
| A2 crossover, gate open (MHz) | 127.3 | 66.1 | 73.8 | 145.6 | 97.1 | 98.1 |
| Preset of C_os (ns) | 68.8 | 84.3 | 70.1 | 24.3 | 40.7 | 38.4 |

Every margin stays above the follower rows' 55°. Each figure is the worse of channels -3 and +3, which agree within 0.05°. In scratch runs of the same deck at ss_cold on an intermediate layout, with the extracted capacitors of one group of A1's nets removed, A1's margin with the gate open rose by 3.4° without those of f1 and f2, 1.5° without those of x1, y1 and y2, and 0.7° without those of out. Removing the drain and source areas of the extracted devices changed no figure.

The preset figure is the last time C_os comes within 10 mV of vaux. With A1 extracted, C_os overshoots vaux by 10 to 14 mV at ss_cold, and C_os first comes within 10 mV of vaux at 70.0 ns with both layouts. With the earlier layout the overshoot peaked at 13.9 mV at 80 ns, so the figure counted the second entry into the band, at 84.3 ns. With the present layout it peaks at 9.9 mV at 79 ns, and the figure is the first entry, at 70.1 ns. The margin is 0.1 mV, so a small change in A1's wiring can move the figure by 11 ns. The preset at ff_hot, 38.4 ns against 24.3 ns in the schematic, has not been looked into.

## Failures met while drawing

- A2's followb was shorted to vdd. Its top pin stood on the Metal2 drop of a dummy to the vdd rail, and LVS reported the two ports shorted. The top pins now stand clear of every rail drop, and the clash check covers such cases.
- The kit derives a buried n-layer from each NWell 1 µm in from its edge, and ntap1 draws its own. An ntap1 that straddled the derived edge left a 0.84 µm neck (NBL.a). Every well tie now keeps at least 1.3 µm from the ends of its NWell along the row.
- PMOS fingers drawn 0.42 µm apart left 0.06 µm between their pSD (pSD.b). One pSD rectangle now covers each PMOS row.
- A1's lower PMOS row lay more than 20 µm from the rail's well ties (LU.a). A line of ntap1 over that row, tied to vdd, now serves it.
- Lone via pads on inner metals and single gate contacts were under the minimum area (M1.d to M4.d). Gate contact pads are now 0.5 µm long and via stacks carry filled pads.
- Two drops of one net 0.16 µm apart made two overlapping Via2 (V2.a). The second drop now joins the first on Metal2.
- A2's folded resistor first took s2 at a fold, which left the chain open (LVS). The terminals are now the two unfolded ends.
- In both amplifiers a resistor's drop ran beside a vss drop to the rail, which the clash check reported. The resistor lines are shifted clear.
- After A2's tails became single fingers, A2's vss join stood on the rail where no drop from a dummy met it. Its Metal2 via pad alone was under the minimum area (M2.d). The join now stands on the drop of a tail dummy.
- A1's out first came down from Metal5 to its pin through a via stack whose Metal4 pad stood alone (M4.d), and its two Metal5 lines met end to end in a corner narrower than the minimum width (M5.a). The pad now has a Metal4 patch, and the horizontal line runs half a width past the corner.
- With out placed between x1 and y1 in A1's lowest channel, x1 lost 0.8 fF, but out and x1 coupled through 1.4 fF and A1 lost 0.1° of margin with the gate open at ss_cold on the followers bench. y1 stands between them again.
- A1's first floor plan put the PMOS cascodes at the far end of their row, and the extraction gave out 33 fF and x1 19 fF of wiring. With the cascodes beside the selectors they are 21.0 and 14.3 fF.
