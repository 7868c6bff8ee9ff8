culflash gate on-resistance over the node ranges
* Loop gates from the hold cell, input gates at the channel's size.
.include channel_parts.inc

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* LOOP GATES
vloopin a1out 0 dc 0.6
vloopout cos a1out 1m
va2 a2out a1out 0
vccm ccm a2out 1m
xhold a1out a2out cos ccm on off vdd 0 hold

* INPUT GATE
vinput in 0 dc 0.8
vinputout out in 1m
xgate in out on off vdd 0 tgate nw=8u nl=0.3u pw=14u pl=0.3u

* AMPLIFIER SELECTORS
* One instance of A1 and of A2 in each mode, every input at vsel. A source of 1 mV holds each
* internal input node just below it, so its current is that of the selector which is on.
vsel sel 0 dc 0.6
ib vdd ibias 40u
xdn ibias ibias 0 0 sg13_lv_nmos w=8u l=2u ng=4
xa1s sel sel sel a1s sel on off off on on off ibias vdd 0 ota_a1
xa1f sel sel sel a1f sel off on on off off on ibias vdd 0 ota_a1
xa2s sel sel sel a2s sel on off off on ibias vdd 0 ota_a2
xa2f sel sel sel a2f sel off on on off ibias vdd 0 ota_a2
va1sp sel xa1s.inp 1m
va1sm sel xa1s.inm 1m
va1fp sel xa1f.inp 1m
va1fm sel xa1f.inm 1m
va2sp sel xa2s.inp 1m
va2sm sel xa2s.inm 1m
va2fp sel xa2f.inp 1m
va2fm sel xa2f.inm 1m

.control
dc vloopin 0.3 0.9 0.01
let r_os = 1m/abs(i(vloopout))
let r_cm = 1m/abs(i(vccm))
meas dc r_os_max max r_os
meas dc r_cm_max max r_cm
let r_os_kohm = r_os_max/1000
let r_cm_kohm = r_cm_max/1000
echo "r_loop_os_kohm = $&r_os_kohm"
echo "r_loop_cm_kohm = $&r_cm_kohm"

dc vinput 0.65 0.95 0.01
let r_in = 1m/abs(i(vinputout))
meas dc r_in_max max r_in
let r_input_kohm = r_in_max/1000
echo "r_input_kohm = $&r_input_kohm"

dc vsel 0.3 0.9 0.01
foreach sel a1sp a1sm a1fp a1fm a2sp a2sm a2fp a2fm
  let r = 1m/abs(i(v{$sel}))
  meas dc r_max max r
  let r_kohm = r_max/1000
  echo "r_sel_{$sel}_kohm = $&r_kohm"
end
.endc
.end
