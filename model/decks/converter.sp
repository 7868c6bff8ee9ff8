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
* Held at -200 mV through calibration and at the first valid sample, edge 94. From edge 95 the
* input steps 0.5 mV a sample over 15 samples centred on each of the model's predicted levels in
* turn, channel -3 first, and moves to the next window in one sample. Each step comes 200 ps
* after an edge and is held to the next. It ends at +200 mV.
vdiff diff 0 pwl(@SWEEP@)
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

* PROBES
* The model's systematic terms are read by net name from each extracted channel: op and om,
* C_os and vaux.
.save v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready) v(xdut.cal_loop)
.save v(xdut.xch0.op) v(xdut.xch1.op) v(xdut.xch2.op) v(xdut.xch3.op) v(xdut.xch4.op) v(xdut.xch5.op) v(xdut.xch6.op)
.save v(xdut.xch0.om) v(xdut.xch1.om) v(xdut.xch2.om) v(xdut.xch3.om) v(xdut.xch4.om) v(xdut.xch5.om) v(xdut.xch6.om)
.save v(xdut.xch0.cos) v(xdut.xch1.cos) v(xdut.xch2.cos) v(xdut.xch3.cos) v(xdut.xch4.cos) v(xdut.xch5.cos) v(xdut.xch6.cos)
.save v(xdut.xch0.vaux) v(xdut.xch1.vaux) v(xdut.xch2.vaux) v(xdut.xch3.vaux) v(xdut.xch4.vaux) v(xdut.xch5.vaux) v(xdut.xch6.vaux)

.control
* From zero, as the ramp bench, with its 200 ps maximum step. It ends half a cycle after edge
* 201, which reads the sample at +200 mV.
tran 20p 808n 0 200p uic
let balance0 = v(xdut.xch0.op) - v(xdut.xch0.om)
let balance1 = v(xdut.xch1.op) - v(xdut.xch1.om)
let balance2 = v(xdut.xch2.op) - v(xdut.xch2.om)
let balance3 = v(xdut.xch3.op) - v(xdut.xch3.om)
let balance4 = v(xdut.xch4.op) - v(xdut.xch4.om)
let balance5 = v(xdut.xch5.op) - v(xdut.xch5.om)
let balance6 = v(xdut.xch6.op) - v(xdut.xch6.om)
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready) v(xdut.cal_loop) balance0 balance1 balance2 balance3 balance4 balance5 balance6 v(xdut.xch0.cos) v(xdut.xch1.cos) v(xdut.xch2.cos) v(xdut.xch3.cos) v(xdut.xch4.cos) v(xdut.xch5.cos) v(xdut.xch6.cos) v(xdut.xch0.vaux) v(xdut.xch1.vaux) v(xdut.xch2.vaux) v(xdut.xch3.vaux) v(xdut.xch4.vaux) v(xdut.xch5.vaux) v(xdut.xch6.vaux)
rusage traniter trantime
.endc
.end
