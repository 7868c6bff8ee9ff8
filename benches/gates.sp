culflash gate on-resistance over the node ranges
* Loop gates from the hold cell, input gates at the channel's size.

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
.endc
.end
