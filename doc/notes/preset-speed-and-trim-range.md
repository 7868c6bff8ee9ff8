# Preset speed and trim range under mismatch

A1 and A2 are degenerated so that their loops cross over below the preamplifier's poles. Outside the sense phase they act as followers, which presets C_os to vaux and C_cm to the tail bias.

In the first mismatch run of the trip bench at tt (30 samples, schematic), 3 samples never crossed their threshold within ±8 mV and 3 more failed at the operating point (see the note on the operating point with mismatch). One failing sample, simulated again with its nodes saved, showed both hold nodes still moving at the end of calibration, with op and om 52 mV apart and near 0.9 V. There were two causes:

- The degeneration resistors limit each amplifier's output current to the input error over the resistor, about 1 µA for A1 and 0.2 µA for A2. A1 needed most of the preset to bring C_os from power-up to vaux, and A2 could not slew C_cm within calibration.
- The channel's bias replicas (the NMOS diode and the sink of the PMOS load replica, 2 µm by 2 µm at 10 µA) mismatched the tails and loads by about 5% of the 200 µA load current, which is as much as the trim range. The common-mode loop then began calibration with the outputs at a rail.

We now short each degeneration resistor with an NMOS switch while the amplifier follows, so the preset slews on the whole tail current, and we doubled A1's currents.

Our first cure for the replicas made them and every tail 4 µm long with four times the area. The second mismatch run at tt then failed in 23 of 30 samples. The longer tails put about 2.4 pF on the tail bias line, which 10 µA took over 150 ns to charge, so the preset ended before the bias had settled.

We went back to 2 µm tails and instead run the replicas at 40 µA, four times wider, from a bias block with 40 µA outputs. Every NMOS mirror of the channel keeps the replica's current density and finger width. The tails' lower drain voltage left the common-mode loop 80 mV from its preset at tt, so the trim devices are now twice as wide, which brings the preset within 15 mV at tt and ss_cold and 50 mV at ff_hot (loops bench operating point, schematic). The third mismatch run at tt measured all 30 samples, with a sigma of 2.70 mV at +150 mV and 2.26 mV at -150 mV (trip bench, schematic, signoff sim at tt). The locked rows are held at ss_cold.
