# The ramp at 500 MS/s

The ramp_500 bench runs the ramp bench's input at a 2 ns clock with rate high. The sequencer reads rate while en is low and doubles every count, so READY rises at edge 182 instead of 94, at about the same time after en. The input is held at -200 mV up to the first valid sample and then steps 2 mV a sample through a window of ±9 mV around every threshold, as at 250 MS/s.

## Results at tt

On the extracted channel at tt (`signoff sim signoff/culflash.toml ramp_500 --corner tt`, scratch copies of this tree), six transitions lie within 0.3 mV of their ideal levels, and the supply current is 3.84 mA over the ramp. The transition of channel -3 is placed at -158.3 mV, 0.167 LSB low, which is the row's figure. It meets the stretch row's 0.25 LSB, which gates nothing.

## The first valid sample reads wrong

That transition is not a threshold error. The first valid sample, at edge 182, reads d0 high with -165 mV at the pins, and every later sample of channel -3 reads right, with the code changing between -151.2 and -149.2 mV. One wrong sample below the window makes the transition's estimate fall midway into it.

- The input gates switch from the taps to the signal one cycle before that edge. Their break-before-make kicks the input pins by some 48 mV through the 100 Ω sources, and the preamplifiers leave the balance that calibration left them at.
- At rate high that cycle is 2 ns, against 4 ns at 250 MS/s, where the same first sample reads right (ramp bench at tt).
- Holding -200 mV for 20 more edges before the first window, with the same exit, left the wrong first sample and the -158.6 mV estimate as they were (same bench, scratch copy, tt). So vaux's recovery after calibration does not cause it.

The sequencer's exit takes two single cycles at either rate, so the first decision after CAL comes one 2 ns cycle after the inputs switch. A mend is to raise ready one cycle later at rate high, or to double the exit's cycles with the other counts. Either changes the sequencer and its bench, and neither is done, so the case stands in `signoff/pending` as rate-500-first-sample.
