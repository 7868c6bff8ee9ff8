# Preamplifier layout

`layout/preamp.py` draws the preamplifier with IHP's PCells and hand-drawn wiring. Every group of matched devices is one row of separate PCell units with dummies at both ends. Source and drain strips drop on Metal1 to Metal2 buses on one side of a row, the poly-strapped gates rise to buses on the other side, and Metal3 tracks join the buses of one net. The vdd bus of the load row runs over the row's active area and takes the source strips by vias where they are.

| Group | Arrangement |
|---|---|
| M1, M2, M1r, M2r | two rows of two-finger units, M1 M2r M2 M1r over M1r M2 M2r M1 |
| M3, M4 | one row, A B B A A B B A, with two-finger units at the ends and four-finger units where two finger pairs of one device meet |
| xrl3, xrl4 | two mirrored chains of twenty 11.65 µm segments, one shorted dummy segment at each end |
| M6, M7 and xma6, xma7 | one row, M6 and M7 as A B B A in two-finger units of 1.25 µm fingers around a shared drain |
| xms, xmr | two rows of four-finger units, A B B A over B A A B |
| xmts, xmtr | two rows of two-finger units, A B B A A B over B A A B B A |

The load resistors sit between the vdd rail and the loads, and their output ends drop straight onto the op and om buses below. The input rows and the auxiliary pair are centred on one column, where op and om rise on Metal3 3 µm apart. The load row ends with the trim rows at the right, beside the output pins, so its op and om buses are also the runs to the pins. cos and vaux leave the auxiliary row on its far side from op and om and cross neither of their tracks.

## Notches in the PMOS row

The first DRC run failed pSD.b nine times in the load row. Each PMOS PCell draws its own pSD 0.18 µm beyond its active area, so units 0.6 µm apart left pSD gaps of 0.24 µm. We now draw one pSD rectangle over the whole row.

## Buried layer at the well ties

The same run failed NBL.a four times at the two ntap1 ties. The kit's deck grows a buried layer from any wide NWell, 1 µm inside its edge, and adds it to the ntap1's own nBuLay. With the well 0.4 µm beyond the ties, the two layers met in steps narrower than 1 µm. The well now reaches 1.5 µm beyond the ties, so the grown layer covers the tie's layer.

## Wiring on op and om, first round

The first floorplan stacked the rows with the load resistors between the loads and the input pairs. Every bus ran the full width of its row, op and om were neighbours in five channels, and their tracks ran side by side at the right edge. The extraction of that layout alone gave 60.5 fF of wiring on op and 74.1 fF on om, 35.2 fF of it between the two (pex, commit "Preamplifier layout script with common-centroid input pairs and interdigitated loads, tails and trim", extracted layout). The coupling counts twice in the differential load, so it would have lowered the output pole by far more than the schematic's 8 fF estimate on each output.

We made four changes:
- Each bus spans only its own vias, its track and its pin. In one channel op and om still get the same span.
- Another net always lies between op and om in a channel, and channels with op and om have a 1 µm bus pitch.
- The output rows are centred on one column, so the op and om tracks are short and stand 2 µm apart.
- The load resistors moved above the load row. Each output end steps sideways to a drain of its own net and drops along that drain's strip.

The extraction of the layout alone now gives 20.5 fF on op and 21.1 fF on om, 2.0 fF of it between them (pex, commit "Narrow signal buses, wide supply buses and tracks with paired vias", extracted layout). The drain areas are equal, 12.19 µm² on each output. This is still well above the 8 fF that the schematic estimates on each output, and the preamp bench shows what it costs at ss_cold.

| Figure at ss_cold | Schematic | Preamplifier extracted |
|---|---|---|
| Gain at ±150 mV | 8.07 | 8.10 |
| Differential pole in conversion, channels -3 and +3 | 99.4 and 99.5 MHz | 82.6 and 84.5 MHz |
| Differential pole with A1 and A2 sensing | 55.4 and 55.7 MHz | 49.9 and 50.8 MHz |
| Common-mode pole | 20.3 MHz | 19.4 MHz |

Both columns are `signoff sim` of the preamp bench at ss_cold. The left column is the schematic. The right column takes the preamplifier from the extraction of its layout at the commit above and every other cell from its schematic, so its preamplifier carries no estimated wires. The 2 MHz between the two channels in the extracted column is new. The schematic's channels agree within 0.3 MHz.

## Wiring on op and om, second round

The per-neighbour capacitances of the extraction at the commit above showed where the 20.5 and 21.1 fF sat:
- The load row's vdd bus ran between op and om, 0.65 µm from each over 30 µm, and the 22 vdd stubs of the row crossed om's bus. Deleting that bus and its stubs in a scratch copy of an intermediate layout took 1.4 fF off each output in Magic's extraction.
- The op and om buses of the input rows were stretched to a common extent, one unit longer than either needed, and the op bus of the upper row lay between the ns and nr buses.
- The load row sat on the output column and ended 8 µm before the other rows, so both load buses ran on to the pins.
- The ns and nr tracks ran 1.2 µm from the op and om tracks for 27 µm.
- The output ends of the load resistors stepped sideways on Metal1 by 0.7 and 5.2 µm.

