# Settling of the offset loop with real offsets

The ready bench used to run with matched devices. Preset then leaves C_os at vaux, which is already the balanced value, so the last ten cycles of calibration hardly move it however slow the loop is.

The bench now shifts the threshold of M1 in each preamplifier by +20 or -20 mV with ngspice's `alter` of the PSP instance parameter delvto, in alternating signs over the seven channels. The run's log shows the correction that each channel holds when cal_loop falls, C_os less vaux, which was between -107 and +92 mV at ss_cold and alternated in sign as the shifts do, so the offsets reach the loops.

At ss_cold the largest change over the last ten cycles is then 1.02 mV, on C_os of channel 0 (xch3), the channel that holds the largest correction, against the limit of 1 mV (`signoff sim signoff/culflash.toml ready --corner ss_cold`, schematic, with maximum steps of 100 ps and of 400 ps). The next largest are 0.81 mV and 0.53 mV on C_os of channels +1 and -1. The common-mode loop moves by 0.19 mV at most. The offset loop of the present channel is too slow to travel about 100 mV on C_os within the 192 ns of calibration. The plan's fix is a crossover of at least 6.6 MHz at the slowest corner, which the redesign of A1 and the preamplifier sets. The ready_settled row stays open until then.
