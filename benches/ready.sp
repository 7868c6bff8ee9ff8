culflash ready, whole converter from enable
.include ../cells/seq.spice
.include ../cells/channel.spice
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
.save v(xdut.xch0.cos) v(xdut.xch1.cos) v(xdut.xch2.cos) v(xdut.xch3.cos) v(xdut.xch4.cos) v(xdut.xch5.cos) v(xdut.xch6.cos)
.save v(xdut.xch0.ccm) v(xdut.xch1.ccm) v(xdut.xch2.ccm) v(xdut.xch3.ccm) v(xdut.xch4.ccm) v(xdut.xch5.ccm) v(xdut.xch6.ccm)

.control
* The run starts from zero, as at power-up: at ss_cold the operating point with en low
* does not converge.
tran 20p 450n 0 100p uic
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
.endc
.end
