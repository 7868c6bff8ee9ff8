# Preset speed and trim range under mismatch

A1 and A2 are degenerated so that their loops cross over below the preamplifier's poles. Outside the sense phase they act as followers, which presets C_os to vaux and C_cm to the tail bias.

In the first mismatch run of the trip bench at tt (30 samples, schematic), 3 samples never crossed their threshold within ±8 mV and the others spread by about 2 mV. One failing sample, simulated again with its nodes saved, showed both hold nodes still moving at the end of calibration, with op and om 52 mV apart and near 0.9 V. There were two causes:

- The degeneration resistors limit each amplifier's output current to the input error over the resistor, about 1 µA for A1 and 0.2 µA for A2. A1 needed most of the preset to bring C_os from power-up to vaux, and A2 could not slew C_cm at all within calibration.
- The channel's bias replicas (the NMOS diode and the PMOS load replica's sink, 2 µm by 2 µm) mismatched the tails and loads by about 5% of 200 µA, which is as much as the trim range. The common-mode loop then began calibration with the outputs at a rail.

We now short each degeneration resistor with an NMOS switch while the amplifier follows, so the preset slews on the whole tail current. We doubled A1's currents for the same reason. The replicas and every tail device are now 4 µm long and four times the area, which brings the mismatch to about 2% of the load current.
