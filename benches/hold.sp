culflash hold, trip shift of channels +3 and -3 over at least 2.04 us after calibration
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
* Each channel has its own source. The early sweep starts at the first valid sample, two edges
* after the loop opens, and steps 0.5 mV a cycle from 8 mV below the ideal threshold to 8 mV
* above. The late sweep repeats it 510 cycles after the early one ends, so the late trip lies at
* least 2.04 us after the early one wherever both fall. The input waits 8 mV below in between.
.param early = {loop_open_edge + 2}
.param late = {early + 32 + 510}
vdiff6 diff6 0 pwl(0 0.142 {edge(early)} 0.142 {edge(early + 32)} 0.158 {edge(early + 33)} 0.142
+ {edge(late)} 0.142 {edge(late + 32)} 0.158)
vdiff0 diff0 0 pwl(0 -0.158 {edge(early)} -0.158 {edge(early + 32)} -0.142 {edge(early + 33)} -0.158
+ {edge(late)} -0.158 {edge(late + 32)} -0.142)
einp6 srcp6 0 vol='0.8 + v(diff6)/2'
einm6 srcm6 0 vol='0.8 - v(diff6)/2'
einp0 srcp0 0 vol='0.8 + v(diff0)/2'
einm0 srcm0 0 vol='0.8 - v(diff0)/2'
rinp6 srcp6 vinp6 100
rinm6 srcm6 vinm6 100
rinp0 srcp0 vinp0 100
rinm0 srcm0 vinm0 100

* WINDOWS
* High at the edges that read each sweep's decisions.
vearly early_window 0 pwl(0 0 {edge(early) + 2n} 0 {edge(early) + 2.1n} {vdd} {edge(early + 32) + 6n} {vdd}
+ {edge(early + 32) + 6.1n} 0)
vlate late_window 0 pwl(0 0 {edge(late) + 2n} 0 {edge(late) + 2.1n} {vdd} {edge(late + 32) + 6n} {vdd}
+ {edge(late + 32) + 6.1n} 0)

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

.save v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(early_window) v(late_window)

.control
* The run starts from zero, as at power-up, because with mismatch the operating point with en
* low sometimes fails to converge. It ends 2.31 us after cal_loop falls, half a cycle after
* the edge that reads the late sweep's last decision. It uses the default integration: with gear
* the run at ff_hot stopped with a timestep too small at the control buffer's input.
tran 20p 2680n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(early_window) v(late_window)
rusage traniter trantime
.endc
.end
