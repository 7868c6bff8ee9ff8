# Tail bias line too slow to settle

Each channel makes its tail bias, vbn, from its own bias current through a local NMOS diode. The line drives the gates of every tail in the channel: the preamplifier's two main tails and the auxiliary tail, and the tails of A1 and A2.

To improve matching we once made the diode and all tails 4 µm long, four times the gate area. In the next mismatch run of the trip bench at tt, 23 of 30 samples failed to cross their thresholds. A sample rerun with its nodes saved showed vbn still rising at the end of the preset, 140 ns after power-up. The line carried about 2.4 pF and was fed by 10 µA, so it needed over 100 ns to reach its level, and the hold nodes were preset to a bias that was still moving.

We returned to 2 µm tails and raised the channel's bias current to 40 µA, which charges the line four times faster and also serves matching (see the note on preset speed and trim range).
