culflash control buffer break-before-make gaps and edges

* SUPPLY
vsup vdd 0 {vdd}

* CONTROL INPUTS FROM LOGIC
vcal_in in_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})
vcal_loop loop_source 0 pwl(0 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0)
vcal_sense sense_source 0 pwl(0 0 20n 0 20.1n {vdd} 26n {vdd} 26.1n 0)
rcal_in in_source cal_in 500
rcal_loop loop_source cal_loop 500
rcal_sense sense_source cal_sense 500

xdut cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd 0 ctrlbuf

* GATE LINES OF SEVEN CHANNELS
ctap tap 0 150f
ctapb tapb 0 150f
csig sig 0 150f
csigb sigb 0 150f
cloop loop 0 50f
cloopb loopb 0 50f
csense sense 0 100f
csenseb senseb 0 100f
cfollow follow 0 100f
cfollowb followb 0 100f

.save v(vdd) v(tap) v(tapb) v(sig) v(sigb) v(loop) v(loopb) v(sense) v(senseb) v(follow) v(followb)

.control
tran 2p 30n 0 5p

* LEVELS
meas tran supply find v(vdd) at=1n
let low = 0.1 * supply
let high = 0.9 * supply

* BREAK BEFORE MAKE
* Each gap runs from the later of the two off lines reaching its off level to the earlier of
* the two on lines leaving its off level.
meas tran tap_off when v(tap)=$&low fall=1
meas tran tapb_off when v(tapb)=$&high rise=1
meas tran sig_on when v(sig)=$&low rise=1
meas tran sigb_on when v(sigb)=$&high fall=1
let first_on = (sig_on + sigb_on - abs(sig_on - sigb_on)) / 2
let last_off = (tap_off + tapb_off + abs(tap_off - tapb_off)) / 2
let gap_in_fall = first_on - last_off

meas tran sig_off when v(sig)=$&low fall=1
meas tran sigb_off when v(sigb)=$&high rise=1
meas tran tap_on when v(tap)=$&low rise=1
meas tran tapb_on when v(tapb)=$&high fall=1
let first_on = (tap_on + tapb_on - abs(tap_on - tapb_on)) / 2
let last_off = (sig_off + sigb_off + abs(sig_off - sigb_off)) / 2
let gap_in_rise = first_on - last_off

meas tran follow_off when v(follow)=$&low fall=1
meas tran followb_off when v(followb)=$&high rise=1
meas tran sense_on when v(sense)=$&low rise=1
meas tran senseb_on when v(senseb)=$&high fall=1
let first_on = (sense_on + senseb_on - abs(sense_on - senseb_on)) / 2
let last_off = (follow_off + followb_off + abs(follow_off - followb_off)) / 2
let gap_sense_rise = first_on - last_off

meas tran sense_off when v(sense)=$&low fall=1
meas tran senseb_off when v(senseb)=$&high rise=1
meas tran follow_on when v(follow)=$&low rise=1
meas tran followb_on when v(followb)=$&high fall=1
let first_on = (follow_on + followb_on - abs(follow_on - followb_on)) / 2
let last_off = (sense_off + senseb_off + abs(sense_off - senseb_off)) / 2
let gap_sense_fall = first_on - last_off

* ngspice's min and max reduce one vector, so pairs use (a + b -+ |a - b|) / 2

* EDGES, 10 TO 90 PERCENT
let edge = 0
foreach line tap tapb sig sigb loop loopb sense senseb follow followb
  meas tran rise_time trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1
  meas tran fall_time trig v($line) val=$&high fall=1 targ v($line) val=$&low fall=1
  let slower = (rise_time + fall_time + abs(rise_time - fall_time)) / 2
  let edge = (edge + slower + abs(edge - slower)) / 2
end

let gap_in_ps = (gap_in_fall + gap_in_rise - abs(gap_in_fall - gap_in_rise)) / 2 * 1e12
let gap_sense_ps = (gap_sense_rise + gap_sense_fall - abs(gap_sense_rise - gap_sense_fall)) / 2 * 1e12
let edge_ps = edge * 1e12
echo "gap_in_ps = $&gap_in_ps"
echo "gap_sense_ps = $&gap_sense_ps"
echo "edge_ps = $&edge_ps"
rusage traniter trantime
.endc
.end
