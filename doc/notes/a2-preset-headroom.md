# A2's preset at ss_cold

In the preset A2 follows the channel's bias line, 0.46 to 0.52 V over the corners, and drives C_cm to it through the closed loop gate. A2's input pair is NMOS, so its sources sit a gate-source voltage below that line. At ss_cold that voltage is close to the line itself, the follow tails fall into triode, and A2 slews C_cm on about 1.4 µA instead of its 7 µA.

We found it on the trip bench while tracing the settling of sample 13 (`signoff sim signoff/culflash.toml trip --corner ss_cold --samples 14`, scratch copy saving C_cm and the bias line, schematic). C_cm rose from 0 V at 2.5 to 2.9 mV/ns through the whole preset and stood at 0.37 V when the sense phase began, 85 mV short of the bias line. At tt and ff_hot it reached the line within 15 mV.

The calibrated C_cm lies lower still, at 0.31 to 0.42 V over the corners and samples, because the trim devices need only 5 to 25 µA. A follower with an NMOS pair cannot reach such a level at ss_cold whatever line it follows, so the preset there ends wherever the slow slew leaves it, and the common-mode loop covers the rest in the first 60 ns of the sense phase. At tt and ff_hot the preset lands 110 to 190 mV above the calibrated value.

We keep the design. The trip bench's 30 samples at ss_cold carry this preset, and their settling is within the project's 1 mV row, 0.25 mV at worst, since A1's follow sources are switched at their drains (see the note on A1's start in follow mode). A preset nearer the calibrated value would need a follower with a PMOS pair or a replica of the trim devices, both changes to the plan.
