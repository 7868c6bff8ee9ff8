# Bias start-up was too slow

The bias block is a constant-gm reference whose PMOS diode line (pgate) also drives the seven output mirrors. Its start-up senses the core current with a small NMOS mirror against a weak PMOS pull-up, and a kick device conducts while the core is off.

In the first version the kick device ran from pgate into the NMOS diode, the core PMOS devices were the same size as the outputs (w=8u l=1u, 10 µA), and the sense device was twice xn1. On the startup bench at tt (schematic) the reference took 87 ns to come within 10% of its settled value, close to the 100 ns limit with the slow corner still to run.

There were two causes:

- The kick current flowed into the NMOS diode, which raised ngate to about 0.33 V within a nanosecond. That left the kick device with under 0.5 V of gate drive, so it pulled pgate down with only a few microamperes.
- pgate carries nine PMOS gates, roughly 1 pF in that version by hand estimate. The core drove it with 10 µA, so the loop's own time constant near the operating point was over 20 ns.

We made three changes:

- The kick device now pulls pgate straight to vss with full gate drive.
- The core runs at 20 µA into diodes twice the size of an output mirror. The outputs shrank to w=6u l=0.8u.
- The sense device and the pull-up are sized so that the start-up lets go late in the rise, but does let go. One intermediate version still kicked into ngate and let go at a few microamperes, and start_ns was 46 ns at tt and 62 ns at ss_cold. Another never let go, and its kick device sat just below threshold, where its leakage adds to the core current.

With these changes start_ns is about 20 to 25 ns at tt, ss_cold and ff_hot (startup bench, schematic, signoff sim with a scratch configuration). We also removed the kick device in a copy of that run's netlist. The output then stayed below 0.11 µA for 390 ns at all three corners, which confirms that the zero-current state exists and that the start-up is what leaves it.

The outputs were later raised to 40 µA for the channels' replica matching, which puts four times the output gate area on pgate. The startup bench then gives 39 ns at ff_hot, 45 ns at tt and 51 ns at ss_cold (schematic, signoff sim).