We changed the following:
- The vdd bus of the load row runs over the row's active area. The row has no vdd stubs, and nothing lies between the op and om buses, which stand 2.5 µm apart. In the differential load this costs less than a shield 0.65 µm from each.
- The load row ends where the trim rows end, and its neighbouring fingers of one device share four-finger units. The op and om load buses are 33.8 and 31.5 µm long, against 44.5 µm before.
- The input rows read M1 M2r M2 M1r over M1r M2 M2r M1. Both pairs keep one centroid, and each output's two drains in a row stand side by side. In the upper row op and om share the first bus level end to end. No bus is stretched to match another.
- The op and om tracks stand 3 µm apart and the ns and nr tracks 10 µm apart.
- The output ends of the load resistors drop straight onto their buses, and om's load bus runs 0.5 µm nearer the loads than its pin, where it steps up.
- om takes the bus nearest the auxiliary row, which evens op and om.
- M6 and M7 are two-finger units of 1.25 µm fingers around a shared drain, in place of single 2.5 µm fingers with a drain of their own each.

The extraction of the layout alone now gives 14.6 fF on op and 15.0 fF on om, 1.9 fF of it between them. The drain areas are equal, 11.44 µm² on each output against 12.19 µm² before.

| Neighbour of the output | op before | op now | om before | om now |
|---|---|---|---|---|
| vss | 5.10 | 4.46 | 4.32 | 2.97 |
| vdd | 4.82 | 1.97 | 5.64 | 2.68 |
| the other output | 1.97 | 1.85 | 1.97 | 1.85 |
| ns and nr | 4.02 | 1.74 | 4.05 | 2.23 |
| vbp | 1.12 | 1.11 | 1.63 | 1.39 |
| inp, inm, refp and refm | 1.81 | 1.96 | 1.80 | 1.85 |
| na6, na7, cos and vaux | 1.42 | 1.33 | 1.40 | 1.95 |
| inner nodes of the load resistors | 0.26 | 0.21 | 0.30 | 0.04 |
| Total (fF) | 20.53 | 14.63 | 21.11 | 14.96 |

Both columns of each output sum the capacitors on that net in the netlist of `signoff extract` on a scratch configuration of kind analog (extracted layout). "Before" is the commit "Narrow signal buses, wide supply buses and tracks with paired vias", "now" the commit "Preamplifier: shared drains in the auxiliary pair and four-finger load units". The cell's whole wiring rose from 376.3 to 383.1 fF (pex figure of `signoff run --only pex`), since ns and nr now carry 36.7 and 39.6 fF against 34.0 and 34.3 fF, and the input gates 1 to 3 fF more each.

| Figure at ss_cold | Schematic | Extracted before | Extracted now |
|---|---|---|---|
| Gain at ±150 mV | 8.07 | 8.10 | 8.11 |
| Differential pole in conversion, channels -3 and +3 | 99.4 and 99.5 MHz | 82.6 and 84.5 MHz | 90.1 and 90.6 MHz |
| Differential pole with A1 and A2 sensing, channels -3 and +3 | 55.4 and 55.7 MHz | 49.9 and 50.8 MHz | 52.5 and 52.9 MHz |
| Common-mode pole | 20.3 MHz | 19.4 MHz | 19.8 MHz |
| Correction range at the input | ±14.3 mV | ±14.20 mV | ±14.07 mV |

The extracted columns are `signoff sim` of the preamp bench at ss_cold with the preamplifier extracted at the two commits above and every other cell from its schematic. We ran the "before" column again, and it gave the figures of the first round. The schematic column is the first round's, with the correction range from the block table in the README. The two channels now agree within 0.5 MHz. A run in between, with 15.5 and 15.8 fF on the outputs, gave 87.7 and 89.1 MHz, so each femtofarad on both outputs is worth about 1 MHz here. The plan's 110 MHz is still 20 MHz away. At that rate even bare outputs would not reach it.

The 1.25 µm fingers of M6 and M7 raise the gain by 0.1% and narrow the correction range by 0.9% at ss_cold. That step alone raised the pole in conversion of channel +3 from 89.9 to 90.4 MHz (scratch runs of the preamp bench, extracted layout). At tt and ff_hot the layout now gives a correction range of ±14.44 and ±14.95 mV, against ±14.6 and ±15.1 mV on the schematic, and a pole in conversion of 128 and 186 MHz on channel +3, against 142 and 206 MHz (`signoff sim` of the preamp bench, extracted layout, and the block table in the README for the schematic). We ran the first round's layout at ss_cold only.

## Via1 on the load row's strips

The first DRC run with the vdd bus over the load row failed V1.c1 22 times. A PCell's source strip is narrower than a Via1 with its 0.05 µm end enclosure. Each such via now has a 0.29 µm square of Metal1 under it.

## Moving the output column

Our first try with the wider auxiliary pair moved the output column 2 µm left, and the load resistors, which were placed from the column, moved with it. A dummy segment fell outside the outline, and LVS found vdd one resistor end short. The resistors are now placed from the right end of the rows, where they were. The column now stands 7 µm further right than in the first round, where the auxiliary row's tails and its wider pair put it, and the input gate buses run 7 µm further to their pins. The narrower fingers also shortened the auxiliary row and moved the cos, vaux and vbn pins by 1.25 µm. The row's gate buses now stay where 2.5 µm fingers put them.
