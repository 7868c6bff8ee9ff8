# False current on the startup bench

The startup bench measures one output through a 0 V source in series with the channel's NMOS diode and its 50 fF of wire.

With ngspice's default trapezoidal integration, the current through that source drifted over hundreds of nanoseconds and jumped by 25% on the last time step. Meanwhile every node voltage was steady to a microvolt. At ss_cold the settled value read 4.73 µA, and start_ns read 390 ns because of the jump at the end of the record. A DC operating point with the output forced to the same voltage gave 5.3 µA.

The cause is trapezoidal ringing in the capacitor currents, which the branch current of the source picks up. The voltages are unaffected. We set `method=gear` in this deck. The bench is small, so gear costs little here. With gear the transient's settled current agrees with the DC value (5.29 µA against 5.27 µA at ss_cold, schematic).
