# Synthesised sequencer never raised ASLEEP in ngspice

The kit-cell netlist of seq ran in ngspice with ASLEEP stuck low, while the same gate netlist
passed the Icarus testbench.

Cause: SPICE names are not case sensitive, so the inner net `asleep` and the port `ASLEEP` were
one node.

Fix: `rtl/seq2spice.tcl` prefixes every inner net with `n_` and stops on any name collision.
