# A1 gain lost in its folding sources

A1 is a folded cascode with a degenerated NMOS input pair, PMOS folding sources and a cascoded NMOS mirror. In the first cut the folding sources took their gate from the channel's load bias line, vbp, which is set for the preamplifier loads at about 0.25 V of overdrive.

In a DC sweep of the output at ss_cold (schematic, ngspice with the kit's corner models, in a scratch deck outside signoff and the repository) the output conductance was 0.2 µS against a transconductance of 11 µS, a gain of 35 dB. The folding sources sat at 0.22 V across source and drain, at the edge of saturation, with 10 µS of output conductance each, so the PMOS cascodes could not lift the output resistance.

We gave A1 its own PMOS diode for the folding sources, at a third of the overdrive, and made the NMOS cascodes 2 µm long. The folding sources then keep 0.29 V with under 2 µS, and the gain is 43 to 44 dB at all three corners. This is still below the 60 dB of the plan. The residual offset that it leaves at the preamplifier output is under 2 mV, or 0.2 mV at the input, so we kept it for the first cut.

We later doubled A1's currents so that the preset slews faster (see the note on preset speed and trim range). The same sweep then gave 34 to 39 dB over the three corners, with a systematic input offset of 3 to 9 mV. These sweeps ran in a scratch deck outside the repository.

A1 has since been redesigned without degeneration, with its input pair cascoded and its cascode gates biased to track the saturation voltages. The note on A1 offset and gain in weak inversion describes it.
