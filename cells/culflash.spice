.subckt culflash vinp vinm vreft vrefb clk en grant rate d0 d1 d2 d3 d4 d5 d6 ready vdd vss
* REFERENCES AND BIAS
xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 vss ladder
xbias en vdd vss ib0 ib1 ib2 ib3 ib4 ib5 ib6 bias

* CLOCK AND CONTROL
xclk clk ck ckseq vdd vss clkbuf
xseq ckseq en grant rate cal_in cal_loop cal_sense ready vdd vss seq
xctrl cal_in cal_loop cal_sense tap tapb sig sigb loop loopb sense senseb follow followb vdd vss ctrlbuf

* CHANNELS
* Channel k compares with taps t(1+k) and t(7-k), so its threshold is 50(k - 3) mV.
xch0 vinp vinm t1 t7 ck ib0 tap tapb sig sigb loop loopb sense senseb follow followb d0 vdd vss channel
xch1 vinp vinm t2 t6 ck ib1 tap tapb sig sigb loop loopb sense senseb follow followb d1 vdd vss channel
xch2 vinp vinm t3 t5 ck ib2 tap tapb sig sigb loop loopb sense senseb follow followb d2 vdd vss channel
xch3 vinp vinm t4 t4 ck ib3 tap tapb sig sigb loop loopb sense senseb follow followb d3 vdd vss channel
xch4 vinp vinm t5 t3 ck ib4 tap tapb sig sigb loop loopb sense senseb follow followb d4 vdd vss channel
xch5 vinp vinm t6 t2 ck ib5 tap tapb sig sigb loop loopb sense senseb follow followb d5 vdd vss channel
xch6 vinp vinm t7 t1 ck ib6 tap tapb sig sigb loop loopb sense senseb follow followb d6 vdd vss channel

* WIRES
xwinp vinp vss cparasitic c=30f                ; input spine past seven channels
xwinm vinm vss cparasitic c=30f
.ends
