* SUPPLY, LADDER AND BIAS
* Ladder ends as the trip bench drives them. The bias block feeds one channel from each output.
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
ven en 0 {vdd}
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias

* PREAMPLIFIER WITH THE CHANNEL'S LOCAL BIAS
* The local bias lines are copied from the channel cell. The capacitors stand for the rest of
* the load on op and om in conversion (latch, selectors of A1 and A2, channel wires). 13 fF
* puts the differential pole at tt at 142 MHz, which the preamp bench measured on the whole
* channel in conversion.
.subckt biased_preamp inp inm refp refm op om cos ccm ibias vcm vaux vdd vss
xdn ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4
xmp vbp ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xdp vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1
xpt vbt vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1
xdt vbt vbt vss vss sg13_lv_nmos w=4u l=1u ng=2
xr1 vdd vcm vss rhigh w=0.5u l=16u
xr2 vcm vaux vss rhigh w=0.5u l=2u
xr3 vaux vss vss rhigh w=0.5u l=22u
xcvcm vcm vss cap_cmim w=11.5u l=11.5u
xcvaux vaux vss cap_cmim w=11.5u l=11.5u
xpre inp inm refp refm op om cos vaux ccm vbt vbp vdd vss preamp
cload_p op vss 13f
cload_m om vss 13f
.ends

* CHANNELS
* Channel k is j = k - 3. Each input is its tap plus half of the shared sweep and of the
* channel's own trim, so both pairs see the threshold when both sources are at zero.
vsweep sweep 0 dc 0 ac 0

xs0 inp0 inm0 t1 t7 op0 om0 cos0 ccm0 ib0 vcm0 vaux0 vdd 0 biased_preamp
binp0 inp0 0 v = v(t1) + 0.5*(v(sweep) + v(trim0))
binm0 inm0 0 v = v(t7) - 0.5*(v(sweep) + v(trim0))
vtrim0 trim0 0 0
vcos0 cos0 0 0.66
vccm0 ccm0 0 0.45

xs1 inp1 inm1 t2 t6 op1 om1 cos1 ccm1 ib1 vcm1 vaux1 vdd 0 biased_preamp
binp1 inp1 0 v = v(t2) + 0.5*(v(sweep) + v(trim1))
binm1 inm1 0 v = v(t6) - 0.5*(v(sweep) + v(trim1))
vtrim1 trim1 0 0
vcos1 cos1 0 0.66
vccm1 ccm1 0 0.45

xs2 inp2 inm2 t3 t5 op2 om2 cos2 ccm2 ib2 vcm2 vaux2 vdd 0 biased_preamp
binp2 inp2 0 v = v(t3) + 0.5*(v(sweep) + v(trim2))
binm2 inm2 0 v = v(t5) - 0.5*(v(sweep) + v(trim2))
vtrim2 trim2 0 0
vcos2 cos2 0 0.66
vccm2 ccm2 0 0.45

xs3 inp3 inm3 t4 t4 op3 om3 cos3 ccm3 ib3 vcm3 vaux3 vdd 0 biased_preamp
binp3 inp3 0 v = v(t4) + 0.5*(v(sweep) + v(trim3))
binm3 inm3 0 v = v(t4) - 0.5*(v(sweep) + v(trim3))
vtrim3 trim3 0 0
vcos3 cos3 0 0.66
vccm3 ccm3 0 0.45

xs4 inp4 inm4 t5 t3 op4 om4 cos4 ccm4 ib4 vcm4 vaux4 vdd 0 biased_preamp
binp4 inp4 0 v = v(t5) + 0.5*(v(sweep) + v(trim4))
binm4 inm4 0 v = v(t3) - 0.5*(v(sweep) + v(trim4))
vtrim4 trim4 0 0
vcos4 cos4 0 0.66
vccm4 ccm4 0 0.45

xs5 inp5 inm5 t6 t2 op5 om5 cos5 ccm5 ib5 vcm5 vaux5 vdd 0 biased_preamp
binp5 inp5 0 v = v(t6) + 0.5*(v(sweep) + v(trim5))
binm5 inm5 0 v = v(t2) - 0.5*(v(sweep) + v(trim5))
vtrim5 trim5 0 0
vcos5 cos5 0 0.66
vccm5 ccm5 0 0.45

xs6 inp6 inm6 t7 t1 op6 om6 cos6 ccm6 ib6 vcm6 vaux6 vdd 0 biased_preamp
binp6 inp6 0 v = v(t7) + 0.5*(v(sweep) + v(trim6))
binm6 inm6 0 v = v(t1) - 0.5*(v(sweep) + v(trim6))
vtrim6 trim6 0 0
vcos6 cos6 0 0.66
vccm6 ccm6 0 0.45
.control
* Vectors made before the first analysis belong to the constant plot and outlast every analysis.
let thr = 0*vector(7)
let aux = 0*vector(7)
let tail = 0*vector(7)
let cos = 0*vector(7)
let ccm = 0*vector(7)
let ed = 0*vector(7)
let ec = 0*vector(7)
let ed_cos = 0*vector(7)
let ec_cos = 0*vector(7)
let ed_ccm = 0*vector(7)
let ec_ccm = 0*vector(7)
let trim = 0*vector(7)
let slope = 0*vector(7)
let base = 0*vector(7)
let gain = 0*vector(7)
let gain_cos = 0*vector(7)
let step = 1e-3
let iteration = 0
let open = 0

