# Settling of the offset loop with real offsets

The ready bench used to run with matched devices. Preset then leaves C_os at vaux, which is already the balanced value, so the last ten cycles of calibration hardly move it however slow the loop is.

The bench now shifts the threshold of M1 in each preamplifier with ngspice's `alter` of the PSP instance parameter delvto, with alternating signs over the seven channels. The run's log shows the correction that each channel holds when cal_loop falls (C_os less vaux), so it can be seen that the offsets reach the loops.

## Size of the shift

A shift of 20 mV suited the first cut, whose auxiliary pair had a range of about ±25 mV. The faster preamplifier has gm6/gm1 of about a tenth, and its correction range is about ±14 mV at channels -3 and +3. The middle channels have about 1.5 times the gain of the outer ones, because their pairs are not steered, so their range is nearer ±12 mV at ss_cold.

- At 12 mV the middle channel needed C_os 252 mV below vaux at ss_cold, beyond A1's swing and the pair's linear range, and its C_os was still moving by 29 mV at the end of calibration (`signoff sim signoff/culflash.toml ready --corner ss_cold`, schematic).
- At 5 mV the corrections were 39 to 62 mV and settle_mv 0.14 mV.
- The bench keeps 8 mV, which is about five sigma of the preamplifier's own offset and moves C_os by 63 to 108 mV at ss_cold.

## Results

With 8 mV and A1 as first redesigned, settle_mv was 2.17 mV at ss_cold. C_os entered calibration 40 to 60 mV short of vaux, because the follower had not finished the preset, and then slewed. With the loop gate's control on A1 (see the note on A1 as a follower and the preset) the preset finishes in 73 ns at ss_cold, and settle_mv is 0.56 mV at ss_cold with corrections of 63 to 108 mV (same command, schematic). The figures at every corner are in the README's table.
