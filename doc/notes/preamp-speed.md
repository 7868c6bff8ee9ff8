# Preamplifier speed at ss_cold

The plan asks for a differential output pole of at least 110 MHz at ss_cold with a gain of at least 8 at the ±150 mV thresholds, so a gain-bandwidth of about 0.9 GHz into the real load on op and om. The first cut had current-source loads and reached 9.2 and 28 MHz at ss_cold. We rebuilt the preamplifier for speed and reached gain 8.07 with a pole of 71 MHz. The rest of this note says why the last 35% is out of reach within the supply target.

## What limits it

The gain-bandwidth is the signal pair's transconductance at 150 mV of steering over the output capacitance. Both are set by things outside the preamplifier's own choice of load.

- The bias block's constant-gm reference gives 41 µA at tt, 24 µA at ss_cold and 65 µA at ff_hot (operating point of the bias block into one 8/2 µm diode, schematic). Every tail follows it, so the tails at ss_cold are 0.59 of their typical value.
- At 150 mV of steering the light device of a pair carries a few µA, and the pair's transconductance saturates near 3.6 mS per mA of tail at ss_cold for any width or length we tried (pair alone, 100 µA tail, L of 0.5 to 2 µm, W of 4 to 16 µm). Source degeneration lowered it further.
- The output load at ss_cold is about 100 fF. Removing pieces one at a time from the preamp bench gave A1's inputs 28%, A2's inputs and selectors 20% (15% once A2's pair was shrunk to 1/1 µm), the estimated wires 10% and the latch 2.5%. The preamplifier's own drains are the rest.
- With 2 µm pairs the drain conductance of the heavy device is already 23 µS at ss_cold, so the drains alone set about 23 kΩ. A gain of 8 leaves little for the load resistors, and shorter pairs cannot reach a gain of 8 at all.

The preamp bench with these choices gives a gain-bandwidth of 600 to 690 MHz at ss_cold over every load and pair size we swept, measured from the source (the bench's pole) or from the pair's gates. At gain 8 that is a pole of 72 to 85 MHz.

## What we built

Each output has a PMOS current source and a 120 kΩ rppd resistor to vdd. The current sources carry nearly all of the tail current, because 0.43 V is all the headroom there is at ss_cold. The resistors set the gain together with the drains and give the output a defined common-mode resistance. The loop then sets the tail current itself: at balance the tails carry what the loads supply, so the PMOS ratio, not the NMOS mirror, decides the supply current.

The tails run from a diode of their own at half the current density of the one the bias block feeds. At ff_hot the tails carry 1.6 times their typical current, and with the shared diode the tail mirrors left saturation, the outputs rose to 0.95 V and the common-mode loop ran C_cm to its rail (preamp bench at ff_hot, schematic). The new diode costs no current, because the load replica now takes 20 µA instead of 40 µA and the tail replica the other 20 µA.

## Figures

Preamp bench, schematic, `signoff sim signoff/culflash.toml preamp --corner C`, channels +3 and -3 (equal within 0.4 MHz), commit "Auxiliary pair with sources above 0.15 V over the whole C_os range":

| Corner | Gain at ±150 mV | Pole from the source | Pole from the gates | Common-mode pole | C_os to op - om | C_cm to op | Correction range |
|---|---|---|---|---|---|---|---|
| ss_cold | 8.07 | 71 MHz | 74 MHz | 21.4 MHz | 0.99 | -6.0 | ±14.3 mV |
| tt | 7.88 | 98 MHz | 103 MHz | 27.3 MHz | 0.85 | -4.0 | ±14.6 mV |
| ff_hot | 6.17 | 137 MHz | 146 MHz | 35.7 MHz | 0.66 | -2.1 | ±15.1 mV |

The correction range is the smaller swing of op - om for C_os 150 mV either side of vaux, over the gain. At ss_cold the tail drains sit at 0.28 V with both inputs at 0.8 V and the auxiliary sources at 0.16 V or more with C_os 150 mV below vaux (scratch operating points on the preamp bench's calibrated channel -3, not kept in the repository).

The ramp bench at tt measured 3.67 mA for the whole converter, with the first cut's A1 (`signoff sim signoff/culflash.toml ramp --corner tt`, schematic, on the commit before this one, whose auxiliary tails drew 2.5 µA more per channel).

## Attempts

Every row is the preamp bench at ss_cold, schematic, through scratch copies of the bench with one cell replaced.

| Attempt | Gain | Pole from the source | Reason it was left |
|---|---|---|---|
| 1 µm pairs, 20 kΩ loads, 150 µA loads | 4.2 | 148 MHz | the 1 µm drains alone hold the gain under 6 |
| 2 µm pairs, 20 kΩ loads | 4.6 | 137 MHz | gain |
| 2 µm pairs, 80 kΩ loads | 7.3 | 74 MHz | the tails fell with the resistor current |
| 2 µm pairs, 100 kΩ loads, 180 µA loads | 8.0 | 79 MHz | the tail mirrors left saturation at ff_hot |
| 2 µm loads instead of 1 µm | 4.8 | 121 MHz | more capacitance than the drain resistance was worth |
| shipped: 14/2 µm pairs, 120 kΩ, 170 µA loads, tail replica | 8.07 | 71 MHz | |

To reach 110 MHz at gain 8 the tails at ss_cold need about 35% more current. At tt that is about 0.85 mA more, or about 4.5 mA for the converter. A bias current that falls less at ss_cold, or a smaller load from A1's inputs, would close most of the gap without that.

## Pole in conversion

The preamp bench measures the pole above with A1 and A2 sensing, their calibration load. During conversion both amplifiers follow, so their inputs sit behind open selectors and only the selectors' junctions load op and om. The bench now also prints that pole (pole_run). With A1 redesigned, whose input pair is larger, the calibration pole at ss_cold is 50 MHz, and the conversion pole is 99 MHz (`signoff sim signoff/culflash.toml preamp --corner ss_cold`, schematic). The conversion pole is the one a step between samples sees, and the step bench makes no wrong decision at any corner. It is still short of the plan's 110 MHz, which stays listed as a plan target.

A1's input pair is now 6 by 1 µm (see the note on A1's offset and gain), and the calibration pole at ss_cold rose to 56 MHz, 75 MHz at tt and 106 MHz at ff_hot. The conversion pole did not move (`make blocks`, schematic).
