# Layout of the latch, the input gate and the local bias

We draw three of the channel's cells by placing IHP's PCells one at a time from short KLayout scripts in layout/. All three follow one plan. A Metal1 vss rail 1.6 µm wide runs along the bottom edge over ptap1 ties, and a Metal1 vdd rail of the same width runs along the top edge over ntap1 ties. The NMOS devices stand in one row above the vss rail and the PMOS devices in one row under the vdd rail, in a shared NWell. A source on a rail reaches it on Metal1. Every other terminal rises on its own vertical wire, Metal2 from the NMOS row and Metal4 from the PMOS row, to its net's horizontal Metal3 track between the rows. Each script sets the track heights by hand and refuses two tracks, or two vertical wires, of different nets that would come closer than the spacing rules.

| Cell | Outline (µm) | Left edge | Right edge | Top edge |
|---|---|---|---|---|
| latch | 37.0 × 10.6 | inp, inm | d | clk |
| input_gate | 8.4 × 11.0 | a | b | on, onb |
| channel_bias | 33.0 × 16.0 | ibias | vbp, vbt, vcm, vaux | |

The signal pins are Metal2 with a label and a pin shape on Metal2. The top-edge pins come through the vdd rail's area on Metal2. The outlines are the drawn sizes from the scripts.

## Latch

Each 1.2 µm input device is two 0.6 µm fingers in an ABBA row with a dummy at each end, so the pair shares one centroid. The cross-coupled NMOS and PMOS pairs are drawn the same way with two 0.5 µm fingers per device, and the PMOS pair stands directly over the NMOS pair. The precharge devices sit over the right end of the input pair and the tail, and the clock comes down from the top edge beside them. Its track is the highest in the cell, and the input tracks run lowest between two vss shield tracks. The isolating inverters, the NAND SR latch and the output buffer follow to the right.

## Input gate

The cell is one transmission gate as the channel uses it four times. The 8 µm NMOS is four 2 µm fingers and the 14 µm PMOS is seven, which keeps the cell short.

## Local bias

xdn's four 2 µm fingers and xmp's two are interleaved A B A A B A with a dummy at each end. xdp and xpt are two 1.6 µm fingers each in an ABBA row with dummies, centred over that group. xr1 and xr3 are each two equal rhigh segments in series, and the divider lies in two rows under the capacitors. The two 0.2 pF MIM capacitors cover the transistors. Their bottom plates drop to the vss rail through a via stack, and each top plate leaves through TopMetal1 to a Metal5 island and comes down on Metal4 beside the PMOS group.

## Wiring loads

Magic's wiring capacitance from `signoff extract` on the layouts at commit 8a12016 (extracted layout, wires only):

| Net | Total (fF) | Largest part (fF) |
|---|---|---|
| outm | 11.5 | 2.8 to xm |
| outp | 11.1 | 2.6 to xp |
| outm to outp | 2.3 | |
| inp | 4.8 | 2.5 to vss |
| inm | 4.5 | 2.1 to vss |
| input gate a to b | 5.1 | |

We have not simulated the extracted cells. The latch's decision time and offset on the extraction come with the channel's own runs.

## Failures met while drawing

**Buried layer notch at the well ties (NBL.b).** The DRC deck derives a buried layer 1 µm inside every wide NWell, and ntap1 draws its own. A tie near the end of the well left a notch under 1.5 µm between the two. We keep the ties at least 1.3 µm inside the ends of the well.

**pSD gaps between PMOS devices (pSD.b).** Each PCell encloses its own active by 0.18 µm, which left 0.26 µm gaps between devices placed 0.62 µm apart. Each PMOS now draws pSD across the gap to its neighbour.

**Small Metal1 at the 0.3 µm isolating devices (M1.d).** The via pad on a 0.3 µm stripe gave less than 0.09 µm² of Metal1. The pad is now 0.45 µm long.

**Ties off the grid.** Ties spread evenly along a rail landed off the 5 nm grid. Every placement and box is now snapped to 5 nm.

**Pair drains swapped in the latch (LVS).** The first latch had inp driving xp. LVS matched once the drains followed the schematic, with inp on xm and inm on xp.

**Capacitor top plates on vss (LVS).** The Metal5 island for a top plate touched the bottom plate, which shorted vcm and vaux to vss. The island now sits 0.6 µm above the plate.

**vaux on vbt (LVS).** The vaux capacitor's Metal4 wire was dropped onto a wire of the PMOS group. The shapes merged, so DRC saw nothing. The wire now comes down beside the group, and the scripts refuse vertical wires of different nets closer than the spacing rule.

**Coupling between outm and outp.** In the first latch (`signoff extract` at commit 09c3791, extracted layout) outm and outp carried 16.9 and 15.7 fF of wiring, 8.9 fF of it between them. Each cross-coupled finger had its gate wire beside its drain wire, which are opposite outputs. We turned each finger so that its drain is on the left and its gate wire lies beside its source, and reordered the tracks so that each output has one of the pair's drains beside it. That gave the figures in the table above.

**Tail coupling to one input.** The same first latch had the tail track beside inm only, with 1.25 fF from tail to inm against 0.32 fF to inp. The clock swings the tail, so that difference would kick one preamplifier output more than the other. The input tracks now run between two vss shields with the tail above the upper shield, and the two couplings are 0.24 and 0.35 fF.

**Divider heads and implants (Gat.b, pSD.b, EXTB.b).** Segments 1.0 µm apart had their poly heads 0.14 µm apart, and at 1.4 µm the heads' implants still came within 0.31 µm. The segments are now 1.6 µm apart end to end.
