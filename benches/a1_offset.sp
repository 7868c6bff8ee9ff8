culflash A1 input offset, gain and transconductance in sense mode

* SUPPLY AND BIAS
* The channel's local diode, fed 40 uA as the bias block feeds it.
vsup vdd 0 {vdd}
ib vdd ibias 40u
xdn ibias ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4

* SENSE MODE
* A1 follows om through its op input. The feedback carries 0.05 vdd, so the inputs sit at
* vcm_ref (0.6 vdd) and the output at vaux (0.55 vdd), as in calibration.
vom om 0 {0.6*vdd}
vaux vaux 0 {0.55*vdd}
xa1 op om vaux out out vdd 0 0 vdd ibias vdd 0 ota_a1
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
