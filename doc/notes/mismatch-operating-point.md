# Operating point with mismatch

The trip and hold benches start with en low, so the bias block is off and most channel nodes are held only by junctions and off devices.

In the first mismatch run of the trip bench at tt, 3 of 30 samples stopped before the transient with "timestep too small" at the operating point. A rerun of one of them gave NaN on every node. The same sample converged when either the MOS or the resistor mismatch library was replaced by its typical one, which changes the random draws, so we could not tie it to one device. More gmin and source steps did not help.

We start these two benches from zero with uic, as at power-up. The supply is at full value from the first step and en rises at 5 ns, so the bias start-up and the preset then run as they do in the converter. The whole-converter benches still start from an operating point, because they run without mismatch.
