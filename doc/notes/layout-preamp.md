# Preamplifier layout

`layout/preamp.py` draws the preamplifier with IHP's PCells and hand-drawn wiring. Every group of matched devices is one row of separate PCell units with dummies at both ends. Source and drain strips drop on Metal1 to Metal2 buses on one side of a row, the poly-strapped gates rise to buses on the other side, and Metal3 tracks join the buses of one net.

| Group | Arrangement |
|---|---|
| M1, M2, M1r, M2r | two rows of two-finger units, M1 M2 M2r M1r over M1r M2r M2 M1 |
| M3, M4 | one row of two-finger units, A B B A A B B A |
| xrl3, xrl4 | two mirrored chains of twenty 11.65 µm segments, one shorted dummy segment at each end |
| M6, M7 and xma6, xma7 | one row, M6 and M7 as A B B A in single 2.5 µm fingers |
| xms, xmr | two rows of four-finger units, A B B A over B A A B |
| xmts, xmtr | two rows of two-finger units, A B B A A B over B A A B B A |

The load resistors sit between the vdd rail and the loads. The loads, both input rows and the auxiliary pair are centred on one column, where op and om rise on Metal3. cos and vaux leave the auxiliary row on its far side from op and om and cross neither of their tracks.

## Notches in the PMOS row

The first DRC run failed pSD.b nine times in the load row. Each PMOS PCell draws its own pSD 0.18 µm beyond its active area, so units 0.6 µm apart left pSD gaps of 0.24 µm. We now draw one pSD rectangle over the whole row.

## Buried layer at the well ties

The same run failed NBL.a four times at the two ntap1 ties. The kit's deck grows a buried layer from any wide NWell, 1 µm inside its edge, and adds it to the ntap1's own nBuLay. With the well 0.4 µm beyond the ties, the two layers met in steps narrower than 1 µm. The well now reaches 1.5 µm beyond the ties, so the grown layer covers the tie's layer.

## Wiring on op and om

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
