* SUPPLY AND BIAS
* Each A1 takes its channel's output of the bias block through the channel's diode xdn.
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias

* SENSE MODE
* As in the a1_offset bench. A1 follows om through its op input with 0.05 vdd in the feedback,
* so the inputs sit at vcm_ref (0.6 vdd) and the output at vaux (0.55 vdd), as in calibration.
vom om 0 {0.6*vdd}
vaux vaux 0 {0.55*vdd}

* CHANNELS
* The diodes come before the amplifiers, in the a1_offset bench's order, so channel -3 draws
* the same mismatch as that bench's sample of the same seed.
xdn0 ib0 ib0 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=4
xdn6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=2u ng=4

xa0 op0 om vaux out0 out0 vdd 0 0 vdd vdd 0 ib0 vdd 0 ota_a1
vshift0 op0 out0 {0.05*vdd}
xa1 op1 om vaux out1 out1 vdd 0 0 vdd vdd 0 ib1 vdd 0 ota_a1
vshift1 op1 out1 {0.05*vdd}
xa2 op2 om vaux out2 out2 vdd 0 0 vdd vdd 0 ib2 vdd 0 ota_a1
vshift2 op2 out2 {0.05*vdd}
xa3 op3 om vaux out3 out3 vdd 0 0 vdd vdd 0 ib3 vdd 0 ota_a1
vshift3 op3 out3 {0.05*vdd}
xa4 op4 om vaux out4 out4 vdd 0 0 vdd vdd 0 ib4 vdd 0 ota_a1
vshift4 op4 out4 {0.05*vdd}
xa5 op5 om vaux out5 out5 vdd 0 0 vdd vdd 0 ib5 vdd 0 ota_a1
vshift5 op5 out5 {0.05*vdd}
xa6 op6 om vaux out6 out6 vdd 0 0 vdd vdd 0 ib6 vdd 0 ota_a1
vshift6 op6 out6 {0.05*vdd}

.control
op
foreach k 0 1 2 3 4 5 6
  let value = 1000*(v(op{$k}) - v(om))
  echo "a1_offset_ch{$k}_mv = $&value"
end
.endc
