# Sequencer in d_cosim: path to the compiled model

The sequencer runs inside ngspice decks through d_cosim and Icarus. The subcircuit in `cells/seq.spice` names the compiled model as `$ROOT/build/seq.vvp`, so any deck that includes it finds the model from its own run folder in any clone.

When we first ran the deck with plain ngspice, the model did not load. ngspice passes the string unexpanded (and lower-cased, `$root/build/seq.vvp`), Icarus could not open the file, and d_cosim only warned of mismatched input and output counts (4/0). The transient then ran on with every sequencer output stuck low, and only the failed `ready` measure showed it.

- Run the deck through `signoff sim`, which replaces `$ROOT` with the project's root and links the model into the run folder. A missing `build/seq.vvp` is then reported by signoff as an error.
- Build `build/seq.vvp` before any bench that includes the sequencer.
- Every deck that includes the sequencer must measure at least one of its output edges, because d_cosim does not stop the run when the model fails to load.

## Time reversal

With the extracted channels the ramp at ss_cold stopped 18.2 ns into the run with "time reversal (1.8213e-08->1.820616164e-08) in Icarus Shim VPI" (the full sign-off run on a clean clone of a73b157). The sequencer's outputs change about 213 ps after each clock edge, and ngspice then cut its step back to 6 ps before that change, which Icarus, already past it, cannot follow. A 50 ps maximum step moved the stop to 370.2 ns, the edge where the loop opens. With the output bridges' edges at 50 ps instead of 20 ps, with a 200 ps maximum step, or with the model's output delay at 100 ps, the run went through (ngspice on copies of the run's deck). The bridges now have 50 ps edges, about what a standard cell gives.

With A1's PMOS cascodes at 2/0.4 µm the ready and sine benches at ss_cold stopped at 378.2 and 390.2 ns with the same error (the clean-clone run of 05faec5). When the model's output falls inside a step that ngspice has already taken, d_cosim cuts the step back to a third of the model's output delay past the change, 3.3 ps with the 10 ps delay we had. A retried step that fails there falls before the change. The model's output delay is now 100 ps, so an output is scheduled ahead of ngspice's time unless the step is longer than that, and the cut-back point lies 33 ps past it. The sequencer's outputs then change about 300 ps after the clock edge, which is what the channel benches' calibration controls assume.

