culflash loops, channels -3, 0 and +3 in CAL mode with loop probes at the hold nodes

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias
ven en 0 {vdd}
xspare1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* CAL MODE CONTROLS
vtap tap 0 {vdd}
vtapb tapb 0 0
vsig sig 0 0
vsigb sigb 0 {vdd}
vloop loop 0 {vdd}
vloopb loopb 0 0
vsense sense 0 {vdd}
vsenseb senseb 0 0
vfollow follow 0 0
vfollowb followb 0 {vdd}
vck ck 0 0

* CHANNELS
.include channel_parts.inc
.include probed_channel.spice

xm3 t4 t4 t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 osh0 osg0 cmh0 cmg0 a1o0 a1o0 a2o0 a2o0 vdd 0 probed_channel
xz0 t4 t4 t4 t4 ck ib3 tap tapb sig sigb loop loopb sense senseb follow followb d3 osh3 osg3 cmh3 cmg3 a1o3 a1o3 a2o3 a2o3 vdd 0 probed_channel
xp3 t4 t4 t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 osh6 osg6 cmh6 cmg6 a1o6 a1o6 a2o6 a2o6 vdd 0 probed_channel

cd0 d0 0 10f
cd3 d3 0 10f
cd6 d6 0 10f

* PROBES
* Tian's method: a series voltage and a shunt current at each break, one run each.
vos0 osg0 osh0 dc 0 ac 0
ios0 0 osg0 dc 0 ac 0
vcm0 cmg0 cmh0 dc 0 ac 0
icm0 0 cmg0 dc 0 ac 0
vos3 osg3 osh3 dc 0 ac 0
ios3 0 osg3 dc 0 ac 0
vcm3 cmg3 cmh3 dc 0 ac 0
icm3 0 cmg3 dc 0 ac 0
vos6 osg6 osh6 dc 0 ac 0
ios6 0 osg6 dc 0 ac 0
vcm6 cmg6 cmh6 dc 0 ac 0
icm6 0 cmg6 dc 0 ac 0

.control
* OFFSET LOOP
  foreach ch 0 3 6
    alter vos{$ch} acmag=1
    ac dec 20 10k 3g
    set first = $curplot
    let x1 = v(osg{$ch})
    let i1 = -i(vos{$ch})
    alter vos{$ch} acmag=0
    alter ios{$ch} acmag=1
    ac dec 20 10k 3g
    alter ios{$ch} acmag=0
    let x2 = v(osg{$ch})
    let i2 = -i(vos{$ch})
    let x1 = {$first}.x1
    let i1 = {$first}.i1
    let t = (i1*x2 - i2*x1 + i2)/(-i1*x2 + i2*x1 - i2 - 1)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc when tdb=0 fall=1
    meas ac phase_c find tph at=fc
    meas ac phase_low find tph at=10k
    let pm = 180 + phase_c
    let fc_mhz = fc/1e6
    echo "pm_a1_deg = $&pm"
    echo "fc_a1_ch{$ch}_mhz = $&fc_mhz"
    echo "phase_low_a1_ch{$ch}_deg = $&phase_low"
    destroy $first
  end

* COMMON-MODE LOOP
  foreach ch 0 3 6
    alter vcm{$ch} acmag=1
    ac dec 20 10k 3g
    set first = $curplot
    let x1 = v(cmg{$ch})
    let i1 = -i(vcm{$ch})
    alter vcm{$ch} acmag=0
    alter icm{$ch} acmag=1
    ac dec 20 10k 3g
    alter icm{$ch} acmag=0
    let x2 = v(cmg{$ch})
    let i2 = -i(vcm{$ch})
    let x1 = {$first}.x1
    let i1 = {$first}.i1
    let t = (i1*x2 - i2*x1 + i2)/(-i1*x2 + i2*x1 - i2 - 1)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc when tdb=0 fall=1
    meas ac phase_c find tph at=fc
    meas ac phase_low find tph at=10k
    let pm = 180 + phase_c
    let fc_mhz = fc/1e6
    echo "pm_a2_deg = $&pm"
    echo "fc_a2_ch{$ch}_mhz = $&fc_mhz"
    echo "phase_low_a2_ch{$ch}_deg = $&phase_low"
    destroy $first
  end
.endc
.end
