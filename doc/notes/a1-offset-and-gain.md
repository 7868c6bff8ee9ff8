# A1 offset and gain in weak inversion

A1 is a folded cascode with an NMOS input pair in weak inversion on one shared tail of about 3 µA, PMOS folding sources and a cascoded NMOS mirror. The calibration nulls the preamplifier output to A1's own input offset, so that offset reaches the converter's input divided only by the preamplifier's gain. The first cut degenerated the pair by 150 kΩ between split tails and measured 21.6 mV sigma at ss_cold.

## Offset

With the pair undegenerated, the offset is the pair's own threshold mismatch plus the folding sources' and the mirror's, each scaled by its transconductance over the pair's. The folding sources run at a gm/ID of about 11, as low as their 0.2 V of headroom at ss_cold allows, and give 0.6 of the pair's transconductance. The mirror runs at about 1.2 µA and gives a third. The a1_offset bench gives 2.64 mV sigma over 30 samples at ss_cold (`signoff sim signoff/culflash.toml a1_offset --corner ss_cold --samples 30`, schematic). The input devices are 10 µm by 1 µm, about 27 fF each at ss_cold. Longer devices would match better, but their gate capacitance loads op and om through the sense selectors and slows the offset loop.

## Gain

The first sizing reached only 58 to 62 dB. Two things limited it.

- The input devices' own drain resistance sits in parallel with the folding sources at the folding node. At about 1 µA and L = 1 µm it is under 1 MΩ at every corner, which caps the upper half of the output resistance near 60 MΩ whatever the cascode. We cascode the input pair. The cascode gates hang a resistor's drop below vdd. That follows the input common mode (0.6 vdd) closely enough to keep the pair and its cascodes saturated from ss_cold to ff_hot, which a diode stack from ground did not.
- The cascode gates first came from plain diodes, and later from resistors. Resistors in rhigh drop by half from ss_cold to ff_hot while the devices' saturation voltages rise, so at ff_hot the folding sources and the mirror fell into triode. Each cascode gate now comes from a diode over a device in triode that shares its gate, which tracks the saturation voltage. The mirror side adds a small rhigh resistor, whose opposite trend flattens the margin over the corners.

The mirror's input cascode still runs near the edge of saturation at ff_hot, because a long NMOS has only about 0.13 V of threshold there and the wide-swing mirror needs the threshold to exceed the cascode's saturation voltage. The gain is 64.8 dB at tt, 65.7 dB at ss_cold and 63.9 dB at ff_hot (a1_offset bench at each corner, schematic), with the output at vaux. Before the NMOS cascodes were shortened for the follower (see the note on A1 as a follower and the preset) it was about 1 dB higher, and a scratch deck then gave over 64 dB at ss_cold from vaux - 150 mV to vaux + 100 mV, falling to 59.6 dB at vaux + 150 mV.
