# Trip sweep wide enough for every sample

The first trip bench swept each threshold in turn by 0.5 mV a cycle over ±8 mV. Two of its 30 mismatch samples at ss_cold tripped outside that range, so the trip rows had no figure, and the sweeps in turn made each run 670 ns long.

Each channel now has its own input source through 100 Ω, so both sweeps run at once from the first valid sample. The sweep steps 2 mV a cycle from 20 mV below the ideal threshold to 12 mV below, 1 mV a cycle to 12 mV above and 2 mV a cycle to 20 mV above, which ends the run at 480 ns. A sample whose channel does not cross fails the run. The 1 mV steps add 0.29 mV in quadrature to the measured sigma, which only overstates it.

On the present cells all 30 samples at ss_cold are now measured, and the two that were lost trip at +13.0 mV and -14.5 mV on channel +3. The sigma is 5.06 mV at +150 mV and 3.17 mV at -150 mV, and the largest change of a hold node over the last ten cycles of calibration is 0.35 mV (trip bench, `signoff sim signoff/culflash.toml trip --corner ss_cold --samples 30`, schematic, 100 ps maximum step).

In an earlier run with a 400 ps maximum step, sample 13 stopped with a timestep too small at the clock node 419 ns into the run. The same sample ran through with a 100 ps maximum step, and the nominal sample gave the same trips and settling at either step. The trip bench therefore keeps its 100 ps maximum step.
