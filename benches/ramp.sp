culflash ramp, whole converter from enable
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
* Held at -200 mV through calibration and at the first valid sample, edge 94. The ramp then steps
* 2 mV a sample from 9 mV below every threshold to 9 mV above, so an ideal threshold falls midway
* between two samples, and moves to the next threshold in one sample, 32 mV. It ends at +200 mV
* from edge 165, so both ends of the range are read as well. A transition outside its window is
* found midway to the next sample outside, at least 25 mV from its ideal level.
.func edge(n) {2n + n*4n}
vdiff diff 0 pwl(0 -0.2 {edge(94)} -0.2 {edge(95)} -0.159 {edge(104)} -0.141 {edge(105)} -0.109
+ {edge(114)} -0.091 {edge(115)} -0.059 {edge(124)} -0.041 {edge(125)} -0.009 {edge(134)} 0.009
+ {edge(135)} 0.041 {edge(144)} 0.059 {edge(145)} 0.091 {edge(154)} 0.109 {edge(155)} 0.141 {edge(164)} 0.159
+ {edge(165)} 0.2)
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

.save v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready) i(vsup)
.save v(xdut.xch0.vaux) v(xdut.xch1.vaux) v(xdut.xch2.vaux) v(xdut.xch3.vaux) v(xdut.xch4.vaux) v(xdut.xch5.vaux) v(xdut.xch6.vaux)

.control
* The run starts from zero, as at power-up: at ss_cold the operating point with en low
* does not converge. It ends half a cycle after edge 167, which reads the last sample. With a
* 400 ps maximum step the runs at tt and ff_hot stopped in the preset with a timestep too small.
tran 20p 672n 0 200p uic
meas tran idd avg i(vsup) from=378n to=670n
let idd_ma = -idd*1000
echo "idd_ma = $&idd_ma"

* VAUX OVER THE RAMP, ONE FIGURE A CHANNEL
meas tran vaux0 pp v(xdut.xch0.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux0
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux1 pp v(xdut.xch1.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux1
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux2 pp v(xdut.xch2.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux2
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux3 pp v(xdut.xch3.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux3
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux4 pp v(xdut.xch4.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux4
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux5 pp v(xdut.xch5.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux5
echo "vaux_change_mv = $&vaux_change_mv"
meas tran vaux6 pp v(xdut.xch6.vaux) from=378n to=670n
let vaux_change_mv = 1000*vaux6
echo "vaux_change_mv = $&vaux_change_mv"

set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready)
rusage traniter trantime
.endc
.end
