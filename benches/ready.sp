culflash ready, whole converter from enable with skewed channels
.include ../cells/seq.spice
.include ../cells/culflash.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10

* CLOCK AND CONTROL
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc en 50
vgrant grant 0 0
vrate rate 0 0

* INPUT
vdiff diff 0 0
einp srcp 0 vol='0.8 + v(diff)/2'
einm srcm 0 vol='0.8 - v(diff)/2'
rinp srcp vinp 100
rinm srcm vinm 100

* CONVERTER AND LOADS
xdut vinp vinm vreft vrefb clk en grant rate d0 d1 d2 d3 d4 d5 d6 ready vdd 0 culflash
xload0 d0 l0 vdd 0 load_inverter
xload1 d1 l1 vdd 0 load_inverter
xload2 d2 l2 vdd 0 load_inverter
xload3 d3 l3 vdd 0 load_inverter
xload4 d4 l4 vdd 0 load_inverter
xload5 d5 l5 vdd 0 load_inverter
xload6 d6 l6 vdd 0 load_inverter
xloadr ready lr vdd 0 load_inverter

.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire in vss 10f
.ends

.save v(clk) v(en) v(ready) v(xdut.cal_loop)
.save v(xdut.xch0.vaux) v(xdut.xch1.vaux) v(xdut.xch2.vaux) v(xdut.xch3.vaux) v(xdut.xch4.vaux) v(xdut.xch5.vaux) v(xdut.xch6.vaux)
.save v(xdut.xch0.cos) v(xdut.xch1.cos) v(xdut.xch2.cos) v(xdut.xch3.cos) v(xdut.xch4.cos) v(xdut.xch5.cos) v(xdut.xch6.cos)
.save v(xdut.xch0.ccm) v(xdut.xch1.ccm) v(xdut.xch2.ccm) v(xdut.xch3.ccm) v(xdut.xch4.ccm) v(xdut.xch5.ccm) v(xdut.xch6.ccm)

.control
* OFFSETS
* A threshold shift on one input device of each preamplifier gives its channel about that much
* input offset, with alternating signs, so the loops have real offsets to settle. The middle
* channels have about 1.5 times the gain of channels -3 and +3, so their correction range is
* about 12 mV at ss_cold, and 12 mV ran C_os out of range there. 8 mV moves C_os by about 65 to
* 100 mV. ngspice 45
* alters the instance parameter delvto of the kit's PSP devices. The extracted channel names M1
* after its nets (culflash/extraction.py). A wrong instance name is an ngspice error, which voids
* the run.
alter @n.xdut.xch0.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = 0.008
alter @n.xdut.xch1.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = -0.008
alter @n.xdut.xch2.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = 0.008
alter @n.xdut.xch3.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = -0.008
alter @n.xdut.xch4.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = 0.008
alter @n.xdut.xch5.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = -0.008
alter @n.xdut.xch6.xinp_om_xpre_ns.nsg13_lv_nmos[delvto] = 0.008

* The run starts from zero, as at power-up: at ss_cold the operating point with en low
* does not converge. It ends 10 ns after ready rises at edge 94.
tran 20p 388n 0 400p uic

* CORRECTION HELD BY EACH CHANNEL
* C_os less vaux as cal_loop falls, which the skew must move well away from zero.
let half = vecmax(v(en))/2
meas tran loop_open when v(xdut.cal_loop)=$&half fall=1
meas tran cos0_held find v(xdut.xch0.cos) at=$&loop_open
meas tran vaux0_held find v(xdut.xch0.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos0_held - vaux0_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos1_held find v(xdut.xch1.cos) at=$&loop_open
meas tran vaux1_held find v(xdut.xch1.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos1_held - vaux1_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos2_held find v(xdut.xch2.cos) at=$&loop_open
meas tran vaux2_held find v(xdut.xch2.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos2_held - vaux2_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos3_held find v(xdut.xch3.cos) at=$&loop_open
meas tran vaux3_held find v(xdut.xch3.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos3_held - vaux3_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos4_held find v(xdut.xch4.cos) at=$&loop_open
meas tran vaux4_held find v(xdut.xch4.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos4_held - vaux4_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos5_held find v(xdut.xch5.cos) at=$&loop_open
meas tran vaux5_held find v(xdut.xch5.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos5_held - vaux5_held)
echo "cos_skew_mv = $&cos_skew_mv"
meas tran cos6_held find v(xdut.xch6.cos) at=$&loop_open
meas tran vaux6_held find v(xdut.xch6.vaux) at=$&loop_open
let cos_skew_mv = 1000*(cos6_held - vaux6_held)
echo "cos_skew_mv = $&cos_skew_mv"

let cal_loop = v(xdut.cal_loop)
let cos0 = v(xdut.xch0.cos)
let cos1 = v(xdut.xch1.cos)
let cos2 = v(xdut.xch2.cos)
let cos3 = v(xdut.xch3.cos)
let cos4 = v(xdut.xch4.cos)
let cos5 = v(xdut.xch5.cos)
let cos6 = v(xdut.xch6.cos)
let ccm0 = v(xdut.xch0.ccm)
let ccm1 = v(xdut.xch1.ccm)
let ccm2 = v(xdut.xch2.ccm)
let ccm3 = v(xdut.xch3.ccm)
let ccm4 = v(xdut.xch4.ccm)
let ccm5 = v(xdut.xch5.ccm)
let ccm6 = v(xdut.xch6.ccm)
set wr_singlescale
set wr_vecnames
wrdata ready.txt v(clk) v(en) v(ready) cal_loop cos0 cos1 cos2 cos3 cos4 cos5 cos6 ccm0 ccm1 ccm2 ccm3 ccm4 ccm5 ccm6
rusage traniter trantime
.endc
.end
