culflash trip points of channels +3 and -3 before calibration, hold nodes at their preset

* CLOCK AND ENABLE
* Edge n is the nth rising clock edge after en rises, counted as the sequencer counts.
.param clock_period = 4n
.param clock_delay = 2n
.func edge(n) {clock_delay + n*clock_period}

vclk clksrc 0 pulse(0 {vdd} {clock_delay} 100p 100p {clock_period/2 - 100p} {clock_period})
rclk clksrc clk 50
cclk clk 0 60f                         ; route to the clock pin, as in the calibration include
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc en 50

* PRESET ONLY
* The sequencer's start up to the end of its preset, each control 300 ps after its edge: cal_loop
* rises at edge 4, so A1 and A2 follow and preset C_os to vaux and C_cm to the tail bias, and
* falls PRESET edges later. cal_sense never rises, so neither loop senses the preamplifier, and
* cal_in falls one edge after the loop opens, as at the end of a calibration.
.param preset = 32
.param launch = 300p
.param loop_open_edge = {4 + preset}
.param loop_rise = {edge(4) + launch}
.param loop_fall = {edge(loop_open_edge) + launch}
.param in_fall = {edge(loop_open_edge + 1) + launch}

vcalin cal_in 0 pwl(0 {vdd} {in_fall} {vdd} {in_fall + 100p} 0)
vcalloop cal_loop 0 pwl(0 0 {loop_rise} 0 {loop_rise + 100p} {vdd} {loop_fall} {vdd} {loop_fall + 100p} 0)
vcalsense cal_sense 0 0
xctrl cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd 0 ctrlbuf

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
* Each channel has its own source, so both sweeps run at once. From the first valid sample, two
* edges after the loop opens, each input steps 8 mV a cycle from 200 mV below its ideal threshold
* to 40 mV below, 2 mV a cycle to 20 mV below, 1 mV a cycle to 20 mV above, 2 mV a cycle to 40 mV
* above and 8 mV a cycle to 200 mV above. Without calibration the preamplifier's output common
* mode is not regulated, and with mismatch it can sit far enough from vcm_ref that the gain
* collapses and the latch barely conducts, so some samples trip more than 100 mV from the
* threshold. A channel that trips outside the sweep fails the run.
.param first = {loop_open_edge + 2}
.param sweep_end = {first + 100}
vdiff6 diff6 0 pwl(0 -0.050 {edge(first)} -0.050 {edge(first + 20)} 0.110 {edge(first + 30)} 0.130
+ {edge(first + 70)} 0.170 {edge(first + 80)} 0.190 {edge(sweep_end)} 0.350)
vdiff0 diff0 0 pwl(0 -0.350 {edge(first)} -0.350 {edge(first + 20)} -0.190 {edge(first + 30)} -0.170
+ {edge(first + 70)} -0.130 {edge(first + 80)} -0.110 {edge(sweep_end)} 0.050)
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

.save v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(window)

.control
* From zero, as the trip bench starts. The run ends half a cycle after edge 139, which reads the
* last decision of the sweep.
tran 20p 560n 0 100p uic
set wr_singlescale
set wr_vecnames
wrdata offset_before.txt v(clk) v(vinp6) v(vinm6) v(vinp0) v(vinm0) v(d0) v(d6) v(window)
rusage traniter trantime
.endc
.end
