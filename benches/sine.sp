culflash sine, whole converter from enable with one granted refresh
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
* One cycle of grant around edge 96, two edges after ready rises, starts a refresh whose
* ready rises again at edge 123.
.func edge(n) {2n + n*4n}
vgrant grant 0 pwl(0 0 {edge(95) + 2n} 0 {edge(95) + 2.1n} {vdd} {edge(96) + 2n} {vdd} {edge(96) + 2.1n} 0)
vrate rate 0 0

* INPUT
* Half a period of a 190 mV sine at 250/64 MHz from half a cycle after edge 123, 32 samples
* from trough to crest. Its steepest slope, 4.7 mV/ns, lags a 110 MHz preamplifier by 6.8 mV.
vdiff diff 0 sin(0 0.19 3.90625e6 {edge(123) + 2n} 0 -90)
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

.save v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready)

.control
* The run starts from zero, as at power-up: at ss_cold the operating point with en low
* does not converge. It ends half a cycle after edge 156, which reads the last sample. With a
* 400 ps maximum step the run at ff_hot stopped in the preset with a timestep too small.
tran 20p 628n 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(clk) v(vinp) v(vinm) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(ready)
rusage traniter trantime
.endc
.end
