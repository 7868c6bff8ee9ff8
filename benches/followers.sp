culflash followers, A1 and A2 of channels -3 and +3 with loop probes on their feedback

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
xspare3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* FOLLOWER MODE CONTROLS
* Preset with run=0: taps applied and loop gates closed. With run=1 the inputs take the signal
* and the loop gates open.
.param run=0
vtap tap 0 {vdd*(1-run)}
vtapb tapb 0 {vdd*run}
vsig sig 0 {vdd*run}
vsigb sigb 0 {vdd*(1-run)}
vloop loop 0 {vdd*(1-run)}
vloopb loopb 0 {vdd*run}
vsense sense 0 0
vsenseb senseb 0 {vdd}
vfollow follow 0 {vdd}
vfollowb followb 0 0
vck ck 0 0

* CHANNELS
.include channel_parts.inc
.include probed_channel.spice

x0 t4 t4 t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 cos0 cos0 ccm0 ccm0 a1o0 a1f0 a2o0 a2f0 vdd 0 probed_channel
x6 t4 t4 t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 cos6 cos6 ccm6 ccm6 a1o6 a1f6 a2o6 a2f6 vdd 0 probed_channel

cd0 d0 0 10f
cd6 d6 0 10f

* PROBES
* Tian's method: a series voltage and a shunt current between each output and its feedback.
va10 a1f0 a1o0 dc 0 ac 0
ia10 0 a1f0 dc 0 ac 0
va20 a2f0 a2o0 dc 0 ac 0
ia20 0 a2f0 dc 0 ac 0
va16 a1f6 a1o6 dc 0 ac 0
ia16 0 a1f6 dc 0 ac 0
va26 a2f6 a2o6 dc 0 ac 0
ia26 0 a2f6 dc 0 ac 0

* PRESET FROM ZERO
* The transient starts with C_os and A1's output at 0 V, as a power-down leaves them, and the
* bias already running.
.ic v(cos0)=0 v(a1o0)=0 v(a1f0)=0 v(cos6)=0 v(a1o6)=0 v(a1f6)=0

.control
tran 0.1n 160n
foreach ch 0 6
  let err = abs(v(cos{$ch}) - v(x{$ch}.vaux))
  meas tran t_in when err=10m fall=last
  let preset_ns = t_in*1e9
  echo "preset_a1_ch{$ch}_ns = $&preset_ns"
end
* The reset below starts ngspice's counts again, so they are printed here
rusage traniter trantime
destroy all

let opened = 0
foreach state closed open
  if opened = 1
    alterparam run=1
    reset
  end
  let opened = 1
  foreach amp 1 2
    foreach ch 0 6
      alter va{$amp}{$ch} acmag=1
      ac dec 20 10k 3g
      set first = $curplot
      let x1 = v(a{$amp}f{$ch})
      let i1 = -i(va{$amp}{$ch})
      alter va{$amp}{$ch} acmag=0
      alter ia{$amp}{$ch} acmag=1
      ac dec 20 10k 3g
      alter ia{$amp}{$ch} acmag=0
      let x2 = v(a{$amp}f{$ch})
      let i2 = -i(va{$amp}{$ch})
      let x1 = {$first}.x1
      let i1 = {$first}.i1
      let t = (i1*x2 - i2*x1 + i2)/(-i1*x2 + i2*x1 - i2 - 1)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      meas ac fc when tdb=0 fall=1
      meas ac phase_c find tph at=fc
      let pm = 180 + phase_c
      let fc_mhz = fc/1e6
      echo "pm_a{$amp}_follow_{$state}_deg = $&pm"
      echo "fc_a{$amp}_follow_{$state}_ch{$ch}_mhz = $&fc_mhz"
      destroy $first
    end
  end
end
.endc
.end
