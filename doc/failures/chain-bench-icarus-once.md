# chain bench: one Icarus run per ngspice process

The bench was first written with a d_cosim player in Icarus and the four input frequencies as four divider lanes in one transient, because the four frequencies cannot run in turn under one player. A 150 ns trial took 268 s, so the whole bench would have taken about 40 minutes a corner. The lanes share the time step of the 1.6 GHz lane, and a 50 ns run of one lane took 26 s with the co-simulation against 17 s with fixed ratio bits.

Two d_cosim instances in one deck failed with "This VVP simulation has already run and can not be reused", and the same holds after a reset, so the lanes cannot be split into separate runs with Icarus either.

We replaced the player with an XSPICE d_state table (tests/cases/chain_states.in, written by tools/chain_sequence.py), which restarts on each reset. The deck now runs the four frequencies in turn on one divider, each with 50 points per input period.
