culflash full-scale steps through the thresholds of channels -3, 0 and +3 after calibration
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
xspare4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=2u ng=2
xspare5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=2u ng=2

* CLOCK BUFFER
xclk clk ck ckseq vdd 0 clkbuf
cck ck 0 24f                           ; clock inputs of the four channels left out
cseq ckseq 0 5f

* INPUTS
* Each channel has its own source. From -200 mV the input steps to 25 mV above the channel's
* threshold, then to +200 mV, then down to 25 mV below the threshold. The two checked steps
* start 200 ps after edges first + 4 and first + 11 and take 100 ps, so the decisions at
* edges first + 5 and first + 12 see the new input 3.7 ns after it arrived.
.param first = {loop_open_edge + 2}
.param up = {edge(first + 4) + 200p}
.param top = {edge(first + 6) + 200p}
.param down = {edge(first + 11) + 200p}
vdiff0 diff0 0 pwl(0 -0.2 {up} -0.2 {up + 100p} -0.125 {top} -0.125 {top + 100p} 0.2 {down} 0.2 {down + 100p} -0.175)
vdiff3 diff3 0 pwl(0 -0.2 {up} -0.2 {up + 100p} 0.025 {top} 0.025 {top + 100p} 0.2 {down} 0.2 {down + 100p} -0.025)
vdiff6 diff6 0 pwl(0 -0.2 {up} -0.2 {up + 100p} 0.175 {top} 0.175 {top + 100p} 0.2 {down} 0.2 {down + 100p} 0.125)
einp0 srcp0 0 vol='0.8 + v(diff0)/2'
einm0 srcm0 0 vol='0.8 - v(diff0)/2'
einp3 srcp3 0 vol='0.8 + v(diff3)/2'
einm3 srcm3 0 vol='0.8 - v(diff3)/2'
einp6 srcp6 0 vol='0.8 + v(diff6)/2'
einm6 srcm6 0 vol='0.8 - v(diff6)/2'
rinp0 srcp0 vinp0 100
rinm0 srcm0 vinm0 100
rinp3 srcp3 vinp3 100
rinm3 srcm3 vinm3 100
rinp6 srcp6 vinp6 100
rinm6 srcm6 vinm6 100

* CHECKED DECISIONS
* High at the edges that read the samples of edges first + 4 to first + 6 and first + 11 to
* first + 13: the last sample before each step, the first after it and the one after that.
vcheck check 0 pwl(0 0 {edge(first + 4) + 2n} 0 {edge(first + 4) + 2.1n} {vdd} {edge(first + 7) + 2n} {vdd}
+ {edge(first + 7) + 2.1n} 0 {edge(first + 11) + 2n} 0 {edge(first + 11) + 2.1n} {vdd})

* CHANNELS
xch0 vinp0 vinm0 t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 vdd 0 channel
xch3 vinp3 vinm3 t4 t4 ck ib3 tap tapb sig sigb loop loopb sense senseb follow followb d3 vdd 0 channel
xch6 vinp6 vinm6 t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 vdd 0 channel
xload0 d0 l0 vdd 0 load_inverter
xload3 d3 l3 vdd 0 load_inverter
xload6 d6 l6 vdd 0 load_inverter

.subckt load_inverter in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire in vss 10f
.ends

.save v(clk) v(vinp0) v(vinm0) v(vinp3) v(vinm3) v(vinp6) v(vinm6) v(d0) v(d3) v(d6) v(check)

.control
* It uses the default integration: with gear the run at tt stopped with a timestep too small at
* the clock node.
* The run starts from zero, as at power-up. It ends half a cycle after the edge that reads the
* last checked decision, edge first + 14.
tran 20p 436n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk) v(vinp0) v(vinm0) v(vinp3) v(vinm3) v(vinp6) v(vinm6) v(d0) v(d3) v(d6) v(check)
rusage traniter trantime
.endc
.end
