# Sleep bench started from a floating stack rail

The first sleep bench at tt printed data that made no sense: at 27 C the cells ended with
1.66 V across them and many had flipped, while at 70 C the macro slept normally but upper cells
had flipped too. Its operating point took about 450 s, because direct Newton, then dynamic gmin
stepping failed, and only true gmin stepping converged.

Cause: the three flip-flops of the sequencer without reset (the break-before-make state behind
MHON and MLON) are bistable at the operating point with CLK low. The solver settled them with
MLON low, so both rail switches were open and VSTK floated near 0.9 V with VMID near 0.1 V.
The cells lost their data before the first clock edge closed ML. The same race showed a second
fault of the bench: with SLP at 500 ns the sequencer at 27 C had not yet reached ACTIVE, so it
went to sleep from its reset state without ever switching VSTK to VDDH.

Fix: the bench sets the rails and the slave latches of those three flip-flops with `.nodeset`
to their reset-state values (generated from the synthesised netlist), raises SLP at 650 ns, and
prints its figures only when RDY rose before SLP and every cell kept its data.
