culflash preamplifier gain and poles at the +-150 mV thresholds, with its real loads
.include channel_parts.inc
.include probed_channel.spice

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
ven en 0 {vdd}
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xspare1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* CONTROLS
* Signal gates on, loops open, A1 and A2 sensing, so op and om carry their CAL-mode load.
vtap tap 0 0
vtapb tapb 0 {vdd}
vsig sig 0 {vdd}
vsigb sigb 0 0
vloop loop 0 0
vloopb loopb 0 {vdd}
vsense sense 0 {vdd}
vsenseb senseb 0 0
vfollow follow 0 0
vfollowb followb 0 {vdd}
vck ck 0 0

* INPUT
vdiff diff 0 dc 0 ac 0
einp srcp 0 vol='0.8 + v(diff)/2'
einm srcm 0 vol='0.8 - v(diff)/2'
rinp srcp vinp 100
rinm srcm vinm 100

* CHANNELS +3 AND -3
* The bench sets C_os and C_cm as calibration would, by Newton steps on the operating point.
xp3 vinp vinm t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 cos6 cos6 ccm6 ccm6 a1o6 a1o6 a2o6 a2o6 vdd 0 probed_channel
xm3 vinp vinm t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 cos0 cos0 ccm0 ccm0 a1o0 a1o0 a2o0 a2o0 vdd 0 probed_channel
cd6 d6 0 10f
cd0 d0 0 10f
vcos6 cos6 0 dc 0.6
vccm6 ccm6 0 dc 0.47 ac 0
vcos0 cos0 0 dc 0.6
vccm0 ccm0 0 dc 0.47 ac 0

