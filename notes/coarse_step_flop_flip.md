# HBA flip-flop flipped at a clock edge under a 5 ns step

The first run of the wake_novddh bench at slow_cold printed `stayed_asleep = 0`. HBA rose at
the gclk edge at 1500 ns, 240 ns into the wake request and with VDDH still absent, while MHON
stayed low, MLON high, RDY low and VSTK within 14 mV of VDD. The state register stayed in
SLEEP, and the D input of the HBA flip-flop (a dfstp_1) was low through the whole clock-low phase
before the edge, so no state of the sequencer asked for HBA.

A copy of the run with the flip-flop's inner nodes saved showed its master node fall from 1.62 V
to 0 V within 0.4 ns of that edge, with the input inverter still driving it high. The time steps
around the edges at 1400 and 1450 ns started at 0.01 ns, while the one at 1500 ns went from
1497.78 ns to the edge and then 0.24 ns and 0.43 ns through the switching of the flip-flop. The
master latch is bistable while the clock is high, and the solver settled it on the wrong state.

Cause: the transient's maximum step of 5 ns let the step before a clock edge grow after a quiet
stretch, so the first steps through the edge were too coarse for the flip-flop's own
transition. This is a fault of the simulation, not of the sequencer.

Fix: the wake_novddh and abort benches hold the step to 2 ns, as the sleep bench does. A copy of
the same run with 2 ns kept HBA below 0.1 mV over the whole request, and the first steps through
the edge at 1500 ns were 0.02 ns.
