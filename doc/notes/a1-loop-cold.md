# Offset loop margin at -40 °C and 1.32 V

The offset loop runs from C_os through the auxiliary pair to op and om, through A1's sense inputs and back into C_os. Its dominant pole is A1's transconductance into the 0.5 pF hold, and its crossover scales with the preamplifier's gain from C_os to op - om. The phase-margin rows first ran at tt, ss_cold and ff_hot, where A1 had at least 62.4°. With the supply at 1.32 V and -40 °C the margin fell to 53.4° with ff devices and 54.6° with tt devices, on channels -3 and +3, against a limit of 55°.

## Cause

We split the loop of channel -3 at its hold node with ff devices, bcs passives, 1.32 V and -40 °C, and compared it with ff_hot (loops bench deck with the break probed directly, schematic, scratch runs not kept in the repository).

| Part of the loop | ff, 1.32 V, -40 °C | ff_hot |
|---|---|---|
| Crossover | 20.9 MHz | 13.9 MHz |
| Gain from C_os to op - om at 10 kHz | 1.06 | 0.69 |
| Lag of the preamplifier's output pole at crossover | 19.0° | 10.7° |
| Lag of A1 beyond its integrator at crossover | 14.5° | 12.1° |
| Lag of the sense selectors | 0.9° | 0.9° |

A1's transconductance over C_os is the same at both corners to within 1%. In the cold the preamplifier's output resistance rises, which raises the gain from C_os and the crossover together and lowers the output pole. A1's own lag comes mostly from its folding nodes, whose pole lay near 108 MHz, set by the 1/gm of the 2/1 µm PMOS cascodes and their gate capacitance. The mirror adds a few degrees through its half of the signal.

## Mend

A1's PMOS cascodes and their bias replica are now 2/0.4 µm instead of 2/1 µm. The shorter gate raises the folding pole. Because the replica shortens with them, the folding nodes fall by only 10 to 30 mV. The NMOS input cascodes keep 48 mV above saturation at ff_hot and the folding sources 33 mV at ss_cold (operating point in CAL mode, channel -3, schematic).

Schematic benches before and after, channels -3, 0 and +3 where the bench prints them (`signoff sim signoff/culflash.toml BENCH`, scratch runs of the commit before this change and of this change):

| Figure | Corner | Before | After |
|---|---|---|---|
| A1 loop phase margin, worst channel | ff_hot at 1.32 V and -40 °C | 53.4° | 57.5° |
| A1 loop phase margin, worst channel | tt at 1.32 V and -40 °C | 54.6° | 58.4° |
| A1 loop phase margin, worst channel | tt | 64.0° | 66.9° |
| A1 loop phase margin, worst channel | ss_cold | 62.6° | 65.4° |
| A1 loop phase margin, worst channel | ff_hot | 62.4° | 65.3° |
| A2 loop phase margin, worst channel | ff_hot at 1.32 V and -40 °C | 58.3° | 58.3° |
| A1 open-loop gain in sense mode | ff_hot | 63.4 dB | 63.6 dB |
| A1 follower, loop gate open | ff_hot | 71.8° | 75.0° |
| A1 follower, loop gate closed | ff_hot | 85.7° | 88.4° |

The crossover itself moves up by 1 to 2%, since the folding nodes lose less signal. The layout draws the four cascodes, their dummies and the replica at the new length, and the well tie's drop in A1 moved to a free column of the shorter row. The channel passes DRC and LVS.

The rows are held on the schematic. On the extracted channel the margins are 3 to 6° lower, and at 1.32 V and -40 °C they stay under 55°. We have not split that loss between the drawn A1's inner wiring (the a1-layout item in `signoff/pending`) and the wiring of op and om. We ran the loops deck with the extraction in place of the probed schematic, its hold nodes split at the gates of M6 and of the trim devices (scratch runs, not kept in the repository):

| Corner | Extracted before | Extracted after |
|---|---|---|
| ff_hot at 1.32 V and -40 °C | 47.8° | 51.6° |
| tt at 1.32 V and -40 °C | 48.4° | 51.9° |
| tt | 59.1° | 61.9° |
| ss_cold | 55.7° | 58.3° |
| ff_hot | 58.7° | 61.4° |

## Attempts

1. Taken: PMOS cascodes and replica at 2/0.4 µm, as above.

We also tried the cascodes at 2/0.5, 3/0.5, 4/0.5, 6/0.5, 3/0.4, 4/0.4, 2/0.35 and 4/0.3 µm on the loops bench alone, which gave 56.6 to 58.2° with ff devices at 1.32 V and -40 °C. At 3/0.4 and 4/0.4 µm the input cascodes kept only 34 and 29 mV above saturation at ff_hot. The NMOS mirror cascodes at 1 µm instead of 2 µm gained 0.3°.
