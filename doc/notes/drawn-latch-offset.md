# The drawn latch's systematic offset

The model's first comparison with the whole extracted converter at tt put every transistor level 1.8 to 2.8 mV below its ideal threshold, while op - om at the sampling edges crossed zero within 1.1 mV of each threshold. The preamplifier was therefore balanced, and each latch fired when op - om was still about 22 to 27 mV negative.

## Cause

We carved the drawn latch, with every capacitor on its own nets, out of the extracted channel (`model/carve.py`) and ran the model's latch deck on it without mismatch. It gives -25.2 mV at tt, against -0.02 mV for the schematic latch. Removing groups of its capacitors in scratch runs of the same deck at tt gave these offsets:

| Capacitors kept | Offset (mV) |
|---|---|
| all | -25.2 |
| none | -0.02 |
| all but those to the clock | +6.9 |
| all but those to outp and outm | -14.0 |
| all but those to xp and xm | -21.2 |
| all but those to the SR latch's inputs | -32.4 |

The clock's wiring couples unequally onto the StrongARM's own nodes: 0.79 fF onto xp against 0.52 fF onto xm, and 0.97 fF onto outp against 0.68 fF onto outm. The rest comes from the unequal coupling of outp and outm to the SR latch's inputs and to each other's drains.

## Effect

Calibration cancels the preamplifier's offset at its output, not the latch's, so the latch's offset reaches the input divided by the preamplifier's gain. -25 mV over a gain of 8 to 10 is 2.5 to 3 mV, the same in every channel because all seven are the one drawn channel. This is the systematic error of channel +3 that the trip and hold benches show without mismatch, and most of the transition asymmetry that the ramp bench shows.

## Fix

The model now reads the drawn latch in its latch deck at every corner, so its levels carry this offset. The layout itself is not changed here: the latch should be redrawn with its clock route symmetric about the pair and equal wiring on outp and outm, and the model's latch deck then shows what is left. The item stays open with the transition-asymmetry and layout rows in `signoff/pending`.

## Memory of the last decision

The first model with the drawn latch took its offset at a single edge from the operating point, -25.2 mV at tt, and missed the project's 1 mV agreement row at 1.015 mV: every model level lay 0.5 to 1 mV below the transistors'. Scratch runs of the latch deck with a first edge before the read showed why. With the first decision taken 80 mV below, the offset is -5.6 mV, with it taken 80 mV above, -34.2 mV, and with it taken 0.5 mV below the searched input, as in the comparison's rising staircase, -19.7 mV. The drawn latch therefore remembers its last decision by tens of mV at its input. The model bench now runs that rising-sweep deck once at tt for the comparison, which brings the gap to 0.33 mV, and keeps the single edge for the mismatch samples, whose sigma is what their rows hold. The memory itself is a fault of the drawn latch that the redraw should remove with the offset.
