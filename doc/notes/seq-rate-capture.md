# Sequencer: capture of rate

The sequencer reads rate while en is low and holds it for the whole run. Its two-flop synchroniser on en also resets the rest of the logic, so the reset is asserted at once and released on a clock edge.

Our first version loaded the held rate on every edge while the synchroniser's output was low. Verilator's lint (`-Wall`) then stopped with SYNCASYNCNET, because the same flop output served as an asynchronous reset in one place and as a synchronous enable in another. Such a net is a timing hazard for the flow as well.

We now load the held rate while the synchroniser's first flop is low, which that flop drives only as data. rate is therefore sampled on every edge while en is low and on the first edge after it rises, and must be steady from before en rises.
