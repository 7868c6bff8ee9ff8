# Latch hysteresis from the SR latch load

The first latch drove the NAND SR latch straight from the StrongARM outputs outp and outm. With the inputs alternating between +10 and -10 mV at typical, d stayed at its first value, and the latch bench counted an error on every other cycle.

The cause was the NAND inputs. The gate charge of a NAND input depends on whether that NAND's output is high or low, so the held decision loaded one StrongARM output more than the other. The heavier output falls later, which favours the previous decision by more than 10 mV.

We now isolate each StrongARM output with two equal inverters before the SR latch. Both outputs are high during reset, so the first inverters always start from the same state and their load does not depend on the held decision. The same alternating input then toggles d every cycle, down to ±0.5 mV at typical with ideal sources.
