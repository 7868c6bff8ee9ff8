* CLOCK AND ENABLE
* Edge n is the nth rising clock edge after en rises, counted as the sequencer counts.
.param clock_period = 4n
.param clock_delay = 2n
.func edge(n) {clock_delay + n*clock_period}

vclk clksrc 0 pulse(0 {vdd} {clock_delay} 100p 100p {clock_period/2 - 100p} {clock_period})
rclk clksrc clk 50
cclk clk 0 60f                         ; route to the clock pin; with less the runs stopped at the clock node
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd})
ren ensrc en 50

* START COUNTS
* The sequencer's PRESET and CALIBRATE, which a test holds equal to the sequencer's own.
.param preset = 32
.param calibrate = 56

* CALIBRATION CONTROLS
* The sequencer's start order, each control 300 ps after the edge that launches it: cal_loop
* rises at edge 4, cal_sense PRESET edges later, cal_loop falls CALIBRATE edges after that,
* and cal_in falls with cal_sense one edge later.
.param launch = 300p
.param loop_open_edge = {4 + preset + calibrate}
.param loop_rise = {edge(4) + launch}
.param sense_rise = {edge(4 + preset) + launch}
.param loop_fall = {edge(loop_open_edge) + launch}
.param in_fall = {edge(loop_open_edge + 1) + launch}

vcalin cal_in 0 pwl(0 {vdd} {in_fall} {vdd} {in_fall + 100p} 0)
vcalloop cal_loop 0 pwl(0 0 {loop_rise} 0 {loop_rise + 100p} {vdd} {loop_fall} {vdd} {loop_fall + 100p} 0)
vcalsense cal_sense 0 pwl(0 0 {sense_rise} 0 {sense_rise + 100p} {vdd} {in_fall} {vdd} {in_fall + 100p} 0)
xctrl cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd 0 ctrlbuf
