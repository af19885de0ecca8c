# Sequencer state register raced its own count

In the first whole-macro sleep run the sequencer reached SLEEP with MHON still high and MLON
low, so VSTK stayed at VDDH while ASLEEP was high. Probes of the synthesised netlist showed the
state register leaving DRAIN on the edge where the count went from 2 to 3, one cycle early,
while the flip-flops of mh and ACC, which clear on that same condition, did not see it. mh and
ACC therefore stayed high for the rest of the run. The same netlist alone in a small deck, and
the gate-level netlist in Icarus under `make seq-check`, behaved correctly.

Cause: a hold race at transistor level. The kit clock gate drove all twenty flip-flops of the
sequencer directly, with no clock tree, because the synthesis script maps the logic only.

Fix: a sky130_fd_sc_hd__clkbuf_4 after the clock gate stands for the tree that the flow will
build. The whole-macro sleep run at tt then entered sleep with both switches in order. The
timing of the sequencer's own clock network is left to the flow rows, which are not built yet.
