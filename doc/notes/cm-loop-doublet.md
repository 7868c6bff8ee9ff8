# Common-mode loop margin

The common-mode loop runs from C_cm through the degenerated trim devices and the preamplifier's output common mode to A2, which integrates on C_cm. The plan expected a single pole at the output, ro_p C_out, and a crossover at 0.4 of it.

On the loops bench (schematic) the first cut had 45 to 47 degrees at tt and 44 at ss_cold. Halving A2's transconductance moved the crossover from 4.3 to 3.2 MHz but gained only 4 degrees. A sweep of the loop gain showed why: its phase stays near -130 degrees from 2 to 10 MHz. The path from C_cm to op has a pole near 1.5 MHz and a zero near 5 MHz, from the output common-mode resistance and the tail nodes, so no crossover in that band has margin.

We added a resistor of 100 kOhm under C_cm. It puts a zero near 3 MHz into the loop and carries no current once the loop gate opens, so the held value is unchanged. The margin rose to 80 to 95 degrees. After A2 was made faster again for the preset (see the note on preset speed), the loops bench gives 67 to 70 degrees at the three corners on channels -3, 0 and +3.
