* The channel's parts on the schematic, with their estimated wire loads, for the benches that
* take the channel apart. The whole channel comes from the library, extracted.
.include ../cells/tgate.spice
.include ../cells/preamp.spice
.include ../cells/ota_a1.spice
.include ../cells/ota_a2.spice
.include ../cells/hold.spice
.include ../cells/latch.spice
