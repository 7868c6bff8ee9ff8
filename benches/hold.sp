culflash hold, trip shift of channels +3 and -3 over 2.1 us after calibration
.include ../cells/channel.spice

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc en 50
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xspare1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clksrc clk 50
xclk clk ck ckseq vdd 0 clkbuf
cck ck 0 30f                           ; clock inputs of the five channels left out
cseq ckseq 0 5f

* CALIBRATION CONTROLS
* The sequencer's start order, 300 ps after the edges that launch it: cal_loop rises at
* edge 4, cal_sense at edge 36, cal_loop falls at edge 84 and cal_in with cal_sense at 85.
vcalin cal_in 0 pwl(0 {vdd} 342.3n {vdd} 342.4n 0)
vcalloop cal_loop 0 pwl(0 0 18.3n 0 18.4n {vdd} 338.3n {vdd} 338.4n 0)
vcalsense cal_sense 0 pwl(0 0 146.3n 0 146.4n {vdd} 342.3n {vdd} 342.4n 0)
xctrl cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd 0 ctrlbuf

* INPUT
* Early ramps through +150 mV from edge 88 and through -150 mV from edge 132, late ramps through
* -150 mV from edge 537 and through +150 mV from edge 578, ending 2.1 us after cal_in falls.
vdiff diff 0 pwl(0 0.142 354n 0.142 482n 0.158 486n 0.158 490n -0.158 530n -0.158 658n -0.142
+ 662n -0.142 680n -0.158 2150n -0.158 2278n -0.142 2282n -0.142 2290n 0.142 2314n 0.142 2442n 0.158 2450n 0.158)
einp srcp 0 vol='0.8 + v(diff)/2'
einm srcm 0 vol='0.8 - v(diff)/2'
rinp srcp vinp 100
rinm srcm vinm 100

* WINDOWS
vearlyp early_p150 0 pwl(0 0 355n 0 355.1n {vdd} 485n {vdd} 485.1n 0)
vearlym early_m150 0 pwl(0 0 531n 0 531.1n {vdd} 661n {vdd} 661.1n 0)
vlatem late_m150 0 pwl(0 0 2151n 0 2151.1n {vdd} 2281n {vdd} 2281.1n 0)
vlatep late_p150 0 pwl(0 0 2315n 0 2315.1n {vdd} 2445n {vdd} 2445.1n 0)

* CHANNELS
xch6 vinp vinm t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 vdd 0 channel
xch0 vinp vinm t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 vdd 0 channel
xload6 d6 l6 vdd 0 load_inverter
xload0 d0 l0 vdd 0 load_inverter

.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire in vss 10f
.ends

* Gear integration: with the trapezoidal rule some mismatch samples stopped with a timestep
* too small at the ladder's top node.
.option method=gear
.save v(clk) v(vinp) v(vinm) v(d0) v(d6) v(early_p150) v(early_m150) v(late_m150) v(late_p150)

.control
* The run starts from zero, as at power-up, because with mismatch the operating point with en
* low sometimes fails to converge.
tran 20p 2450n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk) v(vinp) v(vinm) v(d0) v(d6) v(early_p150) v(early_m150) v(late_m150) v(late_p150)
.endc
.end
