# A1 as a follower, and the preset

Outside the sense phase A1 follows vaux. With the loop gate open it drives only its own output, and in the preset it drives C_os from 0 V through the closed loop gate. While it follows, split tails of 10 µA each at tt replace the sense tail, and follow sources of the same current feed the folding nodes, so the cascodes and the mirror keep about the current they have in calibration.

## Stability with the loop gate open

An undegenerated pair at 10 µA per side has well over 100 µS, which no small load can hold below A1's internal poles. The mirror and the folding nodes put 30 to 50 degrees of phase into A1's transconductance by 30 MHz in follow mode. We therefore hold the follower's transconductance near 30 µS with a resistor between the split sources, and load the output with 0.2 pF. The open-gate crossover then sits between 24 and 32 MHz.

The resistor was rhigh first. Its value halves from ss_cold to ff_hot, so ff_hot set the margin and ss_cold the preset time. It is now rppd, which moves by 20%. The NMOS cascodes were shortened from 4 µm to 2 µm, because their source capacitance set the mirror's pole, the largest phase lag in follow mode at ff_hot. The followers bench gives, for A1, 64.9°, 63.9° and 63.0° with the gate open and 86.4°, 96.3° and 84.4° with it closed, at tt, ss_cold and ff_hot (`signoff sim signoff/culflash.toml followers --corner CORNER`, schematic, channels -3 and +3).

In calibration the load adds to C_os, and the sense tail is sized for that. In a scratch deck with a one-pole stand-in for the revised preamplifier (gain 0.9 from C_os, pole at 110 MHz at every corner) and the bias block's currents, the offset loop crosses at 8.0, 11.1 and 14.1 MHz at ss_cold, tt and ff_hot with 64°, 65° and 60° of margin, and at 7.2 MHz with a gain of 0.8 at ss_cold. With the first-cut preamplifier, whose gain from C_os is twice as large and whose pole is far lower, the loops bench crosses at 16 to 27 MHz with 20° or less.

## Preset

With A1 as first redesigned the preset was too slow. On the followers bench C_os came within 10 mV of vaux 103 ns after a start from 0 V at ss_cold, 66 ns at tt and 54 ns at ff_hot, with the bias already running. The bias block takes about 50 ns to start at ss_cold, so about 75 ns of the 128 ns preset are left for C_os.

The cause is the open-gate limit on the follower's transconductance. After slewing on one split tail, C_os approaches vaux exponentially with the time constant (C_os + load) / Gm, about 25 ns, from the degenerated pair's linear range of about 0.3 V. Raising Gm or the tail current moves one term down and the other up. At ss_cold the bias block gives the least current, so the slew is slowest there.

Attempts, each in a scratch deck of A1 with its loop gate and C_os, biased with 40 µA unless stated (schematic):

- Follow tails of 7.5 µA with a 75 kΩ rhigh resistor: 176 ns at ss_cold with a 0.15 pF load, and 38° to 61° with the gate open and no load, depending on the mirror's size.
- Follow sources several times the tails, to speed the mirror and the folding nodes: the mirror fell into deep triode at ff_hot and the follower's operating point was lost.
- Tails of 9 µA, an rppd resistor of 45 kΩ and a 0.2 pF load: 118, 87 and 74 ns at ss_cold, tt and ff_hot. Larger loads with smaller resistors, and smaller or larger tails, all stayed near 100 ns at ss_cold, the floor for about 30 µS into 0.7 pF.
- With the bias block's currents, the cascode bias set for calibration left the follow sources too little headroom at their larger current, and the preset took 140 ns at ss_cold. More current in the PMOS cascode's bias branch while A1 follows, and a 28 kΩ resistor, gave the design kept: 87, 60 and 57 ns.

A1 cannot tell the preset from the run, because both have follow high. With the loop gate's control on two more pins of A1 (loop and loopb, after followb), a switch across half the degeneration resistor would raise Gm while the gate is closed, and a gate in series with the load would remove the load while the gate is closed. In a scratch copy of the project whose channel passes loop and loopb to A1, the followers bench gave 76, 51 and 40 ns at ss_cold, tt and ff_hot, 85°, 75° and 70° with the gate open and 109°, 87° and 81° with it closed. The load would then be off C_os in calibration. Its plate floats while the gate is closed and would need a keeper.

## Preset with the loop gate's control

We took the last proposal. A1 now has the loop gate's control on two more pins (loop and loopb, after followb). While the loop gate is closed a switch shorts half of the follow degeneration, and the 0.2 pF load is switched off the output, with its plate kept at vaux. In calibration C_os alone loads A1.

The cause for taking it was the trip bench. With A1 as first redesigned, 5 of 30 mismatch samples at ss_cold changed C_os by more than 1 mV over the last ten cycles of calibration, up to 6.8 mV (`signoff sim signoff/culflash.toml trip --corner ss_cold --samples 30`, schematic). In each of them C_os entered the sense phase 40 to 60 mV below vaux, because the preset had not finished, and then slewed towards a correction above vaux.

With the change the followers bench gives a preset of 47, 73 and 35 ns at tt, ss_cold and ff_hot, 75°, 86° and 70° with the gate open and 92°, 109° and 85° with it closed. The offset loop in calibration crosses at 8.8 to 15.3 MHz with 56.1° or more at every corner (loops bench, channels -3, 0 and +3). All figures are schematic, `signoff sim signoff/culflash.toml BENCH --corner C`.