* THRESHOLDS AND PRESET
* In the preset A1 follows vaux onto C_os and A2 follows the tail bias (the channel's ibias)
* onto C_cm. The followers' own offsets are left out.
op
let thr[0] = v(t1) - v(t7)
let thr[1] = v(t2) - v(t6)
let thr[2] = v(t3) - v(t5)
let thr[3] = 0
let thr[4] = v(t5) - v(t3)
let thr[5] = v(t6) - v(t2)
let thr[6] = v(t7) - v(t1)
foreach k 0 1 2 3 4 5 6
  let aux[$k] = v(vaux{$k})
  let tail[$k] = v(ib{$k})
  let cos[$k] = aux[$k]
  let ccm[$k] = tail[$k]
end

* OFFSET BEFORE CALIBRATION
* Newton steps on each channel's trim until op equals om, with the hold nodes at their preset.
foreach k 0 1 2 3 4 5 6
  alter vcos{$k} dc = cos[$k]
  alter vccm{$k} dc = ccm[$k]
end
repeat 4
  op
  foreach k 0 1 2 3 4 5 6
    let base[$k] = v(op{$k}) - v(om{$k})
    alter vtrim{$k} dc = trim[$k] + step
  end
  op
  foreach k 0 1 2 3 4 5 6
    let slope[$k] = (v(op{$k}) - v(om{$k}) - base[$k])/step
    let trim[$k] = trim[$k] - base[$k]/slope[$k]
    alter vtrim{$k} dc = trim[$k]
  end
end
op
foreach k 0 1 2 3 4 5 6
  let value = 1000*trim[$k]
  echo "offset_before_ch{$k}_mv = $&value"
  let value = 1000*(v(op{$k}) - v(om{$k}))
  echo "offset_residual_ch{$k}_mv = $&value"
  alter vtrim{$k} dc = 0
end

* CALIBRATED OPERATING POINT
* Newton steps on C_os and C_cm with the whole 2 x 2 Jacobian, to op - om = 0 and op at vcm_ref.
* Steps are held to 30 mV. Some samples start with op 0.5 V below vcm_ref at the preset, and
* need up to ten steps.
while iteration < 30
  foreach k 0 1 2 3 4 5 6
    alter vcos{$k} dc = cos[$k]
    alter vccm{$k} dc = ccm[$k]
  end
  op
  let open = 0
  foreach k 0 1 2 3 4 5 6
    let ed[$k] = v(op{$k}) - v(om{$k})
    let ec[$k] = v(op{$k}) - v(vcm{$k})
    if abs(ed[$k]) > 1e-8
      let open = open + 1
    end
    if abs(ec[$k]) > 1e-6
      let open = open + 1
    end
    alter vcos{$k} dc = cos[$k] + step
  end
  if open = 0
    break
  end
  op
  foreach k 0 1 2 3 4 5 6
    let ed_cos[$k] = (v(op{$k}) - v(om{$k}) - ed[$k])/step
    let ec_cos[$k] = (v(op{$k}) - v(vcm{$k}) - ec[$k])/step
    alter vcos{$k} dc = cos[$k]
    alter vccm{$k} dc = ccm[$k] + step
  end
  op
  foreach k 0 1 2 3 4 5 6
    let ed_ccm[$k] = (v(op{$k}) - v(om{$k}) - ed[$k])/step
    let ec_ccm[$k] = (v(op{$k}) - v(vcm{$k}) - ec[$k])/step
    let det = ed_cos[$k]*ec_ccm[$k] - ed_ccm[$k]*ec_cos[$k]
    let dcos = (ed_ccm[$k]*ec[$k] - ec_ccm[$k]*ed[$k])/det
    let dccm = (ec_cos[$k]*ed[$k] - ed_cos[$k]*ec[$k])/det
    if abs(dcos) > 0.03
      let dcos = 0.03*dcos/abs(dcos)
    end
    if abs(dccm) > 0.03
      let dccm = 0.03*dccm/abs(dccm)
    end
    let cos[$k] = cos[$k] + dcos
    let ccm[$k] = ccm[$k] + dccm
  end
  let iteration = iteration + 1
end
echo "newton_steps = $&iteration"
foreach k 0 1 2 3 4 5 6
  alter vcos{$k} dc = cos[$k]
  alter vccm{$k} dc = ccm[$k]
end
op
foreach k 0 1 2 3 4 5 6
  let base[$k] = v(op{$k}) - v(om{$k})
  let value = 1000*thr[$k]
  echo "threshold_ch{$k}_mv = $&value"
  let value = 1000*base[$k]
  echo "residual_ch{$k}_mv = $&value"
  let value = 1000*(v(op{$k}) - v(vcm{$k}))
  echo "common_residual_ch{$k}_mv = $&value"
  let value = cos[$k]
  echo "cos_ch{$k}_v = $&value"
  let value = ccm[$k]
  echo "ccm_ch{$k}_v = $&value"
  alter vcos{$k} dc = cos[$k] + 0.005
end

* GAIN FROM C_OS
op
foreach k 0 1 2 3 4 5 6
  let gain_cos[$k] = (v(op{$k}) - v(om{$k}) - base[$k])/0.005
  let value = gain_cos[$k]
  echo "gain_cos_ch{$k} = $&value"
  alter vcos{$k} dc = cos[$k]
end

* GAIN AT THE THRESHOLD
dc vsweep -2m 2m 0.5m
foreach k 0 1 2 3 4 5 6
  let slope = deriv(v(op{$k}) - v(om{$k}))
  let gain[$k] = slope[4]
  let value = gain[$k]
  echo "gain_ch{$k} = $&value"
end
.endc
