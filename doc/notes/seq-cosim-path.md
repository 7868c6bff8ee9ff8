# Sequencer in d_cosim: path to the compiled model

The sequencer runs inside ngspice decks through d_cosim and Icarus. The subcircuit in `cells/seq.spice` names the compiled model as `$ROOT/build/seq.vvp`, so any deck that includes it finds the model from its own run folder in any clone.

When we first ran the deck with plain ngspice, the model did not load. ngspice passes the string unexpanded (and lower-cased, `$root/build/seq.vvp`), Icarus could not open the file, and d_cosim only warned of mismatched input and output counts (4/0). The transient then ran on with every sequencer output stuck low, and only the failed `ready` measure showed it.

- Run the deck through `signoff sim`, which replaces `$ROOT` with the project's root and links the model into the run folder. A missing `build/seq.vvp` is then reported by signoff as an error.
- Build `build/seq.vvp` before any bench that includes the sequencer.
- Every deck that includes the sequencer must measure at least one of its output edges, because d_cosim does not stop the run when the model fails to load.
