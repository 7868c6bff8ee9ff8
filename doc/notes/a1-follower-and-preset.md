# A1 as a follower, and the preset

Outside the sense phase A1 follows vaux. With the loop gate open it drives only its own output, and in the preset it drives C_os from 0 V through the closed loop gate. While it follows, split tails of about 9 µA each replace the 3 µA sense tail, and follow sources of the same current feed the folding nodes, so the cascodes and the mirror keep about the current they have in calibration.

## Stability with the loop gate open

An undegenerated pair at 9 µA per side has well over 100 µS, which no small load can hold below A1's internal poles. The mirror and the folding nodes put 30 to 50 degrees of phase into A1's transconductance by 30 MHz in follow mode. We therefore hold the follower's transconductance near 30 µS with a resistor between the split sources, and load the output with 0.2 pF. The open-gate crossover then sits near 20 MHz.

The resistor was rhigh first. Its value halves from ss_cold to ff_hot, so ff_hot set the margin and ss_cold the preset time. It is now rppd, which moves by 20%. The NMOS cascodes were shortened from 4 µm to 2 µm, because their source capacitance set the mirror's pole, the largest phase lag in follow mode at ff_hot. The followers bench gives, for A1, 69.4°, 67.5° and 67.0° with the gate open and 87.1°, 94.8° and 85.7° with it closed, at tt, ss_cold and ff_hot (`signoff sim signoff/culflash.toml followers --corner CORNER`, schematic, channels -3 and +3).

In calibration the load adds to C_os. The sense tail is sized for that. In a scratch deck with a one-pole stand-in for the revised preamplifier (gain 0.9 from C_os, pole at 110 MHz) the offset loop crosses at 8.7, 8.2 and 7.8 MHz at ss_cold, tt and ff_hot with 65°, 72° and 72° of margin. With the first-cut preamplifier, whose gain from C_os is twice as large and whose pole is far lower, the loops bench crosses at 12 to 22 MHz with 35° or less.

## Preset

The preset is not met. On the followers bench C_os comes within 10 mV of vaux 147 ns after a start from 0 V at ss_cold, 88 ns at tt and 68 ns at ff_hot (`signoff sim signoff/culflash.toml followers --corner CORNER`, schematic), with the bias already running. The plan asks for about 60 ns.

The cause is the open-gate limit on the follower's transconductance. After slewing on one split tail, C_os approaches vaux exponentially with the time constant (C_os + load) / Gm, about 25 ns, from the degenerated pair's linear range of about 0.3 V. Raising Gm or the tail current moves one term down and the other up.

Attempts, each in a scratch deck of A1 with its loop gate and C_os (schematic):

- Follow tails of 7.5 µA with a 75 kΩ rhigh resistor: 176 ns at ss_cold with a 0.15 pF load, and 38° to 61° with the gate open and no load, depending on the mirror's size.
- Follow sources several times the tails, to speed the mirror and the folding nodes: the mirror fell into deep triode at ff_hot and the follower's operating point was lost.
- Tails of 9 µA, an rppd resistor of 45 kΩ and a 0.2 pF load: 118, 87 and 74 ns at ss_cold, tt and ff_hot. With the shorter NMOS cascodes the resistor came down to 34 kΩ, the design kept: 102, 82 and 72 ns. Larger loads with smaller resistors, and smaller or larger tails, all stayed near 100 ns at ss_cold, the floor for about 30 µS into 0.7 pF.

A1 cannot tell the preset from the run, because both have follow high. With the loop gate's control on two more pins of A1 (loop and loopb, after followb), a switch across half the degeneration resistor would raise Gm while the gate is closed, and a gate in series with the load would remove the load while the gate is closed. In a scratch copy this gave 58, 75 and 80 ns at ss_cold, tt and ff_hot, open-gate margins of 67° to 91°, closed-gate margins of 80° to 110°, and no load on C_os in calibration. The channel would then pass loop and loopb to A1.
