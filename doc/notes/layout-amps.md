# Layout of A1, A2 and the hold block

We draw A1, A2 and the hold block each with a short KLayout script that places IHP's PCells one finger at a time and draws the wiring as rectangles and via stacks. All three cells are 50.5 µm high, so they stand in one column beside the preamplifier. Each has a vss rail along its bottom edge and a vdd rail along its top edge, both 1.6 µm of Metal1 over the full width, with ptap1 ties under vss and ntap1 ties under vdd or inside the cell.

| Cell | Outline (µm) | Left edge | Right edge | Top edge |
|---|---|---|---|---|
| ota_a1 | 60.56 by 50.5 | op, om, vaux, fb, vbn | out | sense, senseb, follow, followb, loop, loopb |
| ota_a2 | 21.63 by 50.5 | op, vcm, vbias, fb, vbn | out | sense, senseb, follow, followb |
| hold | 30.4 by 50.5 | a1out, a2out | cos, ccm | loop, loopb |

Every pin other than the rails is a labelled Metal2 rectangle at the cell's edge. The top pins reach the top edge over the vdd rail.

## Amplifiers

A1 and A2 stand in four rows of devices, two of NMOS at the bottom and two of PMOS under one NWell at the top. Each row sends its sources and drains to the channel on one side and its gates to the channel on the other. Each terminal drops on Metal2 to its net's Metal3 track, and Metal4 lines join a net's tracks in different channels. Every track, join and pin position is written in the script by hand. Before it writes the GDS the script compares every Metal2 to Metal4 wire with those of the other nets and stops if two lie closer than 0.21 µm.

Matched devices are split into equal fingers in ABBA order, with a dummy of the same size at each end and all fingers in one orientation.

| Cell | Pair | Fingers |
|---|---|---|
| ota_a1 | input pair xi1, xi2 | 4 of 3 by 1 µm |
| ota_a1 | input cascodes xic1, xic2 | 4 of 4 by 0.5 µm |
| ota_a1 | folding sources xp1, xp2 | 4 of 8 by 4 µm |
| ota_a1 | follow sources xpf1, xpf2 | 8 of 5 by 1 µm, ABBAABBA |
| ota_a1 | PMOS cascodes xpc1, xpc2 | 4 of 1 by 1 µm |
| ota_a1 | NMOS cascodes xnc1, xnc2 | 4 of 1 by 2 µm |
| ota_a1 | mirror xn1, xn2 | 4 of 0.5 by 2 µm, sharing one dummy with the cascodes |
| ota_a2 | input pair xi1, xi2 | 4 of 0.5 by 1 µm |
| ota_a2 | tails xt1, xt2 | 4 of 0.5 by 2 µm |
| ota_a2 | mirror xp1, xp2 | 4 of 1 by 2 µm |

A1's degeneration is its two 25 µm rppd resistors in one line with sm between them, and its three rhigh bias resistors share a second line. Its 0.2 pF load capacitor lies over the left ends of the resistor lines and of the lower NMOS row, which its grounded bottom plate covers. A2's 48 µm rhigh resistor is four 12 µm segments folded at alternate ends. A2 alone would be 29.95 µm high. The rest of its height is a gap between its NMOS and PMOS rows, crossed only by the PMOS selectors' gate lines and the Metal4 joins.

## Hold block

C_os sits above C_cm, and each has its loop gates beside it on the left. Both bottom plates are one Metal5 plate tied to the vss rail, and cos and ccm run to the right edge on Metal3 under it. A grounded TopMetal2 plate covers both top plates, so no line drawn over the block can couple into them. The upper NMOS lies more than 20 µm from the rail's substrate ties, so it has its own tie to the vss plate. Each PMOS has its own well tie with a Metal4 line to the vdd rail.

## Checks

Each cell has zero errors in the kit's KLayout deck run on one thread without density rules (`run_drc.py --mp=1 --density_thr=1 --run_mode=flat --no_density`). LVS passes for all three in `signoff run --only drawn` on a scratch configuration that lists the cells with their schematics less the estimated wire loads. From `signoff extract` on that configuration (extracted layout), A1's out carries 21.0 fF of wiring against the 3 fF estimate in the schematic, x1 14.3 fF, f1 19.6 fF and f2 17.7 fF. A2's out carries 8.7 fF. cos and ccm carry 14.2 and 14.8 fF, mostly to vss, and 0.6 fF to each other. None of the cells has been simulated extracted yet.

## Failures met while drawing

- A2's followb was shorted to vdd. Its top pin stood on the Metal2 drop of a dummy to the vdd rail, and LVS reported the two ports shorted. The top pins now stand clear of every rail drop, and the clash check covers such cases.
- The kit derives a buried n-layer from each NWell 1 µm in from its edge, and ntap1 draws its own. An ntap1 that straddled the derived edge left a 0.84 µm neck (NBL.a). Every well tie now keeps at least 1.3 µm from the ends of its NWell along the row.
- PMOS fingers drawn 0.42 µm apart left 0.06 µm between their pSD (pSD.b). One pSD rectangle now covers each PMOS row.
- A1's lower PMOS row lay more than 20 µm from the rail's well ties (LU.a). A line of ntap1 over that row, tied to vdd, now serves it.
- Lone via pads on inner metals and single gate contacts were under the minimum area (M1.d to M4.d). Gate contact pads are now 0.5 µm long and via stacks carry filled pads.
- Two drops of one net 0.16 µm apart made two overlapping Via2 (V2.a). The second drop now joins the first on Metal2.
- A2's folded resistor first took s2 at a fold, which left the chain open (LVS). The terminals are now the two unfolded ends.
- In both amplifiers a resistor's drop ran beside a vss drop to the rail, which the clash check reported. The resistor lines are shifted clear.
- A1's first floor plan put the PMOS cascodes at the far end of their row, and the extraction gave out 33 fF and x1 19 fF of wiring. With the cascodes beside the selectors they are 21.0 and 14.3 fF.
