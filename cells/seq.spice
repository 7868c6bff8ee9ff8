.subckt seq clk en grant rate cal_in cal_loop cal_sense ready vdd vss
* INPUT BRIDGES
ain [%vd(clk vss) %vd(en vss) %vd(grant vss) %vd(rate vss)]
+ [clk_d en_d grant_d rate_d] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
* signoff replaces $ROOT with the project's root, so a deck finds the model
* from any run folder and any clone. Plain ngspice does not, and d_cosim then
* only warns and runs on with every output low.
* The 100 ps output delay puts each output change ahead of ngspice's time in most steps. With
* 10 ps d_cosim cut the step back to 3 ps past the change, and a retried step could fall
* before it, which Icarus cannot follow ("time reversal").
aseq [clk_d en_d grant_d rate_d] [cal_in_d cal_loop_d cal_sense_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=100p

* OUTPUT BRIDGES
* 50 ps edges, as a standard cell would drive them. With 20 ps edges ngspice sometimes cut back
* a step just after an output changed, which Icarus cannot follow ("time reversal").
aout [cal_in_d cal_loop_d cal_sense_d ready_d] [cal_in cal_loop cal_sense ready] seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends
