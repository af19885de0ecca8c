# Sleep bench started from a floating stack rail

The first sleep bench at tt printed data that made no sense: at 27 C the cells ended with
1.66 V across them and many had flipped, while at 70 C the macro slept normally but upper cells
had flipped too. Its operating point took about 450 s, because direct Newton, then dynamic gmin
stepping failed, and only true gmin stepping converged.

Cause: the three flip-flops of the sequencer without reset (the break-before-make state behind
MHON and MLON) are bistable at the operating point with CLK low. The solver settled them with
MLON low, so both rail switches were open and VSTK floated near 0.9 V with VMID near 0.1 V.
The same race showed a second fault of the bench: with SLP at 500 ns the sequencer at 27 C had
not yet reached ACTIVE, so it went to sleep from its reset state without ever switching VSTK to
VDDH.

A second try set those flip-flops and VSTK and kept `.nodeset` on the cells. VSTK then stayed at
VDD, but 131 of the 256 cells still ended with the wrong data, because the cell hints do not
survive gmin stepping.

A third try set the cells with `.ic`. Their data then held, but the operating point took more
than 15 minutes with the 512 constrained nodes.

Fix: the bench sets its starting state through switches from each cell node, VSTK and the slave
latches of the three flip-flops to the rail that the state needs. They open at 2 ns, with an off
resistance of 1e18 ohm, and the operating point takes about 4 minutes with gmin stepping alone
(`noopiter`). SLP rises at 600 ns, and the bench prints its figures only when RDY rose before SLP
and every cell kept its data.
