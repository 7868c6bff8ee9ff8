culflash trip points of channels +3 and -3 after calibration
.include calibration.inc

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vtop reft 0 0.9
vbot refb 0 0.7
rtop reft vreft 10
rbot refb vrefb 10
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
xbias en vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xspare1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* CLOCK BUFFER
xclk clk ck ckseq vdd 0 clkbuf
cck ck 0 30f                           ; clock inputs of the five channels left out
cseq ckseq 0 5f

* INPUTS
* Each channel has its own source, so both sweeps run at once. From the first valid sample,
* two edges after the loop opens, each input steps 2 mV a cycle from 20 mV below its ideal
* threshold to 12 mV below, 1 mV a cycle to 12 mV above, and 2 mV a cycle to 20 mV above.
.param first = {loop_open_edge + 2}
.param sweep_end = {first + 32}
vdiff6 diff6 0 pwl(0 0.130 {edge(first)} 0.130 {edge(first + 4)} 0.138 {edge(first + 28)} 0.162 {edge(sweep_end)} 0.170)
vdiff0 diff0 0 pwl(0 -0.170 {edge(first)} -0.170 {edge(first + 4)} -0.162 {edge(first + 28)} -0.138 {edge(sweep_end)} -0.130)
einp6 srcp6 0 vol='0.8 + v(diff6)/2'
einm6 srcm6 0 vol='0.8 - v(diff6)/2'
einp0 srcp0 0 vol='0.8 + v(diff0)/2'
einm0 srcm0 0 vol='0.8 - v(diff0)/2'
rinp6 srcp6 vinp6 100
rinm6 srcm6 vinm6 100
rinp0 srcp0 vinp0 100
rinm0 srcm0 vinm0 100

* WINDOW
* High at the edges that read the sweep's decisions, from first + 1 to sweep_end + 1.
vwindow window 0 pwl(0 0 {edge(first) + 2n} 0 {edge(first) + 2.1n} {vdd} {edge(sweep_end) + 6n} {vdd} {edge(sweep_end) + 6.1n} 0)

* CHANNELS
xch6 vinp6 vinm6 t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 vdd 0 channel
xch0 vinp0 vinm0 t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 vdd 0 channel
xload6 d6 l6 vdd 0 load_inverter
xload0 d0 l0 vdd 0 load_inverter

.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire in vss 10f
.ends

* Default trapezoidal integration. Gear went in for an earlier channel whose samples stopped at
* the ladder's top node. The drawn channel's samples run through without it in a sixth fewer
* iterations.
.save v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(window) v(cal_loop)
.save v(xch6.cos) v(xch6.ccm) v(xch0.cos) v(xch0.ccm)

.control
* The run starts from zero, as at power-up, because with mismatch the operating point with en
* low sometimes fails to converge. It ends half a cycle after the edge that reads the last decision.
tran 20p 512n 0 100p uic
let cos6 = v(xch6.cos)
let ccm6 = v(xch6.ccm)
let cos0 = v(xch0.cos)
let ccm0 = v(xch0.ccm)
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(window) v(cal_loop) cos6 ccm6 cos0 ccm0
rusage traniter trantime
.endc
.end
