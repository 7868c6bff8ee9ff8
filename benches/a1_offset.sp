culflash A1 input offset, gain and transconductance in sense mode
.include channel_parts.inc

* SUPPLY AND BIAS
* The channel's local diode on one output of the bias block, whose current follows the corner.
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias en vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 bias
xdn ibias ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=4
xspare6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=2u ng=4

* SENSE MODE
* A1 follows om through its op input. The feedback carries 0.05 vdd, so the inputs sit at
* vcm_ref (0.6 vdd) and the output at vaux (0.55 vdd), as in calibration.
vom om 0 {0.6*vdd}
vaux vaux 0 {0.55*vdd}
xa1 op om vaux out out vdd 0 0 vdd vdd 0 ibias vdd 0 ota_a1
vshift op fb {0.05*vdd}

* The inductor closes the loop at DC only, and the source drives op above 1 Hz.
lfb fb out 1e12
vin in 0 dc 0 ac 0
cin in op 1
vshort short 0 dc 0 ac 0
cshort out short 1e-18

.control
op
let offset_mv = (v(op)-v(om))*1000
echo "offset_mv = $&offset_mv"

* OPEN-LOOP GAIN
alter vin acmag=1
ac dec 10 1 10
meas ac gain_db find vdb(out) at=1

* TRANSCONDUCTANCE, OUTPUT SHORTED
alter cshort c=1
ac lin 1 1k 1k
let gm_us = abs(i(vshort))*1e6
echo "gm_us = $&gm_us"
.endc
.end
