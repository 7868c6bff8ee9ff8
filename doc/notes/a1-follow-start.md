# A1's start in follow mode

While A1 follows, follow sources of 10 µA feed its folding nodes beside the split follow tails. The follow sources were parked by pulling their gate line to vdd while A1 sensed. Each change to follow then left the follow tails sinking their full current at once while the gate line came down through its diode on 5 µA, which took about 40 ns. For that time the folding nodes starved, the input pair fell into triode, and its gate capacitance tied vaux to the pair's falling sources.

The ramp bench showed it as the plan's vaux target missed. Each channel's vaux dipped by 25 mV about 8 ns after the loop opened and rang for some 40 ns, 34 mV peak to peak at tt counted from the first valid sample, and A1's output swung from 67 mV below vaux to 48 mV above.

We now switch the follow sources at their drains with a small PMOS on followb, and their gate line stays biased in every mode. That costs 5 µA a channel in the bias branch. In calibration the folding nodes no longer carry the follow sources' drains, only the small switches', and the offset loop became faster and gained margin. On the trip bench's sample 13 at ss_cold C_os now moves at 0.9 mV/ns instead of 0.65 mV/ns early in the sense phase and comes to rest 36 ns sooner.

| Run, schematic | Before | After |
|---|---|---|
| ramp at tt, vaux peak to peak from the first valid sample, channels -3, 0 and +3 | 34.0, 33.8 and 34.1 mV | 3.6, 6.8 and 11.3 mV |
| the same from 400 ns, 14 samples after the first valid one | 2.4, 2.3 and 2.3 mV | 1.4, 2.0 and 1.8 mV |
| trip at ss_cold, 14 samples, largest settle_mv | 1.44 mV, sample 13 | 0.39 mV, sample 2 |
| loops, offset loop margin, worst of tt, ss_cold and ff_hot | 56.1° at ff_hot | 57.8° at ff_hot |

Each is `signoff sim signoff/culflash.toml BENCH --corner C` on a scratch copy of the tree, with ramp saving vaux, A1's nodes and C_os. What is left of vaux's dip comes from the preamplifier's overdrive when the inputs switch to the signal, and is largest on channel +3, whose threshold lies 350 mV from the held input.
