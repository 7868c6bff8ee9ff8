# Common-mode loop margin

The common-mode loop runs from C_cm through the degenerated trim devices and the preamplifier's output common mode to A2, which integrates on C_cm. The plan expected a single pole at the output, ro_p C_out, and a crossover at 0.4 of it.

On the loops bench (schematic) the first cut had 45 to 47 degrees at tt and 44 at ss_cold. Halving A2's transconductance moved the crossover from 4.3 to 3.2 MHz but gained only 4 degrees. A sweep of the loop gain showed why: its phase stays near -130 degrees from 2 to 10 MHz. The path from C_cm to op has a pole near 1.5 MHz and a zero near 5 MHz, from the output common-mode resistance and the tail nodes, so no crossover in that band has margin.

We added a resistor under C_cm. It puts a zero into the loop and carries no current once the loop gate opens, so the held value is unchanged. With 100 kOhm the margin rose to 80 to 95 degrees. Later changes for the preset and for matching (see the note on preset speed and trim range) raised the trim's transconductance, and the loop gain above the zero then stayed over 1 up to 10 MHz, with 50 degrees at ss_cold. At 50 kOhm, with the zero near 6 MHz, the loops bench gives 67 to 72 degrees for the common-mode loop and 60 to 78 degrees for the offset loop at the three corners on channels -3, 0 and +3 (schematic, signoff sim).

## After the faster preamplifier

The preamplifier now has resistor loads beside its current sources (see the note on preamplifier speed), and its common-mode pole rose from 4 to 8 MHz to 22 to 36 MHz. The doublet went with it. The gain from C_cm to op, however, now changes by a factor of three over the corners (-6.0 at ss_cold, -4.0 at tt, -2.1 at ff_hot, preamp bench, schematic), because the output's common-mode resistance is the load resistor in parallel with the PMOS drains.

With the old A2 and the resistor the loop crossed at only 2.2 to 3.9 MHz. We removed the resistor under C_cm, which gave 81 to 104 degrees at the same crossovers, and then raised A2's transconductance by cutting its rhigh degeneration from 420 to 130 kOhm. rhigh is highest at ss_cold, where the trim path has most gain, and lowest at ff_hot, so A2 cancels part of the spread. A 3 kOhm degeneration under the trim devices, in place of 8 kOhm, cancels the rest. The loop now crosses at 6.9 to 8.7 MHz at all three corners, inside the window from 6.6 MHz to 0.4 of the common-mode pole (8.6 MHz at ss_cold).

| Corner | Crossover | Margin | 0.4 of the common-mode pole |
|---|---|---|---|
| ss_cold | 6.94 to 7.12 MHz | 64.9 to 65.7° | 8.6 MHz |
| tt | 7.70 to 7.79 MHz | 72.6 to 73.3° | 10.9 MHz |
| ff_hot | 8.35 to 8.63 MHz | 80.8 to 81.2° | 14.3 MHz |

Loops bench, channels -3, 0 and +3 in CAL mode, schematic, `signoff sim signoff/culflash.toml loops --corner C`. A 20 kOhm resistor under C_cm gave 77 to 91 degrees but pushed the crossover at ss_cold to 8.9 MHz, past 0.4 of the pole, so we left it out.

As a follower A2 has 99.3 to 101.8 degrees with its loop gate closed and 77.5 to 78.9 degrees with it open, at 4.1 to 4.7 MHz and 113 to 136 MHz (the followers bench, run from a copy outside the repository on this channel at the three corners, schematic).

A2 still presets C_cm to the channel's bias line, 70 mV (ss_cold) to 200 mV (ff_hot) above the calibrated value, so calibration starts with the outputs pulled down. The ready bench, which starts from en with matched channels, gives settle_mv of 0.20 mV at ss_cold, 0.59 mV at tt and 0.09 mV at ff_hot (`signoff sim signoff/culflash.toml ready --corner C`, schematic). Presetting C_cm to the tail replica's gate instead, 44 mV above the calibrated value at ss_cold, gave 0.56 mV there (same bench, on a scratch copy of the channel), so we kept the bias line.
