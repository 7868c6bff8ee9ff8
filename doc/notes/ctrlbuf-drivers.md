# Control buffer drivers and break-before-make delay

Each gate pair of the control buffer (tap with sig, sense with follow) is a break-before-make stage. A pair turns on only when its request is high and both lines of the other pair have reached their off levels. A NOR senses the true line low and an inverter with a weak pull-down senses the complement line high, and a short chain of long-channel inverters delays the result before it enables the other pair's NAND.

The first cut had 2 µm NMOS and 4 µm PMOS drivers on the 150 fF lines and a four-stage delay chain. In the ctrlbuf bench at ff_hot the slowest edge was 207 ps, which left no margin for the 300 ps target at ss_cold, and the gaps were 490 ps, far more than the 100 ps needed.

The drivers were too small for 150 fF. We doubled every driver and its NAND and pre-driver, and cut the delay chain to two stages. The bench then gave 116 ps edges and 365 ps gaps at ff_hot, and 213 ps edges and 628 ps gaps at ss_cold (schematic).
