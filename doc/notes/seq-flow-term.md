# The sequencer's flow hung in synthesis

The first clean-clone `.ci/run` with the sequencer's flow stopped the seq_flow bench at signoff's 15-minute limit, so the three flow rows were not measured. The flow had stopped in Yosys's technology mapping, with `yosys-abc -s` asleep on its input pipe and Yosys waiting on it.

We ran `bash flow/seq.sh` in the same clone on an idle machine, under `env -i` with only PATH, HOME and the kit's and flow's variables, and it hung at the same step. With the session's full environment it finished in under two minutes. Adding the variables back one at a time showed the cause: with TERM unset, or set to dumb, ABC never finishes, and with TERM=xterm it does.

`flow/seq.sh` now sets TERM=xterm for the flow. Under `env -i` in the clean clone it then gave the same figures as before (0.1147 ns of setup slack, 0.1033 ns of hold slack, no violations).
