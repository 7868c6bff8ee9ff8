# Common-mode loop margin

The common-mode loop runs from C_cm through the degenerated trim devices and the preamplifier's output common mode to A2, which integrates on C_cm. The plan expected a single pole at the output, ro_p C_out, and a crossover at 0.4 of it.

On the loops bench (schematic) the first cut had 45 to 47 degrees at tt and 44 at ss_cold. Halving A2's transconductance moved the crossover from 4.3 to 3.2 MHz but gained only 4 degrees. A sweep of the loop gain showed why: its phase stays near -130 degrees from 2 to 10 MHz. The path from C_cm to op has a pole near 1.5 MHz and a zero near 5 MHz, from the output common-mode resistance and the tail nodes, so no crossover in that band has margin.

We added a resistor under C_cm. It puts a zero into the loop and carries no current once the loop gate opens, so the held value is unchanged. With 100 kOhm the margin rose to 80 to 95 degrees. Later changes for the preset and for matching (see the note on preset speed and trim range) raised the trim's transconductance, and the loop gain above the zero then stayed over 1 up to 10 MHz, with 50 degrees at ss_cold. At 50 kOhm, with the zero near 6 MHz, the loops bench gives 67 to 72 degrees for the common-mode loop and 60 to 78 degrees for the offset loop at the three corners on channels -3, 0 and +3 (schematic, signoff sim).
