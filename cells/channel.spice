.subckt channel vinp vinm vrefp vrefm ck ibias tap tapb sig sigb loop loopb sense senseb follow followb d vdd vss
* LOCAL BIAS
* The bias block's 40 uA sets A1 and A2 through xdn. The preamplifier's tails run from their own
* diode at half that density, because the tail current at ff_hot is 1.6 times that at tt and
* the tail mirrors would otherwise leave saturation.
xdn ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=4     ; 40 uA from the bias block, mirrored by A1 and A2
xmp vbp ibias vss vss sg13_lv_nmos w=4u l=2u ng=2       ; 20 uA into the load replica
xdp vbp vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1       ; load replica, 20 uA
xpt vbt vbp vdd vdd sg13_lv_pmos w=3.2u l=1u ng=1       ; 20 uA into the tail replica
xdt vbt vbt vss vss sg13_lv_nmos w=4u l=1u ng=2         ; half the density of xdn, so the tails keep their headroom at ff_hot
* vcm_ref and vaux follow the supply, which keeps the headroom of the loads and of the
* A1 output in proportion from 1.08 to 1.32 V.
xr1 vdd vcm vss rhigh w=0.5u l=16u                      ; vcm_ref at 0.60 vdd
xr2 vcm vaux vss rhigh w=0.5u l=2u                      ; vaux at 0.55 vdd
xr3 vaux vss vss rhigh w=0.5u l=22u                     ; 130 kOhm in all, 9 uA
xcvcm vcm vss cap_cmim w=11.5u l=11.5u                  ; 0.2 pF holds vcm_ref against kicks from op
xcvaux vaux vss cap_cmim w=11.5u l=11.5u                 ; 0.2 pF holds vaux against kicks through M7

* INPUT GATES
* Signal and tap gates are break-before-make from ctrlbuf. Under 2 kOhm from 0.65 to 0.95 V at ss_cold.
xgsp vinp inp sig sigb vdd vss tgate nw=8u nl=0.3u pw=14u pl=0.3u
xgsm vinm inm sig sigb vdd vss tgate nw=8u nl=0.3u pw=14u pl=0.3u
xgtp vrefp inp tap tapb vdd vss tgate nw=8u nl=0.3u pw=14u pl=0.3u
xgtm vrefm inm tap tapb vdd vss tgate nw=8u nl=0.3u pw=14u pl=0.3u

* PREAMPLIFIER AND LOOPS
xpre inp inm vrefp vrefm op om cos vaux ccm vbt vbp vdd vss preamp
xa1 op om vaux a1out a1out sense senseb follow followb loop loopb ibias vdd vss ota_a1
xa2 op vcm ibias a2out a2out sense senseb follow followb ibias vdd vss ota_a2
xhold a1out a2out cos ccm loop loopb vdd vss hold

* LATCH
xlatch op om ck d vdd vss latch

* WIRES
xwinp inp vss cparasitic c=5f
xwinm inm vss cparasitic c=5f
xwbias ibias vss cparasitic c=5f
.ends
