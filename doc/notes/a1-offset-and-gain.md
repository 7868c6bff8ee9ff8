# A1 offset and gain in weak inversion

A1 is a folded cascode with a cascoded NMOS input pair in weak inversion on one shared tail, PMOS folding sources and a cascoded NMOS mirror. The calibration nulls the preamplifier output to A1's own input offset, so that offset reaches the converter's input divided only by the preamplifier's gain. The first cut degenerated the pair by 150 kΩ between split tails and measured 21.6 mV sigma at ss_cold.

Every current in A1 is a copy of the channel's local diode, which the bias block feeds with 24 µA at ss_cold, 41 µA at tt and 65 µA at ff_hot. The sense tail is therefore 2.9, 5.4 and 9.0 µA, and the transconductance 43, 58 and 73 µS (a1_offset bench at each corner, schematic). A first sizing assumed 40 µA at every corner. With the bias block's currents, in a scratch deck, its offset-loop crossover fell to 5.8 MHz at ss_cold and its gain to 60.3 dB at ff_hot, so the a1_offset bench now takes its bias from the bias block as the channel does.

## Offset

With the pair undegenerated, the offset is the pair's own threshold mismatch plus the folding sources' and the mirror's, each scaled by its transconductance over the pair's. The mirror gives a third of the pair's transconductance and the folding sources 0.7, because they must stay saturated at ff_hot. The a1_offset bench gives 2.16 mV sigma over 30 samples at ss_cold (`signoff sim signoff/culflash.toml a1_offset --corner ss_cold --samples 30`, schematic). The input devices are 10 µm by 1 µm, about 27 fF each. Longer devices would match better, but their gate capacitance loads op and om through the sense selectors and slows the offset loop.

## Gain

The first sizing reached only 58 to 62 dB. Three things limited it.

- The input devices' own drain resistance sits in parallel with the folding sources at the folding node. At about 1 µA and L = 1 µm it is under 1 MΩ at every corner, which caps the upper half of the output resistance near 60 MΩ whatever the cascode. We cascode the input pair. The cascode gates hang a resistor's drop below vdd. That follows the input common mode (0.6 vdd) closely enough to keep the pair and its cascodes saturated from ss_cold to ff_hot, which a diode stack from ground did not.
- The cascode gates first came from plain diodes, and later from resistors. Resistors in rhigh drop by half from ss_cold to ff_hot while the devices' saturation voltages rise, so at ff_hot the folding sources and the mirror fell into triode. Each cascode gate now comes from a diode over a device in triode that shares its gate, which tracks the saturation voltage, in series with a small rhigh resistor whose opposite trend flattens the margin over the corners.
- With the bias block's current at ff_hot the folding sources carry 7 µA and were at the edge of triode. They are now twice as wide.

The mirror's input cascode still runs near the edge of saturation at ff_hot, because a long NMOS has only about 0.13 V of threshold there and the wide-swing mirror needs the threshold to exceed the cascode's saturation voltage. The gain is 66.0 dB at tt, 66.9 dB at ss_cold and 64.3 dB at ff_hot (a1_offset bench, schematic), with the inputs at vcm_ref and the output at vaux. Over 30 mismatch samples at ff_hot it stays between 63.3 and 65.1 dB.

## Smaller input pair

At the crossings the offset loop had 49.6° with ss devices at -40 °C and 1.08 V and bcs passives, where the bias current and the crossover are highest, against 55° (loops bench in `make crossings`). A1's input devices load op and om through the sense selectors in calibration, so they set part of the preamplifier's pole in that loop. We cut them from 10 by 1 µm to 6 by 1 µm. With the follow sources switched at their drains as well (see the note on A1's start in follow mode), the loops bench at that crossing gives 57.1° for the offset loop and 55.4° for the common-mode loop, whose pole the same load lowers (`signoff sim signoff/crossings/crossings.toml loops --corner slow_fast_passives`, scratch copy, schematic).

The offset rose as the area fell: the a1_offset bench gives 3.03 mV sigma over 30 samples at ss_cold, against 2.08 mV with the larger pair and the 5 mV row. Referred to the converter's input through the preamplifier's gain of about 8 that is 0.38 mV. The gain is 65.2 dB at tt, 66.1 dB at ss_cold and 63.4 dB at ff_hot. All three figures come from the full `signoff run signoff/culflash.toml` on a scratch copy of the tree with this pair (schematic).