.control
* Vectors live in the plot of the last analysis, so values that cross analyses are kept in variables.
foreach ch 6 0
  set node = xp3
  if $ch = 0
    set node = xm3
  end

  * THRESHOLD
  op
  let supply = v(vdd)
  set supply = "$&supply"
  let thr = v(t7) - v(t1)
  if $ch = 0
    let thr = v(t1) - v(t7)
  end
  let cos = 0.55*v(vdd)
  let ccm = v(ib{$ch})
  set thr = "$&thr"
  set cos = "$&cos"
  set ccm = "$&ccm"
  alter vdiff dc = $thr

  * CALIBRATED OPERATING POINT
  repeat 14
    alter vcos{$ch} dc = $cos
    alter vccm{$ch} dc = $ccm
    op
    let ed = v({$node}.op) - v({$node}.om)
    let ec = v({$node}.op) - v({$node}.vcm)
    set ed = "$&ed"
    set ec = "$&ec"
    alter vcos{$ch} dc = $cos + 0.005
    op
    let sd = (v({$node}.op) - v({$node}.om) - $ed)/0.005
    set sd = "$&sd"
    alter vcos{$ch} dc = $cos
    alter vccm{$ch} dc = $ccm + 0.005
    op
    let sc = (v({$node}.op) - v({$node}.vcm) - $ec)/0.005
    let dcos = -$ed/$sd
    let dccm = -$ec/sc
    if abs(dcos) > 0.03
      let dcos = 0.03*dcos/abs(dcos)
    end
    if abs(dccm) > 0.03
      let dccm = 0.03*dccm/abs(dccm)
    end
    let cos = $cos + dcos
    let ccm = $ccm + dccm
    set cos = "$&cos"
    set ccm = "$&ccm"
  end
  alter vcos{$ch} dc = $cos
  alter vccm{$ch} dc = $ccm
  op
  let residual_mv = 1000*(v({$node}.op) - v({$node}.om))
  echo "cos_ch{$ch}_v = $cos"
  echo "ccm_ch{$ch}_v = $ccm"
  echo "residual_ch{$ch}_mv = $&residual_mv"

  * GAINS FROM THE HOLD NODES
  let vo = v({$node}.op) - v({$node}.om)
  let vp = v({$node}.op)
  set vo = "$&vo"
  set vp = "$&vp"
  alter vcos{$ch} dc = $cos + 0.005
  alter vccm{$ch} dc = $ccm + 0.005
  op
  let gain_cos = (v({$node}.op) - v({$node}.om) - $vo)/0.005
  set gain_cos = "$&gain_cos"
  alter vcos{$ch} dc = $cos
  op
  let gain_ccm = (v({$node}.op) - $vp)/0.005
  set gain_ccm = "$&gain_ccm"
  alter vccm{$ch} dc = $ccm
  echo "gain_cos_ch{$ch} = $gain_cos"
  echo "gain_ccm_ch{$ch} = $gain_ccm"

  * CORRECTION RANGE
  * Output swing with C_os at vaux and 150 mV either side, referred to the input by the gain below.
  let aux = 0.55*v(vdd)
  set aux = "$&aux"
  alter vcos{$ch} dc = $aux
  op
  let vmid = v({$node}.op) - v({$node}.om)
  set vmid = "$&vmid"
  alter vcos{$ch} dc = $aux + 0.15
  op
  let swing_up = v({$node}.op) - v({$node}.om) - $vmid
  set swing_up = "$&swing_up"
  alter vcos{$ch} dc = $aux - 0.15
  op
  let swing_down = $vmid - (v({$node}.op) - v({$node}.om))
  set swing_down = "$&swing_down"
  alter vcos{$ch} dc = $cos
  op

  * GAIN AT THE THRESHOLD
  let from = $thr - 0.02
  let to = $thr + 0.02
  set from = "$&from"
  set to = "$&to"
  dc vdiff $from $to 0.0005
  let vo = v({$node}.op) - v({$node}.om)
  let g = deriv(vo)
  meas dc gain find g at=$thr
  echo "gain_ch{$ch} = $&gain"
  let range_mv = 1000*min($swing_up, $swing_down)/gain
  echo "range_ch{$ch}_mv = $&range_mv"

  * DIFFERENTIAL AND COMMON-MODE POLES
  alter vdiff acmag=1
  ac dec 20 100k 10g
  let vdb = db(v({$node}.op) - v({$node}.om))
  let corner = vdb[0] - 3
  meas ac pole_diff when vdb=corner fall=1
  let pole_diff_mhz = pole_diff/1e6
  echo "pole_diff_ch{$ch}_mhz = $&pole_diff_mhz"
  let odb = db((v({$node}.op) - v({$node}.om))/(v({$node}.inp) - v({$node}.inm)))
  let corner = odb[0] - 3
  meas ac pole_out when odb=corner fall=1
  let pole_out_mhz = pole_out/1e6
  echo "pole_out_ch{$ch}_mhz = $&pole_out_mhz"
  alter vdiff acmag=0
  alter vccm{$ch} acmag=1
  ac dec 20 100k 10g
  let cdb = db((v({$node}.op) + v({$node}.om))/2)
  let corner = cdb[0] - 3
  meas ac pole_cm when cdb=corner fall=1
  let pole_cm_mhz = pole_cm/1e6
  echo "pole_cm_ch{$ch}_mhz = $&pole_cm_mhz"
  alter vccm{$ch} acmag=0

  * DIFFERENTIAL POLE IN CONVERSION
  * A1 and A2 follow, so their inputs leave op and om behind the open selectors.
  alter vsense dc = 0
  alter vsenseb dc = $supply
  alter vfollow dc = $supply
  alter vfollowb dc = 0
  alter vdiff acmag=1
  ac dec 20 100k 10g
  let rdb = db(v({$node}.op) - v({$node}.om))
  let corner = rdb[0] - 3
  meas ac pole_run when rdb=corner fall=1
  let pole_run_mhz = pole_run/1e6
  echo "pole_run_ch{$ch}_mhz = $&pole_run_mhz"
  alter vdiff acmag=0
  alter vsense dc = $supply
  alter vsenseb dc = 0
  alter vfollow dc = 0
  alter vfollowb dc = $supply
end
.endc
.end
